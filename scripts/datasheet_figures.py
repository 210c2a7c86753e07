"""The figures a clock's user looks for, from a sign-off run's bench folders, as markdown tables.

python3 scripts/datasheet_figures.py [build/signoff/goltick] --run "clean-clone run of abc1234"
"""
import argparse
import glob
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure as m  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
NOMINAL = {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_cold": 1.32, "ff_hot": 1.32}
TEMP = {"tt": 27, "ss_cold": -40, "ss_hot": 95, "ff_cold": -40, "ff_hot": 95}


def figures(path):
    if not os.path.isfile(path):
        sys.exit(f"datasheet_figures: no {path}")
    found = {}
    with open(path) as f:
        for line in f:
            hit = re.match(r"^(\w+) = (\S+)$", line.strip())
            if hit:
                found[hit.group(1)] = float(hit.group(2))
    return found


def need(found, name, path):
    if name not in found:
        sys.exit(f"datasheet_figures: no {name} in {path}")
    return found[name]


def wake_run(spec, corner, vdd):
    # a run at the corner's own supply may have no suffix
    named = os.path.join(spec, "wake", f"{corner}_vdd_{vdd:g}")
    if os.path.isdir(named) or abs(vdd - NOMINAL[corner]) > 1e-6:
        return named
    return os.path.join(spec, "wake", corner)


def frequency(spec, corner, vdd):
    path = os.path.join(wake_run(spec, corner, vdd), "post.log")
    return need(figures(path), "freq_mhz", path)


def duty_and_wake(spec, corner, vdd):
    """High share of CLK_OUT over the last ten whole periods of the first run of the clock, and the time from EN's
    rise to CLK_OUT's first rise."""
    run = wake_run(spec, corner, vdd)
    data = m.read_wrdata(os.path.join(run, "wake.dat"), ["CLK_OUT", "EN"])
    t, out, en = data["time"], data["clk_out"], data["en"]
    half = vdd / 2
    en_up = m.crossings(t, en, half, True)
    if not en_up:
        sys.exit(f"datasheet_figures: EN never rises in {run}")
    en_down = m.crossings(t, en, half, False)
    stop = min([x for x in en_down if x > en_up[0]], default=t[-1])
    rises = [x for x in m.crossings(t, out, half, True) if en_up[0] < x < stop]
    falls = [x for x in m.crossings(t, out, half, False) if en_up[0] < x < stop]
    if len(rises) < 12:
        sys.exit(f"datasheet_figures: only {len(rises)} CLK_OUT rises in {run}")
    last = rises[-11:]
    high = 0.0
    for a, b in zip(last[:-1], last[1:]):
        fall = [x for x in falls if a < x < b]
        if len(fall) != 1:
            sys.exit(f"datasheet_figures: a CLK_OUT period without one fall in {run}")
        high += fall[0] - a
    return 100 * high / (last[-1] - last[0]), (rises[0] - en_up[0]) * 1e9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", nargs="?", default="build/signoff/goltick")
    parser.add_argument("--run", required=True)
    args = parser.parse_args()
    spec = os.path.join(args.out, "spec")

    print(f"Figures from the {args.run} (scripts/datasheet_figures.py).\n")

    # supply pushing
    print("| Corner | f at 1.08 V, MHz | f at 1.32 V, MHz | Pushing, %/% |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        low, high = frequency(spec, corner, 1.08), frequency(spec, corner, 1.32)
        pushing = (math.log(high / low)) / math.log(1.32 / 1.08)
        print(f"| {corner} | {low:.1f} | {high:.1f} | {pushing:+.2f} |")

    # temperature
    print("\n| Process, supply | f at -40 C, MHz | f at 95 C, MHz | Drift, ppm/K |")
    print("|---|---|---|---|")
    for process in ("ss", "ff"):
        for vdd in (1.08, 1.32):
            cold, hot = frequency(spec, f"{process}_cold", vdd), frequency(spec, f"{process}_hot", vdd)
            drift = (hot - cold) / ((hot + cold) / 2) / 135 * 1e6
            print(f"| {process}, {vdd:.2f} V | {cold:.1f} | {hot:.1f} | {drift:+.0f} |")

    # vref
    print("\n| VREF, V | f at tt, 1.2 V, ideal pins, MHz |")
    print("|---|---|")
    steps = []
    for run in glob.glob(os.path.join(spec, "bounce", "tt_vref_*")):
        path = os.path.join(run, "post.log")
        vref = float(run.rsplit("_", 1)[1])
        found = figures(path) if os.path.isfile(path) else {}
        steps.append((vref, 1e6 / found["period_ideal_ps"] if "period_ideal_ps" in found else None))
    if not steps:
        sys.exit(f"datasheet_figures: no bounce runs stepped by VREF under {spec}")
    for vref, freq in sorted(steps):
        print(f"| {vref:g} | {freq:.1f} |" if freq else f"| {vref:g} | no figure: the run gave none |")

    # duty cycle and wake time
    print("\n| Corner, supply | Duty cycle of CLK_OUT, % | EN to the first CLK_OUT rise, ns |")
    print("|---|---|---|")
    for corner in CORNERS:
        for vdd in sorted({1.08, NOMINAL[corner], 1.32}):
            duty, wake = duty_and_wake(spec, corner, vdd)
            print(f"| {corner}, {vdd:.2f} V | {duty:.1f} | {wake:.1f} |")

    # bias start-up
    print("\n| Corner | PD falling to BIAS_OK, us | Drift after BIAS_OK, % |")
    print("|---|---|---|")
    for corner in CORNERS:
        path = os.path.join(spec, "startup", corner, "post.log")
        if not os.path.isfile(path):
            print(f"| {corner} | no figure: the run gave none | |")
            continue
        found = figures(path)
        print(f"| {corner} | {need(found, 't_bias_ok_us', path):.2f} | {need(found, 'drift_pct', path):.3f} |")


if __name__ == "__main__":
    main()
