"""Figures of the pdstop bench from pdstop.dat."""
import os
import measure as m

COPIES = 4


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["en1"]
    for k in range(1, COPIES + 1):
        names += [f"out{k}", f"x{k}.clk", f"pd{k}", f"x{k}.bias_ok", f"x{k}.sleep"]
    d = m.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "pdstop.dat"), names)
    t = d["time"]
    half = vdd / 2
    en = m.crossings(t, d["en1"], half, True)
    if not en:
        raise m.MeasureError("EN never rose")
    phases, widths, low_after, sleep_after = [], [], [], []
    for k in range(1, COPIES + 1):
        pd = m.crossings(t, d[f"pd{k}"], half, True)
        if not pd:
            raise m.MeasureError(f"copy {k}: PD never rose")
        clk = m.crossings(t, d[f"x{k}.clk"], half, True)
        before = [e for e in clk if e < pd[0]]
        # CLK_OUT passes from the ninth edge, so ten edges before PD put the stop on a passing clock
        if len(before) < 10:
            raise m.MeasureError(f"copy {k}: only {len(before)} CLK edges before PD")
        period = (before[-1] - before[-6]) / 5
        phases.append(((pd[0] - before[-1]) / period) % 1.0)
        fall = m.crossings(t, d[f"out{k}"], half, False)
        widths += [w / (period / 2) for w in m.high_widths(t, d[f"out{k}"], half)]
        after = [x for x in fall if x > pd[0]]
        if not after:
            raise m.MeasureError(f"copy {k}: CLK_OUT made no pulse after PD, so the stop was not exercised")
        low_after.append((after[-1] - pd[0]) / period)
        if t[-1] - after[-1] < 2 * period:
            raise m.MeasureError(f"copy {k}: the run ended within two periods of the last CLK_OUT pulse")
        sleep = m.crossings(t, d[f"x{k}.sleep"], half, True, t_from=pd[0])
        ok_fall = m.crossings(t, d[f"x{k}.bias_ok"], half, False, t_from=pd[0])
        if not sleep or not ok_fall:
            raise m.MeasureError(f"copy {k}: SLEEP or the fall of BIAS_OK is missing after PD")
        sleep_after.append(sleep[0] - after[-1])
    spread = sorted(phases)
    gaps = [b - a for a, b in zip(spread, spread[1:])] + [1 + spread[0] - spread[-1]]
    for k, p in enumerate(phases):
        m.emit(f"phase_{k + 1}", p)
    m.emit("phase_gap_max", max(gaps))
    m.emit("min_pulse_pct", min(widths) * 100)
    m.emit("out_low_periods", max(low_after))
    m.emit("sleep_after_out_ns_min", min(sleep_after) * 1e9)


if __name__ == "__main__":
    m.run(main)
