"""model: the period model against the whole circuit at one corner, and the phase-noise estimate."""
import bisect
import json
import math
import os
import re
import resource
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
# the package model/ first: this script is model.py too, and lsweep puts benches/ ahead on the path
sys.path.insert(0, ROOT)
from model import noise as nm  # noqa: E402
from model import period as pm  # noqa: E402
sys.path.insert(1, HERE)
import measure as m  # noqa: E402
from lsweep import spiceinit  # noqa: E402

DECKS = os.path.join(HERE, "model")
V_REF = 0.2                     # the bench reference, goltick_vref
OFFSET_HZ = 1e6
WHITE_HZ = 1e8                  # above the starvers' flicker corner, below the stage's own poles
EDGE = (0.2, 0.6, 2.2, 2.6, 4.2)    # ns: S3 forced up and down in 0.4 ns, about the ring's own edge
CYCLES = (10, 25)               # periods after EN that the whole circuit is read over
T_EN_NS = 5.0
JITTER_SPAN = 1e-6
NUMBER = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def run_deck(name, work, **fields):
    with open(os.path.join(DECKS, name + ".spice")) as fh:
        text = fh.read().format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                root=ROOT, **fields)
    deck = os.path.join(work, f"model_{name}.spice")
    with open(deck, "w") as fh:
        fh.write(text)
    return m.run_ngspice(deck, os.path.join(work, f"model_{name}.log"), f"on the {name} deck", also=("aborted",))


def printed(lines, names):
    """The scalars a deck printed as 'name = value'; a missing one raises."""
    found = {}
    for line in lines:
        hit = NUMBER.match(line.strip())
        if hit:
            found[hit.group(1).lower()] = float(hit.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise m.MeasureError(f"the deck printed no {', '.join(missing)}")
    return {n: found[n] for n in names}


def at_frequency(freq, value, f):
    """value at f, log-log between the analysis points; f outside the sweep raises."""
    if not freq[0] <= f <= freq[-1]:
        raise m.MeasureError(f"{f:g} Hz lies outside the noise sweep {freq[0]:g} to {freq[-1]:g} Hz")
    k = bisect.bisect_left(freq, f)
    if freq[k] == f:
        return value[k]
    a, b = math.log(freq[k - 1]), math.log(freq[k])
    ya, yb = math.log(value[k - 1]), math.log(value[k])
    return math.exp(ya + (yb - ya) * (math.log(f) - a) / (b - a))


def spectrum(path, columns):
    d = m.read_wrdata(path, columns)
    if any(x <= 0 for c in columns for x in d[c]):
        raise m.MeasureError(f"{path}: a noise density that is not positive")
    return d


def interpolate(xs, ys, x):
    k = bisect.bisect_left(xs, x)
    if k == 0:
        return ys[0]
    if k == len(xs):
        return ys[-1]
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])


def stage_load(sweep_v, sweep_i, t, v, i, swing, t_turn, t_end):
    """Charge a forced node takes over a full swing, over the swing: (C_rise + C_fall) / 2.

    i is the forcing source's current (positive out of the node). The stage that drives the node and the stages it
    drives add a DC current i_dc(v), read from a DC sweep of the same source, which is taken out, so that only the
    charge of the node and its Miller share is left. t_turn splits the rising window from the falling one.
    """
    if len(sweep_v) < 3 or sweep_v[0] > 0 or sweep_v[-1] < swing:
        raise m.MeasureError("the load's DC sweep does not span the swing")
    if t[-1] < t_end:
        raise m.MeasureError("the load's transient ends before its falling window")
    rise = fall = 0.0
    for k in range(1, len(t)):
        mid = 0.5 * (t[k] + t[k - 1])
        if mid > t_end:
            break
        da = i[k - 1] - interpolate(sweep_v, sweep_i, v[k - 1])
        db = i[k] - interpolate(sweep_v, sweep_i, v[k])
        q = 0.5 * (da + db) * (t[k] - t[k - 1])
        if mid < t_turn:
            rise -= q
        else:
            fall += q
    if rise <= 0 or fall <= 0:
        raise m.MeasureError(f"the forced node took no charge (rising {rise:.3e} C, falling {fall:.3e} C)")
    return (rise + fall) / 2 / swing


def stage_delay(t, v_in, v_out, vdd):
    """One stage's t_d, the mean of its rising and falling delays between half-swing crossings.

    v_in makes one edge each way; each edge of v_out is paired with the last opposite edge of v_in before it.
    """
    half = vdd / 2
    edges_in = {True: m.crossings(t, v_in, half, True), False: m.crossings(t, v_in, half, False)}
    edges_out = {True: m.crossings(t, v_out, half, True), False: m.crossings(t, v_out, half, False)}
    if any(len(x) != 1 for x in list(edges_in.values()) + list(edges_out.values())):
        raise m.MeasureError("the delay transient does not make one edge each way on the stage's input and output")
    delays = []
    for rising in (True, False):
        cause = edges_in[not rising][0]
        delay = edges_out[rising][0] - cause
        if not 0 < delay < abs(edges_in[rising][0] - cause):
            raise m.MeasureError(f"the stage's output does not follow its input (delay {delay:.3e} s)")
        delays.append(delay)
    return sum(delays) / 2


