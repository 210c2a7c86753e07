"""Waveform measures shared by Goltick's benches: read an ngspice wrdata file, find crossings, periods, means.

Every function raises MeasureError when the data cannot give the figure, so that a bench never prints a
figure it did not measure (a missing figure fails its row in sign-off).
"""
import math
import os
import subprocess
import sys


GM_OVER_I = 8.0         # the current-setting devices' gm/I bound, 1/V


class MeasureError(Exception):
    pass


def _column(name):
    """ngspice's vector name as a column key: v(node) -> node, i(source) -> source#branch."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        return name[2:-1] + "#branch"
    return name


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    Returns a dict of lists: 'time' (the scale, the first column: time or frequency) and each name in `names`
    (lower case).
    """
    if not os.path.exists(path):
        raise MeasureError(f"no waveform file {path}: the simulation did not write it")
    cols = None
    data = None
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            parts = line.split()
            if not parts:
                continue
            if cols is None:
                cols = [_column(p) for p in parts]
                data = [[] for _ in cols]
                continue
            if len(parts) != len(cols):
                raise MeasureError(f"{path}:{lineno}: {len(parts)} columns where the header has {len(cols)}")
            try:
                for i, p in enumerate(parts):
                    data[i].append(float(p))
            except ValueError:
                raise MeasureError(f"{path}:{lineno}: a value that is not a number: {line.strip()}")
    if cols is None or not data[0]:
        raise MeasureError(f"{path}: empty waveform file")
    out = {"time": data[0]}
    for want in [n.lower() for n in names]:
        if want not in cols:
            raise MeasureError(f"{path}: no column {want} (columns: {' '.join(cols)})")
        out[want] = data[cols.index(want)]
    return out


def crossings(t, v, level, rising=True, t_from=None, t_to=None):
    """Times where v crosses level (rising or falling), linearly interpolated between time points."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if rising and a < level <= b or (not rising) and a > level >= b:
            tc = t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
            if (t_from is None or tc >= t_from) and (t_to is None or tc <= t_to):
                out.append(tc)
    return out


def mean_between(t, v, t0, t1):
    """Time average of v from t0 to t1 by the trapezoid rule on the simulator's own time points."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:.4e} to {t1:.4e} s lies outside the simulated {t[0]:.4e} to {t[-1]:.4e} s")
    acc = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], t0), min(t[i], t1)
        if b <= a:
            continue
        span = t[i] - t[i - 1]
        va = v[i - 1] + (v[i] - v[i - 1]) * (a - t[i - 1]) / span
        vb = v[i - 1] + (v[i] - v[i - 1]) * (b - t[i - 1]) / span
        acc += 0.5 * (va + vb) * (b - a)
    return acc / (t1 - t0)


def peak_to_peak(t, v, t0, t1):
    seg = [x for tt, x in zip(t, v) if t0 <= tt <= t1]
    if len(seg) < 2:
        raise MeasureError("too few points for a peak-to-peak figure")
    return max(seg) - min(seg)


def high_widths(t, v, level, open_end=0.0):
    """Widths of the high pulses of v across level. A pulse that rises within open_end of the data's end and
    has not fallen is left out; any other pulse that never falls raises."""
    rise = crossings(t, v, level, True)
    fall = crossings(t, v, level, False)
    widths = []
    for r in rise:
        nxt = [f for f in fall if f > r]
        if not nxt and r > t[-1] - open_end:
            continue
        if not nxt:
            raise MeasureError(f"a pulse rose at {r:.4e} s and never fell")
        widths.append(nxt[0] - r)
    return widths


def out_periods(out_rise, clk_edges):
    """Map each CLK_OUT rising edge to the index of the CLK rising edge that made it (the latest before it).

    Returns {k: t_out_k}. A CLK_OUT edge with no CLK edge before it raises.
    """
    res = {}
    j = 0
    for to in out_rise:
        while j < len(clk_edges) and clk_edges[j] <= to:
            j += 1
        if j == 0:
            raise MeasureError(f"CLK_OUT rises at {to:.4e} s before any CLK edge")
        res[j] = to
    return res


def emit(name, value, fmt="{:.6g}"):
    if value is None or isinstance(value, float) and (math.isnan(value) or math.isinf(value)):
        raise MeasureError(f"figure {name} has no value")
    print(f"{name} = {fmt.format(value)}")


def run(main):
    """Run a bench's post script: a MeasureError prints its reason and exits 1, so the run fails."""
    try:
        main()
    except MeasureError as exc:
        print(f"measure error: {exc}")
        sys.exit(1)


def run_ngspice(deck, log, what, also=()):
    """ngspice -b on a deck in its own folder. Returns the log's lines; a non-zero exit, or a line that starts
    with 'error' or 'fatal' or holds a word of `also`, raises MeasureError naming `what`."""
    with open(log, "w") as fh:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=os.path.dirname(deck), stdout=fh, stderr=subprocess.STDOUT)
    if rc != 0:
        raise MeasureError(f"ngspice failed {what} (exit {rc}); see {log}")
    with open(log) as fh:
        lines = fh.read().splitlines()
    errors = [x for x in lines
              if x.lstrip().lower().startswith(("error", "fatal")) or any(word in x.lower() for word in also)]
    if errors:
        raise MeasureError(f"ngspice reported an error {what}: {errors[0].strip()}; see {log}")
    return lines


