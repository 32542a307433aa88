"""Cell models and array netlists in Icarus and Yosys."""

import shutil
import subprocess

import pytest

from relay.tile import chains
from tests.conftest import ROOT

CHAINS = [(bits, mix) for bits in (2, 3, 8, 16, 32) for mix in ("mix", "dom")]
MODELS = sorted((ROOT / "verilog").glob("relay_*.v"))


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise FileNotFoundError(f"no {name} on the path; the netlist test needs it")
    return path


def run(command: list[str], folder) -> subprocess.CompletedProcess:
    print("running", " ".join(str(part) for part in command))
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    return result


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Write the Verilog of every chain length and mix that the tests read."""
    folder = tmp_path_factory.mktemp("netlists")
    paths = {}
    for bits, mix in CHAINS:
        path = folder / f"{chains.chain_name(bits, mix)}.v"
        chains.write_chain_verilog(bits, mix, path)
        paths[(bits, mix)] = path
    return paths


def test_every_cell_has_a_model():
    names = {path.stem for path in MODELS}
    print(sorted(names))
    assert {"relay_fa_dom", "relay_fa_tg", "relay_swap2", "relay_tap", "relay_end"} <= names


@pytest.mark.parametrize("model", MODELS, ids=lambda path: path.stem)
def test_cell_model_reads_in_icarus_and_yosys(model, tmp_path):
    assert run([tool("iverilog"), "-o", str(tmp_path / "model.vvp"), str(model)], tmp_path).returncode == 0
    assert run([tool("yosys"), "-q", "-p", f"read_verilog {model}; design -reset; read_verilog -specify {model}"],
               tmp_path).returncode == 0


@pytest.mark.parametrize("bits, mix", CHAINS)
def test_chain_netlist_reads_in_icarus(bits, mix, netlists, tmp_path):
    result = run([tool("iverilog"), "-o", str(tmp_path / "chain.vvp"), "-s", chains.chain_name(bits, mix),
                  *map(str, MODELS), str(netlists[(bits, mix)])], tmp_path)
    assert result.returncode == 0


@pytest.mark.parametrize("bits, mix", CHAINS)
def test_chain_netlist_reads_in_yosys(bits, mix, netlists, tmp_path):
    reads = "; ".join(f"read_verilog {path}" for path in [*MODELS, netlists[(bits, mix)]])
    result = run([tool("yosys"), "-q", "-p", f"{reads}; hierarchy -check -top {chains.chain_name(bits, mix)}"],
                 tmp_path)
    assert result.returncode == 0


def operands(bits: int) -> list[tuple[int, int, int]]:
    """Return fixed additions: the full ripple, no carry at all, and two mixed patterns."""
    ones = (1 << bits) - 1
    alternate = int("01" * bits, 2) & ones
    return [(ones, 0, 1), (alternate, ones ^ alternate, 0), (0x9C3A5E71 & ones, 0x6B1D24F8 & ones, 1),
            (ones, ones, 0)]


def bench(bits: int, mix: str) -> str:
    """Return an Icarus bench that holds CLK and CLKS high and checks each sum and carry out."""
    name = chains.chain_name(bits, mix)
    ports = ", ".join([".CI(ci)", *[f".A{bit}(a[{bit}])" for bit in range(bits)],
                       *[f".B{bit}(b[{bit}])" for bit in range(bits)], ".CLK(clock)", ".CLKS(clock)",
                       *[f".S{bit}(s[{bit}])" for bit in range(bits)], ".CO(co)", ".Y(y)"])
    checks = []
    for a, b, carry in operands(bits):
        total = a + b + carry
        checks += [f"    a = {bits}'d{a}; b = {bits}'d{b}; ci = 1'b{carry}; #10;",
                   f"    if ({{co, s}} !== {bits + 1}'d{total} || y !== co) begin",
                   f'      $display("wrong: %0d + %0d + %0d gave %0d, y %b", a, b, ci, {{co, s}}, y); errors = errors + 1;',
                   "    end"]
    return "\n".join([
        "`timescale 1ns/1ps",
        "module bench;",
        f"  reg [{bits - 1}:0] a, b;",
        "  reg ci, clock;",
        f"  wire [{bits - 1}:0] s;",
        "  wire co, y;",
        "  integer errors;",
        f"  {name} chain ({ports});",
        "  initial begin",
        "    errors = 0; clock = 1'b1;",
        *checks,
        '    $display("errors = %0d", errors);',
        "    $finish;",
        "  end",
        "endmodule",
    ]) + "\n"


@pytest.mark.parametrize("bits, mix", [(3, "mix"), (8, "mix"), (8, "dom"), (32, "mix")])
def test_chain_netlist_adds(bits, mix, netlists, tmp_path):
    """With both clocks high the netlist of cell models adds, so every link carries the right net."""
    (tmp_path / "bench.v").write_text(bench(bits, mix))
    compiled = run([tool("iverilog"), "-o", "bench.vvp", "-s", "bench", *map(str, MODELS),
                    str(netlists[(bits, mix)]), "bench.v"], tmp_path)
    assert compiled.returncode == 0
    result = run([tool("vvp"), "-n", "bench.vvp"], tmp_path)
    assert result.returncode == 0
    assert "errors = 0" in result.stdout


def test_bench_finds_a_wrong_link(netlists, tmp_path):
    """A netlist whose bit 2 takes bit 0's carry out in place of bit 1's gives a wrong sum."""
    text = netlists[(8, "mix")].read_text()
    adder = next(line for line in text.splitlines() if " adder2 (" in line)
    assert "stage1_y" in adder
    wrong = text.replace(adder, adder.replace("stage1_y", "stage0_y"))
    (tmp_path / "wrong.v").write_text(wrong)
    (tmp_path / "bench.v").write_text(bench(8, "mix"))
    compiled = run([tool("iverilog"), "-o", "bench.vvp", "-s", "bench", *map(str, MODELS), "wrong.v", "bench.v"],
                   tmp_path)
    assert compiled.returncode == 0
    result = run([tool("vvp"), "-n", "bench.vvp"], tmp_path)
    assert "wrong:" in result.stdout and "errors = 0" not in result.stdout
