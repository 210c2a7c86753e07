"""Minutes of each bench in a sign-off run folder, from each run's start and end, as a Markdown table.

Each ngspice run takes one core, so a run's wall time is its CPU time while no more runs than cores are going.
Usage: python3 scripts/bench_times.py build/signoff/goltick
"""
import os
import sys


def run_minutes(folder):
    start = os.path.join(folder, "run.log.cmd")
    if not os.path.exists(start):
        start = os.path.join(folder, "command.log.cmd")
    ends = [os.path.join(folder, name) for name in ("run.log", "post.log", "command.log")]
    ends = [path for path in ends if os.path.exists(path)]
    if not os.path.exists(start) or not ends:
        raise SystemExit(f"bench_times: {folder} has no start or end log")
    return (max(os.path.getmtime(path) for path in ends) - os.path.getmtime(start)) / 60


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bench_times.py RUN_FOLDER")
    spec = os.path.join(sys.argv[1], "spec")
    if not os.path.isdir(spec):
        raise SystemExit(f"bench_times: no spec folder in {sys.argv[1]}")
    rows = []
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = [run_minutes(os.path.join(path, run)) for run in sorted(os.listdir(path))
                if os.path.isdir(os.path.join(path, run))]
        if runs:
            rows.append((bench, len(runs), max(runs), sum(runs)))
    if not rows:
        raise SystemExit(f"bench_times: no runs under {spec}")
    print("| Bench | Runs | Longest run, min | All runs, min |")
    print("|---|---|---|---|")
    for bench, count, longest, total in rows:
        print(f"| {bench} | {count} | {longest:.1f} | {total:.1f} |")
    print(f"| all | {sum(r[1] for r in rows)} | {max(r[2] for r in rows):.1f} | {sum(r[3] for r in rows):.1f} |")


if __name__ == "__main__":
    main()
