"""Figures of the startup bench from startup.dat."""
import os
import measure as m


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = m.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "startup.dat"),
                      ["clk_out", "xdut.clk", "xdut.bias_ok", "pd", "vdd", "vss", "xdut.pbias", "xdut.nbias",
                       "xdut.iref", "xdut.xmirror.nbr"])
    t = d["time"]
    half = vdd / 2
    pd_fall = m.crossings(t, d["pd"], half, False)
    ok_rise = m.crossings(t, d["xdut.bias_ok"], half, True)
    if not pd_fall:
        raise m.MeasureError("PD never fell")
    if not ok_rise:
        raise m.MeasureError("BIAS_OK never rose")
    t_ok = ok_rise[-1]
    if t_ok < pd_fall[-1]:
        raise m.MeasureError("BIAS_OK did not rise again after PD fell")
    t_end = t[-1]
    if t_end < t_ok + 15e-6:
        raise m.MeasureError(f"the run ended {(t_end - t_ok) * 1e6:.2f} us after BIAS_OK, before the filters settled")
    early = m.crossings(t, d["clk_out"], half, True, t_from=pd_fall[-1], t_to=t_ok)
    # the restart alone: with pdpulse=1 the clock also ran before the PD pulse
    i = next(k for k, x in enumerate(t) if x >= pd_fall[-1])
    c = m.clock_figures(t[i:], d["xdut.clk"][i:], d["clk_out"][i:], vdd, t_ok, t_ok + 160e-9)
    # filter gaps just before BIAS_OK opened the bypass, against the end of the run with the ring parked again
    lag = m.bias_lag(t, d["vdd"], d["vss"], d["xdut.pbias"], d["xdut.iref"], d["xdut.nbias"],
                     d["xdut.xmirror.nbr"], t_end - 50e-9, t_end, t_ok - 5e-9, t_ok)
    m.emit("t_bias_ok_us", (t_ok - pd_fall[-1]) * 1e6)
    m.emit("freq_mhz", 1e-6 / c["period"])
    m.emit("settle_error_pct", c["settle_error_pct"])
    m.emit("floor_pct", c["scatter_pct"])
    m.emit("first_out_edge", c["first_out_edge"], "{:d}")
    m.emit("early_out_pulses", len(early), "{:d}")
    m.emit("drift_pbias_pct", m.GM_OVER_I * abs(lag[0]) * 100)
    m.emit("drift_nbias_pct", m.GM_OVER_I * abs(lag[1]) * 100)
    m.emit("drift_pct", m.GM_OVER_I * max(abs(x) for x in lag) * 100)


if __name__ == "__main__":
    m.run(main)