def clock_period(t, clk, en, vdd, cycles=CYCLES):
    """Mean period of CLK over the given cycles after EN rises, and its largest step-to-step scatter."""
    half = vdd / 2
    en_rise = m.crossings(t, en, half, True)
    if not en_rise:
        raise m.MeasureError("EN never rose")
    edges = m.crossings(t, clk, half, True, t_from=en_rise[0])
    if len(edges) <= cycles[1]:
        raise m.MeasureError(f"only {len(edges)} CLK edges after EN; the window needs {cycles[1] + 1}")
    steps = [edges[k + 1] - edges[k] for k in range(cycles[0], cycles[1])]
    mean = (edges[cycles[1]] - edges[cycles[0]]) / (cycles[1] - cycles[0])
    scatter = max(abs(b - a) for a, b in zip(steps, steps[1:])) / mean
    return mean, scatter


def bias_figures(work, vdd):
    lines = run_deck("bias", work)
    b = printed(lines, ["iref", "iptat", "vfb", "pbias", "nbias", "bias_ok"])
    if b["bias_ok"] < 0.9 * vdd:
        raise m.MeasureError(f"BIAS_OK at {b['bias_ok']:.3f} V in the bias deck: the bias is not running")
    if not 0 < b["iptat"] < b["iref"]:
        raise m.MeasureError(f"PTAT share {b['iptat']:.3e} A against I_REF {b['iref']:.3e} A")
    sp = spectrum(os.path.join(work, "noise_pbias.dat"), ["onoise_spectrum"])
    sn = spectrum(os.path.join(work, "noise_nbias.dat"), ["onoise_spectrum"])
    b["sv_pbias"] = at_frequency(sp["time"], sp["onoise_spectrum"], OFFSET_HZ) ** 2
    b["sv_nbias"] = at_frequency(sn["time"], sn["onoise_spectrum"], OFFSET_HZ) ** 2
    return b


def stage_figures(work, vdd, pbias, nbias):
    lines = run_deck("stage", work, pbias=f"{pbias:.9g}", nbias=f"{nbias:.9g}", vdd_v=f"{vdd:.6g}",
                     dv=f"{vdd / 60:.6g}", t1=EDGE[0], t1s=EDGE[0] + 0.02, t2=EDGE[1], t3=EDGE[2],
                     t3s=EDGE[2] + 0.02, t4=EDGE[3], t5=EDGE[4])
    s = printed(lines, ["i_p", "i_n", "v_high", "v_low"])
    if not (s["i_p"] > 0 and s["i_n"] > 0):
        raise m.MeasureError(f"stage currents {s['i_p']:.3e} and {s['i_n']:.3e} A: a held stage is not conducting")
    s["v_swing"] = s["v_high"] - s["v_low"]
    for side in ("p", "n"):
        d = spectrum(os.path.join(work, f"noise_stage_{side}.dat"), ["onoise_spectrum", "inoise_spectrum"])
        out = at_frequency(d["time"], d["onoise_spectrum"], OFFSET_HZ)
        # the output is the held source's current through 1 ohm, so V/rtHz reads as A/rtHz; the input is the
        # starvers' bias, so the gain is their gm
        s[f"gm_{side}"] = out / at_frequency(d["time"], d["inoise_spectrum"], OFFSET_HZ)
        white = at_frequency(d["time"], d["onoise_spectrum"], WHITE_HZ) ** 2
        s[f"white_{side}"] = white
        s[f"flicker_{side}"] = max(out ** 2 - white, 0.0)
    dc = m.read_wrdata(os.path.join(work, "load_dc.dat"), ["vfa#branch"])
    tr = m.read_wrdata(os.path.join(work, "load_tran.dat"), ["xa.s3", "vfa#branch", "xd.s4", "xd.s5"])
    s["t_d"] = stage_delay(tr["time"], tr["xd.s4"], tr["xd.s5"], vdd)
    s["c_stage"] = stage_load(dc["time"], dc["vfa#branch"], tr["time"], tr["xa.s3"], tr["vfa#branch"], vdd,
                              0.5 * (EDGE[1] + EDGE[2]) * 1e-9, (EDGE[4] - 0.1) * 1e-9)
    return s


