"""relay command line."""

import argparse
import sys
from pathlib import Path

from relay import cells

OUT = Path("build")


def fail(message: str) -> int:
    print(f"relay: {message}", file=sys.stderr)
    return 2


def slice_command(arguments) -> int:
    from relay import build

    names = cells.BUILT if arguments.all else arguments.names
    if not names:
        return fail("slice: name a cell or give --all")
    for name in names:
        cell = cells.full_name(name)
        if cell not in cells.BUILT:
            pending = [other for other in cells.SPECIFIED if other not in cells.BUILT]
            return fail(f"slice: no built cell {name}; built: {', '.join(cells.BUILT)}; "
                        f"not built yet: {', '.join(pending)}")
    for name in names:
        paths = build.build(name, Path(arguments.out))
        print(f"relay slice: {cells.full_name(name)} -> {paths['gds'].parent}/")
    return 0


def tile_command(arguments) -> int:
    from relay.benches import figures
    from relay.tile import chains, pair

    chain = arguments.bits is not None or arguments.mix is not None
    if arguments.arbiter == chain:
        return fail("tile: give --arbiter, or --bits N and --mix for a chain")
    if arguments.arbiter:
        paths = pair.arbiter(Path(arguments.out), figures.pair_section())
        print(f"relay tile: {pair.ARBITER_PAIR} -> {paths['gds'].parent}/")
        return 0

    # Check the chain's arguments before anything is drawn
    mixes = " or ".join(chains.MIX_ARGUMENTS)
    if arguments.bits is None or arguments.mix is None:
        return fail(f"tile: a chain takes both --bits N and --mix {mixes}")
    bits = arguments.bits.strip()
    if not bits.isdigit() or int(bits) < chains.LEAST_BITS:
        return fail(f"tile: --bits takes a whole number from {chains.LEAST_BITS}, not {arguments.bits}")
    if arguments.mix not in chains.MIX_ARGUMENTS:
        return fail(f"tile: unknown mix {arguments.mix}; give --mix {mixes}")
    mix = chains.MIX_ARGUMENTS[arguments.mix]
    paths = chains.chain(int(bits), mix, Path(arguments.out), figures.chain_section(int(bits), mix))
    print(f"relay tile: {paths['gds'].stem} -> {paths['gds'].parent}/")
    return 0


def characterise_command(arguments) -> int:
    from relay import characterise, spice

    names = [cells.full_name(name) for name in (arguments.cells or cells.BUILT)]
    unknown = [name for name in names if name not in cells.BUILT]
    if unknown:
        return fail(f"characterise: no built cell {', '.join(unknown)}; built: {', '.join(cells.BUILT)}")
    for corner in arguments.corners:
        if corner not in spice.CORNERS:
            return fail(f"characterise: unknown corner {corner}; corners are {', '.join(spice.CORNERS)}")
    if arguments.workers < 1:
        return fail("characterise: --workers takes a whole number from 1")

    # Find the kit before any worker starts
    spice.pdk_root()
    characterise.characterise(names, arguments.corners, arguments.workers, Path(arguments.out))
    return 0


REPORTS = {"carry": "carry delay of the 8, 16 and 32-bit chains at tt and ss, into doc/carry_growth.csv"}


def report_command(arguments) -> int:
    from relay import spice
    from relay.benches import carry

    if arguments.name not in REPORTS:
        return fail(f"report: no report {arguments.name}; reports: {', '.join(REPORTS)}")
    for corner in arguments.corners:
        if corner not in spice.CORNERS:
            return fail(f"report: unknown corner {corner}; corners are {', '.join(spice.CORNERS)}")
    for mix in arguments.mixes:
        if mix not in carry.MIXES:
            return fail(f"report: unknown mix {mix}; mixes are {', '.join(carry.MIXES)}")
    for bits in arguments.bits:
        if bits < carry.chains.LEAST_BITS:
            return fail(f"report: a chain takes at least {carry.chains.LEAST_BITS} bits, not {bits}")
    if arguments.workers < 1:
        return fail("report: --workers takes a whole number from 1")
    table = carry.growth(arguments.corners, arguments.bits, arguments.mixes, arguments.workers,
                         Path(arguments.out))
    print(carry.printed(table))
    return 0


class Parser(argparse.ArgumentParser):
    """Report a bad argument in one line, as the commands' own checks do."""

    def error(self, message: str):
        command = self.prog.removeprefix("relay").strip()
        sys.exit(fail(f"{command}: {message}" if command else message))


def main(argv: list[str] | None = None) -> int:
    parser = Parser(prog="relay", description="relay-carry cell generators")
    commands = parser.add_subparsers(dest="command", required=True)
    slice_parser = commands.add_parser("slice", help="write the layout and views of cells to build/NAME/")
    slice_parser.add_argument("names", nargs="*", help="cell names, with or without the relay_ prefix")
    slice_parser.add_argument("--all", action="store_true", help="every built cell")
    slice_parser.add_argument("--out", default=str(OUT), help="output folder (default build)")
    slice_parser.set_defaults(handler=slice_command)
    tile_parser = commands.add_parser("tile", help="write the views of an array cell to build/NAME/")
    tile_parser.add_argument("--arbiter", action="store_true", help="the relay_arb pair, relay_arb_pair")
    tile_parser.add_argument("--bits", help="bits of a chain, from 2")
    tile_parser.add_argument("--mix", help="adders of a chain: dom,tg (relay_chainN_mix) or dom (relay_chainN_dom)")
    tile_parser.add_argument("--out", default=str(OUT), help="output folder (default build)")
    tile_parser.set_defaults(handler=tile_command)
    characterise_parser = commands.add_parser("characterise", help="write Liberty for every cell and corner")
    characterise_parser.add_argument("--cells", nargs="*", help="cells to characterise (default every built cell)")
    characterise_parser.add_argument("--corners", nargs="*", default=["tt", "ss"], help="corners (default tt ss)")
    characterise_parser.add_argument("--workers", type=int, default=None, help="parallel ngspice runs")
    characterise_parser.add_argument("--out", default=str(OUT / "lib"), help="output folder (default build/lib)")
    characterise_parser.set_defaults(handler=characterise_command)
    report_parser = commands.add_parser("report", help="run a report that is too long for CI and write its table")
    report_parser.add_argument("name", help=f"the report: {', '.join(REPORTS)}")
    report_parser.add_argument("--corners", nargs="+", default=["tt", "ss"], help="corners (default tt ss)")
    report_parser.add_argument("--bits", nargs="+", type=int, default=[8, 16, 32], help="chain lengths (default 8 16 32)")
    report_parser.add_argument("--mixes", nargs="+", default=["mix", "dom"], help="mixes (default mix dom)")
    report_parser.add_argument("--workers", type=int, default=None, help="parallel ngspice runs")
    report_parser.add_argument("--out", default="doc/carry_growth.csv", help="table to write")
    report_parser.set_defaults(handler=report_command)
    arguments = parser.parse_args(argv)

    # Report a failed command in one line, as its user meets it
    try:
        if getattr(arguments, "workers", 0) is None:
            from relay.characterise import default_workers
            arguments.workers = default_workers()
        return arguments.handler(arguments)
    except (OSError, ValueError, RuntimeError) as error:
        return fail(f"{arguments.command}: {error}")


if __name__ == "__main__":
    sys.exit(main())
