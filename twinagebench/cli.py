import argparse
import os
import sys
import time

from . import TwinageError, arcs
from .corners import built_corners, write_netlist

ENVIRONMENT = (
    ("PDK_ROOT", "the folder that holds the ihp-sg13g2 kit"),
    ("TWINAGEBENCH_RUNS", "the run store, build/runs if unset, which clones and machines may share"),
    ("TWINAGEBENCH_JOBS", "ngspice runs at once, the cores this process may use if unset"),
    ("TWINAGEBENCH_SCHEDULER", "the address of a Dask scheduler whose workers run the decks, the local pool if unset"),
)


def _epilog():
    corners = built_corners()
    lines = ["cells:", *(f"  {name}" for name in arcs.LIBRARY_CELLS), "", "corners:"]
    width = max(len(name) for name in corners)
    for corner in corners.values():
        state = "NBTI aged" if corner.aged else "fresh"
        lines.append(f"  {corner.name:<{width}}  {corner.vdd:g} V at {corner.temperature:g} C, {state}")

    lines += ["", "environment:"]
    width = max(len(name) for name, _ in ENVIRONMENT)
    lines += [f"  {name:<{width}}  {text}" for name, text in ENVIRONMENT]
    return "\n".join(lines)


def parser():
    command_line = argparse.ArgumentParser(
        prog="python -m twinagebench",
        description="Ages six IHP SG13G2 sequential cells by NBTI, characterises them in ngspice\n"
                    "and writes their Liberty fresh and after 10 years, for OpenSTA and Yosys.",
        epilog=_epilog(),
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    commands = command_line.add_subparsers(dest="command", required=True)

    def command(name, text):
        return commands.add_parser(name, help=text, description=text)

    build_command = command("build", "characterise and bisect the cells whose fragments are stale, and write the "
                                     "libraries and reports")
    build_command.add_argument("--cells", nargs="+", metavar="CELL",
                               help="characterise only these cells and merge them with the committed others")
    build_command.add_argument("--corners", nargs="+", metavar="CORNER",
                               help="characterise only at these corners, through each cell's committed refinement rounds")
    build_command.add_argument("--all", action="store_true",
                               help="characterise and bisect every cell, current or not")
    build_command.add_argument("--keep-constraint-points", action="store_true",
                               help="bisect only the constraint points that refinement adds, and read the others "
                                    "from the committed fragments")
    build_command.add_argument("--scheduler", metavar="ADDRESS",
                               help="run the decks on the Dask cluster of this scheduler, as TWINAGEBENCH_SCHEDULER does")
    benchmark_command = command("pool-benchmark",
                                "time build --cells through the local pool and through a Dask LocalCluster")
    benchmark_command.add_argument("--cells", nargs="+", metavar="CELL", required=True)
    benchmark_command.add_argument("--cores", type=int, metavar="COUNT",
                                   help="workers of each side, the cores this process may use if none")
    command("sample", "rebuild CI's sample into build/liberty")
    command("constraint-check", "bisect the fastest-slew point of every constraint table of CI's sample cells again")
    command("netlists", "write every cell's netlist at every corner into build/netlist")
    paths = command("paths", "time the pipeline in OpenSTA against ngspice")
    paths.add_argument("--committed", action="store_true",
                       help="time the committed libraries and rewrite designs/pipeline.v and reports/paths.md")
    pending_command = command("pending", "list the accuracy rows that stand on a pending list")
    pending_command.add_argument("file", nargs="?", metavar="FILE", help="the pending list, signoff/pending if none")
    stress_command = command("stress", "run every activity profile and write liberty/stress.csv")
    stress_command.add_argument("--cells", nargs="+", metavar="CELL", help="the cells of --check, CI's sample if none")
    stress_command.add_argument("--check", action="store_true",
                                help="run the default profile of the cells again against their committed rows")
    methods_command = command("methods", "run the ageing methods study and write reports/methods.md")
    methods_command.add_argument("--sample", action="store_true",
                                 help="run a sample of the study into build/ and write no report")
    spread_command = command("spread", "run the Monte Carlo spread study and write reports/spread.md")
    spread_command.add_argument("--sample", action="store_true",
                                help="run the study of one cell into build/ and write no report")
    current_command = command("current", "say which committed generated files are stale and why, running no deck")
    current_command.add_argument("files", nargs="*", metavar="FILE", help="only these files, every one if none")
    command("nbti-report", "write reports/nbti.md")
    command("drain-current-report", "write reports/drain_current.md")
    return command_line


def stamp_written(paths, command):
    from .currency.check import stamp_written as stamp
    stamp(paths, command)


def current(names):
    """Prints the verdict of each committed generated file and returns 1 where one is stale."""
    from pathlib import Path
    from .currency.check import Currency, shown
    started = time.monotonic()
    currency = Currency()
    paths = [Path(name).resolve() for name in names] or list(currency.files)
    unknown = [path for path in paths if path not in currency.files]
    if unknown:
        print(f"error: {shown(unknown[0])} is no committed generated file", file=sys.stderr)
        return 1
    stale = 0
    for path in paths:
        verdict = currency.verdict(path)
        if not verdict.current:
            stale += 1
            print(f"stale: {shown(path)}: {verdict.reason}")
    if not currency.simulator_judged:
        print("current: ngspice is not on the path, so each file's simulator setup was taken as it records it")
    print(f"current: {len(paths) - stale} of {len(paths)} generated files current, {stale} stale, "
          f"{time.monotonic() - started:.0f} s")
    return 1 if stale else 0


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        if arguments.command == "build":
            from . import build, pool, spice
            if arguments.scheduler:
                os.environ[pool.SCHEDULER] = arguments.scheduler
            ledger = []
            started, processor = time.monotonic(), spice.processor_seconds()
            if arguments.cells or arguments.corners:
                results, left_out, unwritten = build.some(arguments.cells or build.arcs.LIBRARY_CELLS, arguments.corners,
                                                    ledger=ledger)
                if unwritten:
                    print(f"reports not rewritten: {unwritten}")
            else:
                results, left_out = build.full(ledger=ledger, everything=arguments.all,
                                               keep_points=arguments.keep_constraint_points)
            print(*build.benchmark(ledger, spice.processor_seconds() - processor, time.monotonic() - started,
                                   spice.workers()), sep="\n")
            for result in results:
                for row in result.get("constraints", {}).get("left_out", []):
                    print(row)
            for cell, corners in left_out.items():
                for corner, missed in corners.items():
                    for arc, check in missed.items():
                        print(build.fragments.left_out_row(cell, corner, arc, check))
        elif arguments.command == "pool-benchmark":
            from . import benchmark
            return benchmark.main(arguments.cells, arguments.cores)
        elif arguments.command == "sample":
            from . import build
            _, failures = build.sample()
            if failures:
                print("interval centres of the sample over the accuracy bound:", *failures, sep="\n  ")
                return 1
        elif arguments.command == "constraint-check":
            from . import build
            from .constraints import check
            lines, problems = check.compare(build.SAMPLE_CELLS)
            print(*lines, sep="\n")
            if problems:
                print("constraint points that differ from the committed fragments or failed:", *problems, sep="\n  ")
                return 1
            print(f"constraint-check: {len(lines)} points within {check.TOLERANCE_PS} ps of the committed fragments")
        elif arguments.command == "netlists":
            from . import arcs, cells
            from .kit import Kit
            resolved = cells.resolve_all(arcs.LIBRARY_CELLS, Kit())
            for corner in built_corners().values():
                for cell in resolved.values():
                    print(write_netlist(cell, corner))
        elif arguments.command == "paths":
            from . import paths
            if arguments.committed:
                status = paths.main(paths.ROOT / "liberty", paths.COMMITTED_COMMAND)
                stamp_written([paths.REPORT], paths.COMMITTED_COMMAND)
                return status
            return paths.main(paths.LIBRARIES, "python -m twinagebench paths", design=paths.OUTPUT / "pipeline.v",
                              report=paths.OUTPUT / "paths.md")
        elif arguments.command == "current":
            return current(arguments.files)
        elif arguments.command == "pending":
            from . import pending
            path = arguments.file or pending.PENDING
            rows = pending.accuracy_rows_in(path)
            if rows:
                print(f"{path} holds accuracy rows:", *rows, sep="\n  ")
                return 1
        elif arguments.command == "stress":
            from . import arcs, build, cells, profiles
            from .kit import Kit
            if arguments.check:
                kit = Kit()
                failures = profiles.check(list(cells.resolve_all(arguments.cells or build.SAMPLE_CELLS, kit).values()),
                                          kit=kit)
                if failures:
                    print("stress fractions that moved from liberty/stress.csv:", *failures, sep="\n  ")
                    return 1
            elif arguments.cells:
                print("error: --cells goes with --check, since the stress table holds every cell", file=sys.stderr)
                return 1
            else:
                kit = Kit()
                profiles.build(list(cells.resolve_all(arcs.LIBRARY_CELLS, kit).values()), kit=kit)
                stamp_written([profiles.STRESS, profiles.REPORT], profiles.COMMAND)
        elif arguments.command == "methods":
            from . import methods
            study = methods.study(sample=arguments.sample)
            path = methods.write(study, sample=arguments.sample)
            if not arguments.sample:
                figures = sorted(methods.FIGURES.glob("*.png"))
                stamp_written([methods.REPORT, methods.SENSITIVITY_TABLE, *figures], methods.COMMAND)
            undefined = sum(item.shift is None for item in study.equivalents)
            print(f"methods: {len(study.errors)} errors, {undefined} of {len(study.equivalents)} equivalent shifts "
                  f"undefined, written to {path}")
        elif arguments.command == "spread":
            from . import arcs, spread
            names = [spread.SAMPLE_CELL] if arguments.sample else arcs.LIBRARY_CELLS
            resolved, found, variation, header = spread.study(names)
            if arguments.sample:
                samples = spread.write_samples(found, spread.ROOT / "build" / "spread_sample_samples.csv")
                path = spread.write_report(resolved, found, variation, header, spread.ROOT / "build" / "spread_sample.md",
                                           f"{spread.COMMAND} --sample", samples=samples)
            else:
                spread.write_samples(found)
                path = spread.write_report(resolved, found, variation, header)
                stamp_written([path], spread.COMMAND)
            print(f"spread of {len(resolved)} cells written to {path}")
        elif arguments.command == "nbti-report":
            from . import nbti
            nbti.write_report(nbti.REPORT, "python -m twinagebench nbti-report")
            stamp_written([nbti.REPORT], "python -m twinagebench nbti-report")
        elif arguments.command == "drain-current-report":
            from . import devices
            devices.write_report(devices.REPORT, "python -m twinagebench drain-current-report")
            stamp_written([devices.REPORT], "python -m twinagebench drain-current-report")
    except TwinageError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
