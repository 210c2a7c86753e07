"""Figures of the tiefault bench, from the waveforms that benches/tiefault.spice wrote (tiefault.dat).

Forward biases are on-chip and in mV, over the whole run from the operating point on, in both copies:
well_forward_mv (largest VDD - VNW), sub_forward_mv (largest VSUB - VSS) and forward_mv, the larger of the two.
well_open_mv and sub_open_mv are the same for the copy whose tie is open. well_drift_mv and sub_drift_mv are the
change of the open tie's bias, averaged over whole clock cycles, from the first to the last cycles of the run.
"""
import os
import measure as m

MIN_CYCLES = 20         # CLK_OUT cycles each copy must run
DRIFT_CYCLES = 5        # cycles averaged at each end of the run


def cycle_mean_drift(t, bias, edges):
    first = m.mean_between(t, bias, edges[0], edges[DRIFT_CYCLES])
    last = m.mean_between(t, bias, edges[-1 - DRIFT_CYCLES], edges[-1])
    return last - first


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = m.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "tiefault.dat"),
                      ["aen", "aout", "bout", "avdd", "avss", "avnw", "avsub", "bvdd2", "bvss", "bvnw2", "bvsub"])
    t = d["time"]

    t_en = m.crossings(t, d["aen"], vdd / 2, True)
    if not t_en:
        raise m.MeasureError("EN never rose")
    edges = {}
    for copy in ("aout", "bout"):
        rise = m.crossings(t, d[copy], vdd / 2, True)
        if rise and rise[0] < t_en[0]:
            raise m.MeasureError(f"{copy} rose at {rise[0]:.4e} s, before EN")
        if len(rise) < MIN_CYCLES + 1:
            raise m.MeasureError(f"{copy}: only {len(rise)} CLK_OUT edges; the clock did not run")
        edges[copy] = rise

    well = {c: [a - b for a, b in zip(d[c + "vdd" + s], d[c + "vnw" + s])] for c, s in (("a", ""), ("b", "2"))}
    sub = {c: [a - b for a, b in zip(d[c + "vsub"], d[c + "vss"])] for c in ("a", "b")}
    well_max = max(max(well["a"]), max(well["b"]))
    sub_max = max(max(sub["a"]), max(sub["b"]))

    m.emit("well_open_mv", max(well["a"]) * 1e3)
    m.emit("sub_open_mv", max(sub["b"]) * 1e3)
    m.emit("well_drift_mv", cycle_mean_drift(t, well["a"], edges["aout"]) * 1e3)
    m.emit("sub_drift_mv", cycle_mean_drift(t, sub["b"], edges["bout"]) * 1e3)
    m.emit("well_forward_mv", well_max * 1e3)
    m.emit("sub_forward_mv", sub_max * 1e3)
    m.emit("forward_mv", max(well_max, sub_max) * 1e3)


if __name__ == "__main__":
    m.run(main)
