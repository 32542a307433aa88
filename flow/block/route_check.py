"""Track set and detailed route result of a relay_block run."""

import argparse
import json
import re
import sys
from pathlib import Path

SOURCED = re.compile(r"^source\s+(\S*tracks\S*\.tcl)\s*$", re.M)
VIOLATIONS = "detailedroute__route__drc_errors"


def track_script(log: Path) -> Path:
    """The track script that the floorplan step sourced; there must be exactly one."""
    found = SOURCED.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise ValueError(f"{log}: expected one track script sourced, found {len(found)}")
    return Path(found[0])


def violations(metrics: Path) -> int:
    """The router's violation count after its last iteration."""
    try:
        data = json.loads(metrics.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{metrics}: not JSON ({error})") from error
    count = data.get(VIOLATIONS) if isinstance(data, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ValueError(f"{metrics}: no count {VIOLATIONS}")
    return count


def check(floorplan: Path, tracks: Path, route: Path | None = None) -> list[str]:
    """Refuse a run on other tracks than asked for, or a route that left violations."""
    used = track_script(floorplan)
    if used.resolve() != tracks.resolve():
        raise ValueError(f"the floorplan made its tracks with {used}, not {tracks}")
    said = [f"tracks made by {used}"]
    if route is not None:
        count = violations(route)
        if count:
            raise ValueError(f"detailed route left {count} violations")
        said.append("detailed route left no violation")
    return said


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--floorplan", type=Path, required=True)
    parser.add_argument("--tracks", type=Path, required=True)
    parser.add_argument("--route", type=Path)
    args = parser.parse_args()
    try:
        for line in check(args.floorplan, args.tracks, args.route):
            print(f"relay_block: {line}")
    except (OSError, ValueError) as error:
        print(f"relay_block: route check failed: {error}", file=sys.stderr)
        sys.exit(1)