def seed_nodeset(raw, tags, seed="i", held=("bias_ok",)):
    """A .nodeset giving every copy x<tag> the node voltages of copy x<seed> at its operating point, read from an
    ascii raw file; device-internal nodes and the nodes in `held`, which .ic sets, stay out."""
    try:
        with open(raw) as fh:
            lines = fh.read().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        head = lines.index("Variables:")
        names = [lines[head + 1 + i].split()[1] for i in range(count)]
        values = lines.index("Values:")
        first = [float(lines[values + 1].split()[1])] + [float(lines[values + 1 + i]) for i in range(1, count)]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{raw}: not an ascii raw file with one point ({error})") from None
    prefix = f"v(x{seed}."
    skip = {f"{prefix}{name})" for name in held}
    words = []
    for name, volts in zip(names, first):
        if not name.startswith(prefix) or "#" in name or name in skip:
            continue
        words += [f"v(x{tag}.{name[len(prefix):-1]})={volts:.6g}" for tag in tags]
    if not words:
        raise MeasureError(f"{raw}: the seed operating point holds no node of copy x{seed}")
    return ".nodeset " + "\n+ ".join(" ".join(words[i:i + 8]) for i in range(0, len(words), 8))


def clock_figures(t, clk, out, vdd, t_start, t_stop, window=(30, 45), settle=(10, 20)):
    """The wake figures of one run of the ring, from the ring's CLK and the IP's CLK_OUT.

    t_start: the time the ring was released (EN's edge, or BIAS_OK's where it comes later); t_stop: the end of
    this run (EN's fall, or the end of the data). Cycle k is the k-th period counted from t_start, read on
    CLK_OUT: T_k = t(k+1) - t(k), where t(k) is the CLK_OUT rising edge made by the k-th CLK rising edge.
    Returns a dict: period (s, mean over the window), settle_error_pct (largest |T_k/period - 1| x 100 over the
    settle cycles), first_out_edge, the window's start and end times, and scatter_pct (largest |T_k+1 - T_k| /
    period x 100 inside the window: the numerical floor at the run's step, blind to a slow drift of the bias).
    """
    half = vdd / 2
    clk_rise = crossings(t, clk, half, True)
    if clk_rise and clk_rise[0] < t_start:
        raise MeasureError(f"CLK rose at {clk_rise[0]:.4e} s, before the release at {t_start:.4e} s")
    edges = [e for e in clk_rise if t_start < e < t_stop]
    if len(edges) < window[1] + 1:
        raise MeasureError(f"only {len(edges)} CLK edges in the run; the window needs {window[1] + 1}")
    outk = out_periods(crossings(t, out, half, True, t_from=t_start, t_to=t_stop), edges)
    for k in range(window[0], window[1] + 1):
        if k not in outk:
            raise MeasureError(f"CLK_OUT has no edge for cycle {k}")
    t0, t1 = outk[window[0]], outk[window[1]]
    period = (t1 - t0) / (window[1] - window[0])
    steps = [outk[k + 1] - outk[k] for k in range(window[0], window[1])]
    scatter = max(abs(b - a) for a, b in zip(steps, steps[1:])) / period * 100
    errs = []
    for k in range(settle[0], settle[1] + 1):
        if k not in outk or k + 1 not in outk:
            raise MeasureError(f"CLK_OUT has no period for cycle {k} (its first edge is CLK edge {min(outk)})")
        errs.append(abs((outk[k + 1] - outk[k]) / period - 1) * 100)
    return {"period": period, "settle_error_pct": max(errs), "first_out_edge": min(outk), "t0": t0, "t1": t1,
            "scatter_pct": scatter}


def bias_lag(t, vdd, vss, pbias, pbias_raw, nbias, nbias_raw, t0, t1, b0, b1):
    """Change (V, signed) of the gap between each filtered bias node and its unfiltered source, from the parked
    baseline b0..b1 (before EN) to the window t0..t1, taken as V_SG for PBIAS and V_GS for NBIAS: (P, N).

    With the ring parked the gap is the filter's settled offset (the MOS capacitors' gate leakage through the
    filter resistor). Once the filter settles with the ring running, the gap returns to that offset, since no
    other DC current flows into the capacitor; so the change over the window is the bias change still to come.
    """
    def gap(a, b, ref, sign, w0, w1):
        fa = mean_between(t, [sign * (x - r) for x, r in zip(a, ref)], w0, w1)
        fb = mean_between(t, [sign * (x - r) for x, r in zip(b, ref)], w0, w1)
        return fa - fb
    lp = gap(pbias, pbias_raw, vdd, -1.0, t0, t1) - gap(pbias, pbias_raw, vdd, -1.0, b0, b1)
    ln = gap(nbias, nbias_raw, vss, 1.0, t0, t1) - gap(nbias, nbias_raw, vss, 1.0, b0, b1)
    return lp, ln
