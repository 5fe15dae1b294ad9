"""The frond-keeper command."""

import argparse
import sys

from frond_keeper import full_name, short_name
from frond_keeper.circuits import CatalogueError, load_catalogue
from frond_keeper.paths import Paths
from frond_keeper.rules import RuleError


class CommandError(Exception):
    pass


def _cells(names):
    catalogue = load_catalogue()
    if not names:
        return [cell for cell in catalogue]
    cells = []
    for name in names:
        cell = short_name(name)
        if cell not in catalogue:
            raise CommandError(f"{name} is not in the catalogue (cells: {', '.join(catalogue)})")
        cells.append(cell)
    return cells


def command_layout(args):
    from frond_keeper.build import build_layout
    paths = Paths(args.root)
    for cell in _cells(args.cells):
        result = build_layout(cell, paths)
        print(f"{cell}: {result.sites} sites, {result.width:.2f} by {result.height:.2f} um, "
              f"{len(result.fallbacks)} fallbacks, written to {paths.gds(cell)}")
    return 0


def command_redundancy(args):
    from frond_keeper.redundancy import redundancy_report
    paths = Paths(args.root)
    failed = []
    for cell in _cells(args.cells):
        gds = args.gds or paths.gds(cell)
        report = redundancy_report(gds, cell)
        print(report.text(), end="")
        if args.check and (report.unlabelled or report.findings):
            failed.append((cell, report))
    for cell, report in failed:
        for node in report.unlabelled:
            print(f"redundancy check failed: {cell} node {node}: the node carries no label, "
                  f"so a finding on it could not be named", file=sys.stderr)
        for finding in report.findings:
            print(f"redundancy check failed: {cell} node {finding.node}: {finding.describe()}",
                  file=sys.stderr)
    return 1 if failed else 0


def command_pins(args):
    from frond_keeper.pins import PinError, check_lef, kit_tech_lef, read_grid
    grid = read_grid(kit_tech_lef())
    if args.lef:
        runs = [(args.lef, args.cells or None)]
    else:
        paths = Paths(args.root)
        runs = [(paths.built("lef", cell), [full_name(cell)]) for cell in _cells(args.cells)]
    failed = missed = False
    for lef, names in runs:
        try:
            results = check_lef(lef, grid, names)
        except PinError as error:
            print(f"pin check failed: {error}", file=sys.stderr)
            failed = True
            continue
        for result in results:
            print(result.text(), end="")
            missed = missed or bool(result.misses)
    return 1 if failed or (args.check and missed) else 0


def command_characterise(args):
    from frond_keeper.characterise import CharacterisationError, characterise
    from frond_keeper.views.liberty import write_liberty
    paths = Paths(args.root)
    try:
        libraries = characterise(args.corner, [full_name(cell) for cell in _cells(args.cells)], paths)
    except CharacterisationError as error:
        raise CommandError(str(error)) from None
    for library, minimum in zip(libraries, (False, True)):
        path = write_liberty(library, paths.built_lib(args.corner, minimum),
                             command=f"frond-keeper characterise {args.corner}")
        print(f"{args.corner}: wrote {path}")
    return 0


def command_constraints(args):
    from frond_keeper.characterise import CharacterisationError, check_library
    paths = Paths(args.root)
    lib = args.lib or paths.built_lib(args.corner)
    try:
        checks = check_library(args.corner, [full_name(cell) for cell in _cells(args.cells)], paths, lib)
    except CharacterisationError as error:
        raise CommandError(str(error)) from None
    failed = [check for check in checks if not (check.works and check.disturbed)]
    print(f"{args.corner}: {len(checks) - len(failed)} of {len(checks)} constraint checks pass")
    return 1 if failed else 0


def command_taps(args):
    from frond_keeper.block import BUILD, BlockError, check_taps, hd_lefs
    paths = Paths(args.root)
    lefs = [*hd_lefs(), *sorted((paths.root / "lef").glob("frond_keeper__*.lef"))]
    try:
        return 0 if check_taps(args.def_file or paths.root / BUILD / "6_final.def", lefs) else 1
    except BlockError as error:
        raise CommandError(str(error)) from None


