"""Figures of the tiefault bench from tiefault.dat and tiefault_dc.dat."""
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
    dc = m.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "tiefault_dc.dat"), ["avdd", "avnw", "bvsub", "bvss"])
    if abs(dc["time"][-1] - 14) > 1e-6:
        raise m.MeasureError(f"the dc sweep ended at vj = {dc['time'][-1]}, not at 14")
    well_dc = dc["avdd"][-1] - dc["avnw"][-1]
    sub_dc = dc["bvsub"][-1] - dc["bvss"][-1]
    # the open tie's own dc level, which the run is far too short to reach, adds to its copy's run
    well_max = max(max(well["a"]) + well_dc, max(well["b"]))
    sub_max = max(max(sub["a"]), max(sub["b"]) + sub_dc)

    m.emit("well_dc_mv", well_dc * 1e3)
    m.emit("sub_dc_mv", sub_dc * 1e3)
    m.emit("well_open_mv", max(well["a"]) * 1e3)
    m.emit("sub_open_mv", max(sub["b"]) * 1e3)
    m.emit("well_drift_mv", cycle_mean_drift(t, well["a"], edges["aout"]) * 1e3)
    m.emit("sub_drift_mv", cycle_mean_drift(t, sub["b"], edges["bout"]) * 1e3)
    m.emit("well_forward_mv", well_max * 1e3)
    m.emit("sub_forward_mv", sub_max * 1e3)
    m.emit("forward_mv", max(well_max, sub_max) * 1e3)


if __name__ == "__main__":
    m.run(main)
