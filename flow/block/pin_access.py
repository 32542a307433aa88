"""Pin access of the row cells and the array cells on a track set."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

BLOCK = Path(__file__).resolve().parent
ROOT = BLOCK.parents[1]
CELLS = ("relay_tap", "relay_swap2", "relay_fa_tg", "relay_fa_dom", "relay_arb", "relay_srbit", "relay_end")
# Array cells, placed as macros, whose pins are pads on Metal4
ARRAYS = ("relay_arb_pair", "relay_chain8_mix", "relay_chain8_dom", "relay_chain16_mix", "relay_chain16_dom",
          "relay_chain32_mix", "relay_chain32_dom")
# A kit cell rides along as a control, so that a broken track set fails on it too
CONTROL = "sg13g2_inv_1"

MISSED = re.compile(r"^\[ERROR DRT-0073\] No access point for (\S+):(\w+):(\d+):(\d+)/(\S+) \((\S+)\)\.$")
OFF_TRACKS = re.compile(r"^pin_access: off the tracks (\S+):(\w+):(\d+):(\d+)/(\S+)$")
REACHED = re.compile(r"^pin_access: reached (\S+):(\w+):(\d+):(\d+)/(\S+) at (\S+) (\S+) um in the cell on (\S+)$")
PLACED = re.compile(r"^pin_access: (\d+) placements, (\d+) pins$")
TRACKS = re.compile(r"^pin_access: (Metal\d .* tracks every|\d+ site offsets)")
ERROR = re.compile(r"^(\[ERROR |Error: )")
FLIPS = {"R0": "N", "MX": "FS", "MY": "FN", "R180": "S"}
ORIENTS = {flip: orient for orient, flip in FLIPS.items()}


def track_sets() -> dict[str, tuple[Path, str]]:
    """The tech LEF and the track script of each track set."""
    flow = Path(os.environ.get("FLOW_HOME", "/nonexistent"))
    platform = flow / "platforms" / "ihp-sg13g2"
    return {
        "platform": (platform / "lef" / "sg13g2_tech.lef", str(platform / "make_tracks.tcl")),
        "kit": (platform / "lef" / "sg13g2_tech.lef", str(BLOCK / "kit_tracks.tcl")),
    }


def kit_cell_lef() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def parse(log: str) -> tuple[dict, list, int]:
    """Read one OpenROAD run: the pins reached, the pins missed and the pin count it placed.
    A miss is a pin that stopped the run, or an array cell's pin with no access point on the
    tracks at its placement. Any other error line, or a run that neither finished nor stopped
    on misses, is an error."""
    reached, missed, off, placed, done = {}, [], [], None, False
    for line in log.splitlines():
        if match := MISSED.match(line):
            cell, orient, site, row, pin, master = match.groups()
            if master != cell:
                raise ValueError(f"miss names {cell} as {master}: {line}")
            missed.append((cell, orient, int(site), int(row), pin))
        elif match := OFF_TRACKS.match(line):
            cell, orient, site, row, pin = match.groups()
            off.append((cell, orient, int(site), int(row), pin))
        elif match := REACHED.match(line):
            cell, orient, site, row, pin, x, y, layer = match.groups()
            reached[(cell, orient, int(site), int(row), pin)] = (float(x), float(y), layer)
        elif match := PLACED.match(line):
            placed = int(match.group(2))
        elif line == "pin_access: done":
            done = True
        elif ERROR.match(line):
            raise ValueError(f"unexpected error from OpenROAD: {line}")
    if placed is None:
        raise ValueError("OpenROAD placed no cells")
    if not done and not missed:
        raise ValueError("OpenROAD neither finished nor reported a pin without access")
    if done and missed:
        raise ValueError("OpenROAD finished and also reported pins without access")
    if done and len(reached) + len(off) != placed:
        raise ValueError(f"OpenROAD placed {placed} pins and reported {len(reached) + len(off)}")
    return reached, missed + off, placed


def run(tracks: str, lefs: list[Path], cells: list[str], flips: list[str], skip: list[str],
        only: list[str], log: Path) -> str:
    tech, script = track_sets()[tracks]

    # Hand the lists over in files, since a run can leave thousands of pins out
    skip_file, only_file = log.with_suffix(".skip"), log.with_suffix(".only")
    skip_file.write_text("".join(f"{name}\n" for name in skip))
    only_file.write_text("".join(f"{name}\n" for name in only))
    environment = dict(os.environ,
                       PIN_ACCESS_TECH=str(tech),
                       PIN_ACCESS_LEFS=" ".join(str(lef) for lef in lefs),
                       PIN_ACCESS_CELLS=" ".join(cells),
                       PIN_ACCESS_FLIPS=" ".join(ORIENTS[flip] for flip in flips),
                       PIN_ACCESS_TRACKS=script,
                       PIN_ACCESS_SKIP=str(skip_file),
                       PIN_ACCESS_ONLY=str(only_file))
    command = [os.environ.get("OPENROAD_EXE", "openroad"), "-exit", "-no_init", "-no_splash",
               str(BLOCK / "pin_access.tcl")]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode not in (0, 1):
        said = [line for line in text.splitlines() if line.startswith("pin_access: ")]
        reason = f" ({said[-1]})" if said else ""
        raise RuntimeError(f"OpenROAD exited with status {result.returncode}{reason}; see {log}")
    return text


def check(tracks: str, lefs: list[Path], cells: list[str], flips: list[str], out: Path) -> tuple[dict, list]:
    """Find every pin without access. The router stops a cell at its first such pin, so run
    again on the cells that stopped, with the pins found so far left out, until none stops,
    and then once more on every cell for the access points of the rest. A pad off the tracks
    stops nothing, and is left out of the runs after the one that found it."""
    tech, script = track_sets()[tracks]
    for path in [tech, Path(script), *lefs]:
        if not path.is_file():
            raise FileNotFoundError(f"missing {path}")
    out.mkdir(parents=True, exist_ok=True)
    missed, only = [], []
    for attempt in range(1, 20):
        log = out / f"{tracks}_{attempt}.log"
        skip = [f"{cell}:{orient}:{site}:{row}/{pin}" for cell, orient, site, row, pin in missed]
        scope = f"{len(only)} placements that stopped" if only else "every placement"
        print(f"pin access: {tracks} tracks, run {attempt} on {scope}, {len(skip)} pins left out", flush=True)
        text = run(tracks, lefs, cells, flips, skip, only, log)
        if attempt == 1:
            print("\n".join(line for line in text.splitlines() if TRACKS.match(line)), flush=True)
        reached, lost, placed = parse(text)
        stopped = "pin_access: done" not in text.splitlines()
        print(f"pin access: {placed} pins placed, {len(reached)} reached, {len(lost)} "
              f"{'stopped a cell' if stopped else 'off the tracks'}", flush=True)
        missed += lost
        if stopped:
            only = sorted({f"{cell}:{orient}:{site}:{row}" for cell, orient, site, row, _ in lost})
        elif only:
            only = []
        else:
            return reached, missed
    raise RuntimeError("the runs did not settle")


def summary(reached: dict, missed: list) -> list[str]:
    """One line per cell and pin: placements reached out of those checked, flip by flip."""
    counts = {}
    for (cell, orient, _, _, pin) in reached:
        counts.setdefault((cell, pin), {}).setdefault(orient, [0, 0])[0] += 1
    for (cell, orient, _, _, pin) in missed:
        counts.setdefault((cell, pin), {}).setdefault(orient, [0, 0])[1] += 1
    width = max([14] + [len(cell) for cell, _ in counts])
    lines = [f"{'cell':{width}} {'pin':5} " + " ".join(f"{flip:>8}" for flip in FLIPS.values())]
    for (cell, pin), flips in sorted(counts.items()):
        cells = []
        for orient in FLIPS:
            good, bad = flips.get(orient, (0, 0))
            if good + bad == 0:
                cells.append(f"{'-':>8}")
                continue
            cells.append(f"{good:>3} of {good + bad:<2}")
        lines.append(f"{cell:{width}} {pin:5} " + " ".join(cells))
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tracks", choices=sorted(track_sets()), required=True)
    parser.add_argument("--lef", type=Path, nargs="+", help="cell LEFs, by default the committed ones")
    parser.add_argument("--cells", nargs="+", default=list(CELLS + ARRAYS))
    parser.add_argument("--flips", nargs="+", choices=list(ORIENTS), default=list(ORIENTS))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "pin_access")
    args = parser.parse_args(argv)
    lefs = [kit_cell_lef()] + (args.lef or [ROOT / "lef" / f"{cell}.lef" for cell in args.cells])
    start = time.monotonic()
    try:
        reached, missed = check(args.tracks, lefs, [CONTROL] + args.cells, args.flips, args.out)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"pin access: check failed: {error}", file=sys.stderr)
        return 2
    print("\n".join(summary(reached, missed)))
    seconds = time.monotonic() - start
    if missed:
        print(f"pin access: {len(missed)} placed pins without access on the {args.tracks} tracks ({seconds:.0f} s)")
        return 1
    print(f"pin access: every pin reached on the {args.tracks} tracks ({seconds:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
