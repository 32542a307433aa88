"""ngspice runs."""

import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    library: str


CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 25.0, "relay_typ_1p20V_25C"),
    "ss": Corner("ss", "ss", 1.08, 125.0, "relay_slow_1p08V_125C"),
}


class SpiceError(RuntimeError):
    """An ngspice run that failed, or whose output can't be read."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise SpiceError(f"no {KIT} under PDK_ROOT={root}")
    return Path(root)


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise SpiceError(f"unknown corner {name}; corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def header(chosen: Corner) -> str:
    """Model, temperature and supply lines of a corner."""
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{chosen.process}",
        f".temp {chosen.temp}",
        f".param vdd={chosen.vdd}",
    ]) + "\n"


def with_models(text: str, name: str, chosen: Corner, extracted: Path) -> str:
    """Put the corner's models and an extracted cell in front of a bench, as signoff does."""
    if not extracted.is_file():
        raise FileNotFoundError(f"no extracted netlist {extracted}; run signoff extract signoff/relay.toml {name}")
    title, body = text.split("\n", 1)
    return "\n".join([title, header(chosen).rstrip(), f".include {extracted.resolve()}", body])


def spiceinit() -> str:
    """Start-up lines: one thread and the kit's compiled device models."""
    osdi = sorted((pdk_root() / KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError("the kit has no compiled models under libs.tech/ngspice/osdi")
    return "\n".join(["set num_threads=1", *[f"osdi '{path}'" for path in osdi]]) + "\n"


_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|no such command|undefined parameter|could not find a valid modelname", re.I)
_FAILED = re.compile(r"^\s*meas(?:ure)?\s+(?:(?:tran|dc|ac|op|noise)\s+)?(\w+)\s.*failed!|^\s*error: measure\s+(\w+)", re.I)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s+\w+=.*)?\s*$")


@dataclass
class Result:
    values: dict[str, float]
    failed: set[str]
    seconds: float
    log: str


def parse(log: str, may_fail: set[str] = frozenset()) -> Result:
    """Read 'name = value' lines of a log; any error line or a failed measure not allowed is an error."""
    values, failed, errors = {}, set(), []
    for line in log.splitlines():
        if match := _FAILED.search(line):
            failed.add(next(group for group in match.groups() if group).lower())
        elif _ERROR.search(line):
            errors.append(line.strip())
        elif match := _VALUE.match(line):
            values[match[1].lower()] = float(match[2])
    if errors:
        raise SpiceError(f"ngspice reported: {errors[0]}")
    unexpected = sorted(name for name in failed if name not in may_fail)
    if unexpected:
        raise SpiceError(f"measures did not trigger: {', '.join(unexpected[:6])}")
    return Result(values, failed, 0.0, log)


def run(deck: str, folder: Path, may_fail: set[str] = frozenset()) -> Result:
    """Run one deck single-threaded in its own folder and read what it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder), PDK=KIT)
    start = time.monotonic()
    try:
        finished = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                  capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on the path") from error
    seconds = time.monotonic() - start
    log = finished.stdout + finished.stderr
    (folder / "run.log").write_text(log)
    if finished.returncode != 0:
        raise SpiceError(f"ngspice exited with status {finished.returncode} in {folder}")
    result = parse(log, may_fail)
    result.seconds = seconds
    return result
