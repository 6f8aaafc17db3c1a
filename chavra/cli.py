import argparse
import importlib
import sys
from pathlib import Path

from chavra import benches, design, frontcheck, layout, netlist, ngspice, planner, tablecheck, tables


# Subcommands that parse their own arguments
DELEGATED = {"compare": "chavra.compare", "mc-report": "chavra.mcreport", "predict": "chavra.predict",
             "size": "chavra.size", "trimmed-report": "chavra.trimreport", "check-stretch": "chavra.stretch",
             "check-hold": "chavra.hold"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] in DELEGATED:
        return importlib.import_module(DELEGATED[argv[0]]).main(argv[1:])

    parser = argparse.ArgumentParser(prog="chavra", epilog="also: compare, mc-report, predict, size (each with --help)")
    commands = parser.add_subparsers(dest="command", required=True)

    render = commands.add_parser("netlist", help="render the schematic netlist")
    render.add_argument("design", nargs="?", default="design/comparator.toml")
    render.add_argument("-o", "--output", default="build/netlist/comparator.spice")

    testbenches = commands.add_parser("benches", help="render the testbenches that signoff runs")
    testbenches.add_argument("design", nargs="?", default="design/comparator.toml")
    testbenches.add_argument("-o", "--output", default="build/bench")
    testbenches.add_argument("--limits", default="signoff/comparator.limits.toml")

    draw = commands.add_parser("layout", help="write the Magic layout of comparator_front")
    draw.add_argument("design", nargs="?", default="design/comparator.toml")
    draw.add_argument("--netlist", default="build/netlist/comparator.spice")
    draw.add_argument("--output", default="build/layout")

    plan = commands.add_parser("plan", help="print the cascade, stage count, error budget and trim plan")
    plan.add_argument("specs", nargs="?", default="specs/comparator.toml")
    plan.add_argument("--limits", default="signoff/comparator.limits.toml")
    plan.add_argument("--design", default="design/comparator.toml")
    plan.add_argument("--check", action="store_true", help="fail when the solved cascade misses Table 2.3 or ln 2")
    plan.add_argument("--feasible", action="store_true",
                      help="fail when the design's stage count or trim plan misses its aims")
    plan.add_argument("--runs", default="build/plan", help="folder of the ngspice runs")
    plan.add_argument("--steps", help="write the predicted trim step at each end of the range to this table")

    check_tables = commands.add_parser("check-tables", help="check the gm/ID tables against runs of their own")
    check_tables.add_argument("--folder", default="data/gmid", help="folder of the tables")
    check_tables.add_argument("--design", default="design/comparator.toml")
    check_tables.add_argument("--limits", default="signoff/comparator.limits.toml")
    check_tables.add_argument("--runs", default="build/tablecheck", help="folder of the ngspice runs")

    front = commands.add_parser("check-front", help="hold the first stage's operating points to the sizing aims")
    front.add_argument("specs", nargs="?", default="specs/comparator.toml")
    front.add_argument("--limits", default="signoff/comparator.limits.toml")
    front.add_argument("--design", default="design/comparator.toml")
    front.add_argument("--runs", default="build/frontcheck", help="folder of the ngspice run")

    sweep = commands.add_parser("tables", help="build the gm/ID tables with ngspice")
    sweep.add_argument("--design", default="design/comparator.toml")
    sweep.add_argument("--limits", default="signoff/comparator.limits.toml")
    sweep.add_argument("--output", default="data/gmid")
    sweep.add_argument("--runs", default="build/gmid/runs", help="folder of the ngspice runs")
    sweep.add_argument("--jobs", type=int, default=2)

    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            chosen = design.load(Path(args.design))
            text = netlist.render(chosen)
            netlist.write(text, Path(args.output))
        elif args.command == "benches":
            for path in benches.write(benches.render(design.load(Path(args.design)), Path(args.limits)), Path(args.output)):
                print(path)
        elif args.command == "layout":
            print(layout.build(Path(args.design), Path(args.netlist), Path(args.output)))
        elif args.command == "plan":
            result = planner.run(Path(args.specs), Path(args.limits), Path(args.design), runs=Path(args.runs))
            print(result.text, end="")
            if args.steps:
                if not result.steps:
                    raise planner.PlanError(f"{args.steps}: the trim plan is not feasible, so it predicts no step")
                Path(args.steps).parent.mkdir(parents=True, exist_ok=True)
                Path(args.steps).write_text(planner.steps_text(result))
            failed = (args.check and result.failures) or (args.feasible and result.unmet)
            if args.check and result.failures:
                print("\n".join(result.failures))
            if args.feasible and result.unmet:
                print("\n".join(f"not feasible: {line}" for line in result.unmet))
            if failed:
                return 1
        elif args.command == "check-tables":
            results = tablecheck.check_all(Path(args.folder), Path(args.design), Path(args.limits), Path(args.runs))
            for result in results:
                print(result.line())
            if not all(result.passed for result in results):
                return 1
        elif args.command == "check-front":
            result = frontcheck.run(Path(args.specs), Path(args.limits), Path(args.design), Path(args.runs))
            print("\n".join(result.lines))
            for failure in result.failures:
                print(f"fail: {failure}")
            if result.failures:
                return 1
        elif args.command == "tables":
            written = tables.build(Path(args.design), Path(args.limits), Path(args.output), Path(args.runs), args.jobs)
            for path in written:
                print(path)
    except (tables.TableError, ngspice.SimulationError, frontcheck.FrontError) as error:
        print(f"chavra: {error}", file=sys.stderr)
        return 1
    except layout.LayoutError as error:
        print(f"chavra: {error}", file=sys.stderr)
        return 1
    except (design.DesignError, planner.PlanError) as error:
        print(f"chavra: {error}", file=sys.stderr)
        return 2
    return 0
