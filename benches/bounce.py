"""Figures of the bounce bench from bounce.dat."""
import os
import measure as m


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["aout", "bout", "xa.clk", "xb.clk", "avdd", "avss", "aen"]
    for p in ("xa", "xb"):
        names += [f"{p}.pbias", f"{p}.nbias", f"{p}.iref", f"{p}.xmirror.nbr"]
    d = m.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "bounce.dat"), names)
    t = d["time"]
    en = m.crossings(t, d["aen"], vdd / 2, True)
    if not en:
        raise m.MeasureError("EN never rose")
    t_en, t_end = en[0], t[-1]
    a = m.clock_figures(t, d["xa.clk"], d["aout"], vdd, t_en, t_end)
    b = m.clock_figures(t, d["xb.clk"], d["bout"], vdd, t_en, t_end)
    zero = [0.0] * len(t)
    ideal_vdd = [vdd] * len(t)
    lag_a = m.bias_lag(t, d["avdd"], d["avss"], d["xa.pbias"], d["xa.iref"], d["xa.nbias"],
                       d["xa.xmirror.nbr"], a["t0"], a["t1"], 1e-9, 5e-9)
    lag_b = m.bias_lag(t, ideal_vdd, zero, d["xb.pbias"], d["xb.iref"], d["xb.nbias"],
                       d["xb.xmirror.nbr"], b["t0"], b["t1"], 1e-9, 5e-9)
    rail = m.peak_to_peak(t, [x - y for x, y in zip(d["avdd"], d["avss"])], a["t0"], a["t1"])
    m.emit("period_shift_ps", abs(a["period"] - b["period"]) * 1e12)
    m.emit("period_pkg_ps", a["period"] * 1e12)
    m.emit("period_ideal_ps", b["period"] * 1e12)
    m.emit("floor_ps", b["scatter_pct"] / 100 * b["period"] * 1e12)
    m.emit("bias_lag_pct", m.GM_OVER_I * max(abs(x) for x in lag_a + lag_b) * 100)
    # both copies start alike, so what the filters still owe the shift is the difference of their lags
    m.emit("lag_shift_ps", m.GM_OVER_I * max(abs(lag_a[0] - lag_b[0]), abs(lag_a[1] - lag_b[1])) * a["period"] * 1e12)
    m.emit("rail_mvpp", rail * 1e3)


if __name__ == "__main__":
    m.run(main)