def whole_period(work, vdd, t_guess):
    t_stop = T_EN_NS + (CYCLES[1] + 3) * t_guess * 1.3e9
    run_deck("ring", work, t_en=T_EN_NS, t_en_top=T_EN_NS + 0.05, t_stop=f"{t_stop:.1f}")
    d = m.read_wrdata(os.path.join(work, "ring.dat"), ["xdut.clk", "en", "xdut.bias_ok"])
    before_en = [x for tt, x in zip(d["time"], d["xdut.bias_ok"]) if 1e-9 <= tt <= T_EN_NS * 1e-9]
    if not before_en or min(before_en) < vdd / 2:
        raise m.MeasureError("BIAS_OK was not high from 1 ns to EN: the bias was not settled at the start")
    return clock_period(d["time"], d["xdut.clk"], d["en"], vdd)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = os.environ["SIGNOFF_DIR"]
    spiceinit(work)
    b = bias_figures(work, vdd)
    s = stage_figures(work, vdd, b["pbias"], b["nbias"])
    i_stage = pm.stage_current(s["i_p"], s["i_n"])
    p = {"v_ref": V_REF, "r_set": b["vfb"] / (b["iref"] - b["iptat"]), "i_ptat": b["iptat"],
         "mirror": i_stage / b["iref"], "c_stage": s["c_stage"], "v_swing": s["v_swing"],
         "sigma": pm.slew_share(s["t_d"], s["c_stage"], s["v_swing"], i_stage)}
    t_meas, scatter = whole_period(work, vdd, pm.predict(p, 1.0)["period"])
    with open(os.path.join(work, "model.json"), "w") as fh:
        json.dump({"corner": os.environ["SIGNOFF_CORNER"], "params": p, "period_transistors": t_meas}, fh, indent=1)

    print("block figures (schematic, or extracted where the netlist is):")
    m.emit("i_ref_ua", b["iref"] * 1e6)
    m.emit("i_ptat_ua", b["iptat"] * 1e6)
    m.emit("r_set_kohm", p["r_set"] * 1e-3)
    m.emit("i_rise_ua", s["i_p"] * 1e6)
    m.emit("i_fall_ua", s["i_n"] * 1e6)
    m.emit("c_stage_ff", s["c_stage"] * 1e15)
    m.emit("v_swing", s["v_swing"])
    m.emit("t_d_stage_ps", s["t_d"] * 1e12)
    m.emit("slew_share", p["sigma"])
    try:
        fit = pm.load_fit()
    except (OSError, ValueError) as exc:
        raise m.MeasureError(f"no fitted model ({exc}): make model fits it")
    model = pm.predict(p, fit["kappa"])
    err = (model["period"] / t_meas - 1) * 100
    print(f"model, kappa {fit['kappa']:.6g} fitted at tt, against the whole circuit:")
    m.emit("period_model_ps", model["period"] * 1e12)
    m.emit("period_transistors_ps", t_meas * 1e12)
    m.emit("period_floor_pct", scatter * 100)
    m.emit("period_error_signed_pct", err)
    m.emit("period_error_pct", abs(err))
    for part, value in pm.shift_parts(p, fit["params"]).items():
        m.emit(f"shift_{part}_pct", value)

    f0 = 1 / t_meas
    l_bias = nm.pn_bias(f0, OFFSET_HZ, s["gm_p"] ** 2 * b["sv_pbias"], s["gm_n"] ** 2 * b["sv_nbias"],
                        s["i_p"], s["i_n"])
    l_ring = nm.pn_ring(f0, OFFSET_HZ, s["white_p"], s["white_n"], s["flicker_p"], s["flicker_n"],
                        s["i_p"], s["i_n"], pm.STAGES)
    l_white = nm.pn_ring(f0, OFFSET_HZ, s["white_p"], s["white_n"], 0, 0, s["i_p"], s["i_n"], pm.STAGES)
    total = l_bias + l_ring
    print("estimates from .noise of the bias and of one stage at mid-swing (no periodic noise analysis):")
    m.emit("pn_bias_estimate_1mhz_dbc", nm.dbc(l_bias))
    m.emit("pn_ring_estimate_1mhz_dbc", nm.dbc(l_ring))
    m.emit("pn_1mhz_dbc", nm.dbc(total))
    c_white = nm.jitter_constant(l_white, f0, OFFSET_HZ)
    c_total = nm.jitter_constant(total, f0, OFFSET_HZ)
    m.emit("jitter_cycle_estimate_fs", nm.accumulated_jitter(c_white, t_meas) * 1e15)
    m.emit("jitter_1us_estimate_ps", nm.accumulated_jitter(c_total, JITTER_SPAN) * 1e12)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    m.emit("ngspice_cpu_s", used.ru_utime + used.ru_stime, "{:.1f}")


if __name__ == "__main__":
    m.run(main)
