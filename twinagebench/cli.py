import argparse
import os
import sys
import time

from . import TwinageError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m twinagebench")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="characterise every cell and write the libraries and reports")
    build_command.add_argument("--cells", nargs="+", metavar="CELL",
                               help="characterise only these cells and merge them with the committed others")
    build_command.add_argument("--corners", nargs="+", metavar="CORNER",
                               help="characterise only at these corners, on each cell's committed grid")
    build_command.add_argument("--scheduler", metavar="ADDRESS",
                               help="run the decks on the Dask cluster of this scheduler, as TWINAGEBENCH_SCHEDULER does")
    benchmark_command = commands.add_parser(
        "pool-benchmark", help="time build --cells through the local pool and through a Dask LocalCluster")
    benchmark_command.add_argument("--cells", nargs="+", metavar="CELL", required=True)
    benchmark_command.add_argument("--cores", type=int, metavar="COUNT",
                                   help="workers of each side, the cores this process may use if none")
    commands.add_parser("sample", help="rebuild CI's sample into build/liberty")
    commands.add_parser("constraint-check",
                        help="bisect the fastest-slew point of every constraint table of CI's sample cells again")
    commands.add_parser("netlists", help="write every cell's netlist at every corner into build/netlist")
    paths = commands.add_parser("paths", help="time the pipeline in OpenSTA against ngspice")
    paths.add_argument("--committed", action="store_true",
                       help="time the committed libraries and rewrite designs/pipeline.v and reports/paths.md")
    pending_command = commands.add_parser("pending", help="list the accuracy rows that stand on a pending list")
    pending_command.add_argument("file", nargs="?", metavar="FILE", help="the pending list, signoff/pending if none")
    stress_command = commands.add_parser("stress", help="run every activity profile and write liberty/stress.csv")
    stress_command.add_argument("--cells", nargs="+", metavar="CELL", help="the cells of --check, CI's sample if none")
    stress_command.add_argument("--check", action="store_true",
                                help="run the default profile of the cells again against their committed rows")
    methods_command = commands.add_parser("methods", help="run the ageing methods study and write reports/methods.md")
    methods_command.add_argument("--sample", action="store_true",
                                 help="run a sample of the study into build/ and write no report")
    spread_command = commands.add_parser("spread", help="run the Monte Carlo spread study and write reports/spread.md")
    spread_command.add_argument("--sample", action="store_true",
                                help="run the study of one cell into build/ and write no report")
    commands.add_parser("nbti-report", help="write reports/nbti.md")
    commands.add_parser("drain-current-report", help="write reports/drain_current.md")
    arguments = parser.parse_args(argv)
    try:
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
                results, left_out = build.full(ledger=ledger)
            print(*build.benchmark(ledger, spice.processor_seconds() - processor, time.monotonic() - started,
                                   spice.workers()), sep="\n")
            for result in results:
                for row in result.get("constraints", {}).get("left_out", []):
                    print(row)
            for cell, corners in left_out.items():
                for corner, missed in corners.items():
                    for arc, check in missed.items():
                        print(build.left_out_row(cell, corner, arc, check))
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
            from . import arcs, cells, characterise
            from .kit import Kit
            resolved = cells.resolve_all(arcs.LIBRARY_CELLS, Kit())
            for corner in characterise.corners().values():
                for cell in resolved.values():
                    print(characterise.write_netlist(cell, corner))
        elif arguments.command == "paths":
            from . import paths
            if arguments.committed:
                return paths.main(paths.ROOT / "liberty", "python -m twinagebench paths --committed")
            return paths.main(paths.LIBRARIES, "python -m twinagebench paths", design=paths.OUTPUT / "pipeline.v",
                              report=paths.OUTPUT / "paths.md")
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
        elif arguments.command == "methods":
            from . import methods
            study = methods.study(sample=arguments.sample)
            path = methods.write(study, sample=arguments.sample)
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
            print(f"spread of {len(resolved)} cells written to {path}")
        elif arguments.command == "nbti-report":
            from . import nbti
            nbti.write_report("reports/nbti.md", "python -m twinagebench nbti-report")
        elif arguments.command == "drain-current-report":
            from . import devices
            devices.write_report("reports/drain_current.md", "python -m twinagebench drain-current-report")
    except TwinageError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
