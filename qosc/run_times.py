import argparse
import sys
from pathlib import Path


class RunTimesError(Exception):
    pass


def run_seconds(folder):
    # Every run is one ngspice thread, so the span from its first file to its
    # last is the CPU time it took, as long as no more runs than cores shared
    # the machine. A link counts by its own time, not its target's, because
    # signoff links built files such as the logic's compiled model into a run.
    stamps = [path.lstat().st_mtime for path in folder.iterdir() if path.is_symlink() or path.is_file()]
    if len(stamps) < 2:
        raise RunTimesError(f"{folder}: fewer than two files, no span to measure")
    return max(stamps) - min(stamps)


def bench_seconds(spec):
    spec = Path(spec)
    if not spec.is_dir():
        raise RunTimesError(f"{spec} is not a folder")
    totals = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise RunTimesError(f"{bench}: no run folder")
        totals[bench.name] = (len(runs), sum(run_seconds(run) for run in runs))
    if not totals:
        raise RunTimesError(f"{spec}: no bench folder")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qosc.run_times")
    parser.add_argument("runs", nargs="+", help="signoff run folders, e.g. build/signoff/qosc")
    args = parser.parse_args(argv)
    try:
        for run in map(Path, args.runs):
            parts = [("spec", run / "spec")]
            faults = run / "faults"
            if faults.is_dir():
                parts += [(f"fault {fault.name}", fault / "run" / "spec")
                          for fault in sorted(faults.iterdir()) if (fault / "run" / "spec").is_dir()]
            for part, spec in parts:
                for bench, (count, seconds) in bench_seconds(spec).items():
                    print(f"{run.name} {part} {bench}: {count} runs, {seconds:.0f} s")
    except (RunTimesError, OSError) as error:
        print(f"qosc.run_times: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
