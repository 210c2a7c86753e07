"""Figures of the startup bench from startup.dat (benches/startup.spice says what each means)."""
import os
import measure as m


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = m.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "startup.dat"),
                      ["clk_out", "xdut.clk", "xdut.bias_ok", "pd"])
    t = d["time"]
    half = vdd / 2
    pd_fall = m.crossings(t, d["pd"], half, False)
    ok_rise = m.crossings(t, d["xdut.bias_ok"], half, True)
    if not pd_fall:
        raise m.MeasureError("PD never fell")
    if not ok_rise:
        raise m.MeasureError("BIAS_OK never rose")
    t_ok = ok_rise[0]
    early = m.crossings(t, d["clk_out"], half, True, t_to=t_ok)
    c = m.clock_figures(t, d["xdut.clk"], d["clk_out"], vdd, t_ok, t[-1])
    m.emit("t_bias_ok_us", (t_ok - pd_fall[0]) * 1e6)
    m.emit("freq_mhz", 1e-6 / c["period"])
    m.emit("settle_error_pct", c["settle_error_pct"])
    m.emit("first_out_edge", c["first_out_edge"], "{:d}")
    m.emit("early_out_pulses", len(early), "{:d}")


if __name__ == "__main__":
    m.run(main)
