"""Figures of the pdstop bench from pdstop.dat."""
import os
import measure as m

EVENTS = 6


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = m.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "pdstop.dat"),
                      ["clk_out", "xdut.clk", "xdut.bias_ok", "pd", "en"])
    t = d["time"]
    half = vdd / 2
    pd_rise = m.crossings(t, d["pd"], half, True)
    pd_fall = m.crossings(t, d["pd"], half, False)
    ok_rise = m.crossings(t, d["xdut.bias_ok"], half, True)
    ok_fall = m.crossings(t, d["xdut.bias_ok"], half, False)
    clk_rise = m.crossings(t, d["xdut.clk"], half, True)
    out_rise = m.crossings(t, d["clk_out"], half, True)
    out_fall = m.crossings(t, d["clk_out"], half, False)
    en = m.crossings(t, d["en"], half, True)
    if len(pd_rise) != EVENTS or len(pd_fall) != EVENTS:
        raise m.MeasureError(f"{len(pd_rise)} PD pulses where the bench makes {EVENTS}")
    if not en:
        raise m.MeasureError("EN never rose")

    # the first run, from EN, gives the settled period
    first = m.clock_figures(t, d["xdut.clk"], d["clk_out"], vdd, en[0], pd_rise[0])
    period = first["period"]

    phases, low_after, restart = [], [], []
    for k, (up, down) in enumerate(zip(pd_rise, pd_fall)):
        before = [e for e in clk_rise if e < up]
        if not before:
            raise m.MeasureError(f"no clock before PD pulse {k + 1}")
        phases.append(((up - before[-1]) / period) % 1.0)
        later = [f for f in out_fall if f > up]
        if not later:
            raise m.MeasureError(f"CLK_OUT was low throughout PD pulse {k + 1}: nothing to stop")
        nxt_ok = [r for r in ok_rise if r > up]
        stop = nxt_ok[0] if nxt_ok else t[-1]
        low_after.append((max(f for f in out_fall if up < f < stop) - up) / period)
        if not [f for f in ok_fall if up < f < stop]:
            raise m.MeasureError(f"BIAS_OK did not fall after PD pulse {k + 1}")
        if not nxt_ok:
            raise m.MeasureError(f"BIAS_OK did not rise again after PD pulse {k + 1}")
        restart.append(nxt_ok[0] - down)

    # narrowest high pulse over every run
    widths = []
    for r in out_rise:
        f = [x for x in out_fall if x > r]
        if not f:
            raise m.MeasureError(f"CLK_OUT rose at {r:.4e} s and never fell")
        widths.append(f[0] - r)

    # the restart after the first pulse is read whole
    ok1 = [r for r in ok_rise if r > pd_rise[0]][0]
    again = m.clock_figures(t, d["xdut.clk"], d["clk_out"], vdd, ok1, pd_rise[1])

    for k, p in enumerate(phases):
        m.emit(f"phase_{k + 1}", p)
    m.emit("phase_span", max(phases) - min(phases))
    m.emit("min_pulse_pct", min(widths) / (period / 2) * 100)
    m.emit("out_low_periods", max(low_after))
    m.emit("restart_us_max", max(restart) * 1e6)
    m.emit("restart_settle_pct", again["settle_error_pct"])
    m.emit("restart_floor_pct", again["scatter_pct"])
    m.emit("restart_freq_mhz", 1e-6 / again["period"])


if __name__ == "__main__":
    m.run(main)
