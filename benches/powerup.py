"""Figures of the powerup bench from powerup.dat."""
import os
import measure as m

FLOPS = [
    'xdut.xgate.xcount0.net5',
    'xdut.xgate.xcount1.net5',
    'xdut.xgate.xcount2.net5',
    'xdut.xgate.xdone.net5',
    'xdut.xgate.xclk_en.net5',
    'xdut.xgate.xrequest.qint',
    'xdut.xgate.xrun.pre_q',
]


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = m.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "powerup.dat"),
                      ["clk_out", "xdut.clk", "xdut.bias_ok", "vdd", "set"] + FLOPS)
    t = d["time"]
    half = vdd / 2
    ok_rise = m.crossings(t, d["xdut.bias_ok"], half, True)
    if not ok_rise:
        raise m.MeasureError("BIAS_OK never rose")
    t_ok = ok_rise[0]
    # most flops set at once during the push, counted where the supply is above half its value
    push_end = m.crossings(t, d["set"], 10e-6, False)
    if not push_end:
        raise m.MeasureError("the set push never ended")
    during = [k for k, x in enumerate(t) if x <= push_end[0] and d["vdd"][k] > vdd / 2]
    if not during:
        raise m.MeasureError("the supply never passed half its value during the set push")
    most = max(sum(1 for f in FLOPS if d[f][k] > d["vdd"][k] / 2) for k in during)
    early = m.crossings(t, d["clk_out"], half, True, t_to=t_ok)
    c = m.clock_figures(t, d["xdut.clk"], d["clk_out"], vdd, t_ok, t[-1])
    m.emit("flops_set", most, "{:d}")
    m.emit("flops", len(FLOPS), "{:d}")
    m.emit("t_bias_ok_us", t_ok * 1e6)
    m.emit("early_out_pulses", len(early), "{:d}")
    m.emit("first_out_edge", c["first_out_edge"], "{:d}")
    m.emit("settle_error_pct", c["settle_error_pct"])
    m.emit("floor_pct", c["scatter_pct"])


if __name__ == "__main__":
    m.run(main)