def command_implants(args):
    from frond_keeper.block import BUILD
    from frond_keeper.implants import check_implants
    from frond_keeper.rules import load_rules
    paths = Paths(args.root)
    rules = load_rules()
    passed = True
    for gds in args.gds or [paths.root / BUILD / "6_final.gds"]:
        passed = check_implants(gds, rules) and passed
    return 0 if passed else 1


def command_block_timing(args):
    from frond_keeper.block import BlockError, timing_report
    paths = Paths(args.root)
    try:
        text = timing_report(paths.root, "frond-keeper block-timing")
    except BlockError as error:
        raise CommandError(str(error)) from None
    report = paths.views / "reports" / "block_timing.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    print(text, end="")
    return 0


def command_views(args):
    from frond_keeper.build import build_models
    paths = Paths(args.root)
    for cell in _cells(args.cells):
        path = build_models(cell, paths, args.timing)
        print(f"{cell}: wrote {path}")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="frond-keeper", description=__doc__)
    top.add_argument("--root", default=".", help="the project's root (default: the current folder)")
    commands = top.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="layout, CDL, LEF and reports of catalogue cells")
    layout.add_argument("cells", nargs="*", help="cells by short or full name (default: every cell)")
    layout.set_defaults(run=command_layout)

    redundancy = commands.add_parser("redundancy", help="contact redundancy read back from the GDS")
    redundancy.add_argument("cells", nargs="*")
    redundancy.add_argument("--gds", help="read this GDS instead of the built one")
    redundancy.add_argument("--check", action="store_true",
                            help="fail on a single contact where the geometry has room for a second, "
                                 "and on a node that carries no label")
    redundancy.set_defaults(run=command_redundancy)

    pins = commands.add_parser("pins", help="mcon landings of signal pins on the hd track grid, read from the LEF")
    pins.add_argument("cells", nargs="*",
                      help="cells by short or full name (default: every cell); with --lef, the file's macros "
                           "(default: every macro)")
    pins.add_argument("--lef", help="read this LEF instead of the built ones")
    pins.add_argument("--check", action="store_true",
                      help="fail on a signal pin that holds no mcon landing on an hd track crossing")
    pins.set_defaults(run=command_pins)

    characterise = commands.add_parser("characterise", help="Liberty of catalogue cells at one corner")
    characterise.add_argument("corner", help="a corner such as tt_025C_1v80")
    characterise.add_argument("cells", nargs="*", help="cells by short or full name (default: every cell)")
    characterise.set_defaults(run=command_characterise)

    constraints = commands.add_parser("constraints", help="setup and hold of a Liberty simulated again")
    constraints.add_argument("corner", help="a corner such as tt_025C_1v80")
    constraints.add_argument("cells", nargs="*", help="cells by short or full name (default: every cell)")
    constraints.add_argument("--lib", help="read this Liberty instead of the built one")
    constraints.set_defaults(run=command_constraints)

    taps = commands.add_parser("taps", help="every cell of the routed block within reach of a tap in each row")
    taps.add_argument("--def", dest="def_file", help="read this DEF instead of build/block/6_final.def")
    taps.set_defaults(run=command_taps)

    implants = commands.add_parser("implants", help="nsd.5a and psd.5a in a GDS, which signoff's DRC does not report")
    implants.add_argument("gds", nargs="*", help="GDS files of one top cell each (default: build/block/6_final.gds)")
    implants.set_defaults(run=command_implants)

    block_timing = commands.add_parser("block-timing", help="reports/block_timing.txt from OpenSTA at tt and ss")
    block_timing.set_defaults(run=command_block_timing)

    views = commands.add_parser("views", help="Verilog models of catalogue cells")
    views.add_argument("cells", nargs="*")
    views.add_argument("--timing", metavar="CORNER",
                       help="add specify delays from this corner's built Liberty, such as tt_025C_1v80")
    views.set_defaults(run=command_views)

    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except (CommandError, CatalogueError, RuleError, FileNotFoundError, ValueError) as error:
        print(f"frond-keeper: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
