"""Bench run times of a sign-off run."""
import os
import sys


RUN_FILES = (("run.sp", "run.log"), ("header.spice", "command.log"))


def is_run(run_dir):
    return any(os.path.exists(os.path.join(run_dir, first)) for first, _ in RUN_FILES)


def run_seconds(run_dir):
    """Seconds from the deck's (or header's) writing to its log's last write; raises on a
    missing file."""
    first, last = next(((f, l) for f, l in RUN_FILES if os.path.exists(os.path.join(run_dir, f))),
                       RUN_FILES[0])
    deck = os.path.join(run_dir, first)
    log = os.path.join(run_dir, last)
    for path in (deck, log):
        if not os.path.isfile(path):
            raise FileNotFoundError(f"{path}: missing, so the run's time is unknown")
    seconds = os.path.getmtime(log) - os.path.getmtime(deck)
    if seconds < 0:
        raise ValueError(f"{run_dir}: {last} is older than {first}, so the folder is not one run")
    return seconds


# Time a run from its deck's (or header's) writing to its log's last write: one thread, so
# its CPU time to within start-up. CI's log shows the CPU budget of R8.
def bench_times(build_dir):
    """{bench: [seconds of each run]} for every bench folder under build_dir/spec."""
    spec = os.path.join(build_dir, "spec")
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"{spec}: no such folder (has signoff run?)")
    times = {}
    for bench in sorted(os.listdir(spec)):
        bench_dir = os.path.join(spec, bench)
        if not os.path.isdir(bench_dir):
            continue
        # a run folder holds run.sp or header.spice; other folders are not runs
        runs = [r for r in sorted(os.listdir(bench_dir))
                if os.path.isdir(os.path.join(bench_dir, r)) and is_run(os.path.join(bench_dir, r))]
        times[bench] = [run_seconds(os.path.join(bench_dir, r)) for r in runs]
    if not any(times.values()):
        raise FileNotFoundError(f"{spec}: no run folder with run.sp or header.spice was found")
    return times


def report(times):
    lines = [f"{'bench':<12} {'runs':>5} {'sum s':>9} {'longest s':>10}"]
    total = 0.0
    for bench, secs in sorted(times.items()):
        if not secs:
            lines.append(f"{bench:<12} {0:>5} {'-':>9} {'-':>10}")
            continue
        total += sum(secs)
        lines.append(f"{bench:<12} {len(secs):>5} {sum(secs):>9.1f} {max(secs):>10.1f}")
    lines.append(f"{'all':<12} {sum(len(s) for s in times.values()):>5} {total:>9.1f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py BUILD_DIR", file=sys.stderr)
        return 2
    try:
        print(report(bench_times(argv[1])))
    except (OSError, ValueError) as err:
        print(f"bench_times: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
