"""Figures of the wake bench from wake.dat."""
import os
import measure as m


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = m.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "wake.dat"),
                      ["clk_out", "xdut.clk", "en", "xdut.bias_ok", "vvdd#branch", "vvnw#branch", "vdd", "vss",
                       "xdut.pbias", "xdut.nbias", "xdut.iref", "xdut.xmirror.nbr"])
    t = d["time"]
    half = vdd / 2
    en_rise = m.crossings(t, d["en"], half, True)
    en_fall = m.crossings(t, d["en"], half, False)
    if not en_rise:
        raise m.MeasureError("EN never rose")
    t_en = en_rise[0]
    t_stop = en_fall[0] if en_fall else t[-1]
    # bias settled before EN; clock_figures checks that CLK stayed parked
    if min(x for tt, x in zip(t, d["xdut.bias_ok"]) if 1e-9 <= tt <= t_en) < half:
        raise m.MeasureError("BIAS_OK was not high from 1 ns to EN: the bias was not settled at the start")
    c = m.clock_figures(t, d["xdut.clk"], d["clk_out"], vdd, t_en, t_stop)
    t0, t1, period = c["t0"], c["t1"], c["period"]
    isup = [a + b for a, b in zip(d["vvdd#branch"], d["vvnw#branch"])]
    power = -vdd * m.mean_between(t, isup, t0, t1)
    bias = -vdd * m.mean_between(t, isup, t_en - 4e-9, t_en)
    # narrowest high pulse over every stop and restart; the run may end inside the last one
    widths = m.high_widths(t, d["clk_out"], half, open_end=period)
    lag = m.bias_lag(t, d["vdd"], d["vss"], d["xdut.pbias"], d["xdut.iref"], d["xdut.nbias"],
                     d["xdut.xmirror.nbr"], t0, t1, t_en - 4e-9, t_en)
    rail = m.peak_to_peak(t, [a - b for a, b in zip(d["vdd"], d["vss"])], t0, t1)
    m.emit("freq_mhz", 1e-6 / period)
    m.emit("period_ps", period * 1e12)
    m.emit("settle_error_pct", c["settle_error_pct"])
    m.emit("floor_pct", c["scatter_pct"])
    m.emit("first_out_edge", c["first_out_edge"], "{:d}")
    m.emit("power_uw", power * 1e6)
    m.emit("bias_uw", bias * 1e6)
    m.emit("bias_share_pct", bias / power * 100)
    m.emit("min_pulse_pct", min(widths) / (period / 2) * 100)
    m.emit("pulses_checked", len(widths), "{:d}")
    m.emit("stops", len(en_fall), "{:d}")
    m.emit("bias_lag_pct", m.GM_OVER_I * max(abs(x) for x in lag) * 100)
    m.emit("rail_mvpp", rail * 1e3)


if __name__ == "__main__":
    m.run(main)
