"""Figures of the pdpulse bench from pdpulse.dat."""
import os
import measure as m

WIDTHS = [("0p2", 1), ("1", 2), ("5", 3), ("20", 4)]


def value_at(t, v, tx):
    for i in range(1, len(t)):
        if t[i] >= tx:
            return v[i - 1] + (v[i] - v[i - 1]) * (tx - t[i - 1]) / (t[i] - t[i - 1])
    raise m.MeasureError(f"time {tx:.4e} s lies past the end of the run")


def first_after(times, t0, what):
    for x in times:
        if x > t0:
            return x
    raise m.MeasureError(f"{what}: no edge after {t0:.4e} s")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    half = vdd / 2
    names = ["vmir0#branch", "vvti0#branch", "xm0.x"]
    copies = {0: ("pd0", "ok0", "pbias0", "iref0", "nbias0", "xm0.nbr", "xm0.t", "xm0.swn", "xm0.swp")}
    for _, k in WIDTHS:
        copies[k] = (f"x{k}.pd", f"ok{k}", f"pbias{k}", f"iref{k}", f"nbias{k}", f"x{k}.xm.nbr", f"x{k}.xm.t",
                     f"x{k}.xm.swn", f"x{k}.xm.swp")
    for cols in copies.values():
        names += list(cols)
    d = m.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "pdpulse.dat"), names)
    t = d["time"]
    t_end = t[-1]

    def gap(filt, raw, tx):
        return value_at(t, d[filt], tx) - value_at(t, d[raw], tx)

    def final(node, t1):
        """Mean of a node over the 200 ns before t1 (the deck's trapezoidal steps ring by some 10 uV)."""
        return m.mean_between(t, d[node], t1 - 200e-9, t1)

    def at_ok(k, t_ok, t_final):
        """Largest distance (V) of a filtered node 10 ns before BIAS_OK from its source's final value, and the largest
        change (V) of a filter gap as the bypass opens: PBIAS's over 50 ns, NBIAS's until its small gate has opened
        (both its gates within 0.1 V of their off rail) and 20 ns more, so that the wide gate's charge has drained."""
        pd, ok, pb, ir, nb, nr, tn, swn, swp = copies[k]
        settle = max(abs(value_at(t, d[pb], t_ok - 10e-9) - final(ir, t_final)),
                     abs(value_at(t, d[nb], t_ok - 10e-9) - final(nr, t_final)))
        n_off = first_after(m.crossings(t, d[swn], 0.1, False), t_ok, f"copy {k}: the bypass's nmos gate opening")
        p_off = first_after(m.crossings(t, d[swp], vdd - 0.1, True), t_ok, f"copy {k}: the bypass's pmos gate opening")
        t_open = max(n_off, p_off) + 20e-9

        def g(filt, raw, tx):
            return value_at(t, d[filt], tx) - m.mean_between(t, d[raw], tx - 20e-9, tx)
        inj = max(abs(g(pb, ir, t_ok + 50e-9) - g(pb, ir, t_ok - 10e-9)),
                  abs(g(nb, nr, t_open) - g(nb, nr, t_ok - 10e-9)))
        opening.append(t_open - t_ok)
        return settle, inj

    # the long pd: every copy starts powered down
    t_long = {}
    settle, inj = [], []
    t_ok_all = []
    opening = []
    for k, cols in copies.items():
        pd, ok = cols[0], cols[1]
        pd_fall = m.crossings(t, d[pd], half, False)
        if not pd_fall:
            raise m.MeasureError(f"copy {k}: PD never fell")
        ok_rise = first_after(m.crossings(t, d[ok], half, True), pd_fall[0], f"copy {k}: BIAS_OK after the long PD")
        t_long[k] = ok_rise - pd_fall[0]
        t_ok_all.append(t_long[k])
        t_final = t_end
        if k != 0:
            pd_rise = m.crossings(t, d[pd], half, True, t_from=pd_fall[0])
            if not pd_rise:
                raise m.MeasureError(f"copy {k}: the PD pulse never reached the PD port's half swing")
            if ok_rise > pd_rise[0]:
                raise m.MeasureError(f"copy {k}: BIAS_OK rose only after the pulse came")
            t_final = pd_rise[0] - 10e-9
        s, j = at_ok(k, ok_rise, t_final)
        settle.append(s)
        inj.append(j)
    m.emit("t_ok_long_us", t_long[0] * 1e6)
    # the bias start: PD's fall to the start-up latch's release, which lets the timer run
    pd0_fall = m.crossings(t, d["pd0"], half, False)[0]
    t_start = first_after(m.crossings(t, d["xm0.x"], half, True), pd0_fall, "the start-up latch's release") - pd0_fall
    m.emit("t_start_us", t_start * 1e6)
    m.emit("t_start_share", t_start / t_long[0])

    # the pulses
    fell = 0
    shares = []
    residual = []
    for w, k in WIDTHS:
        pd, ok, pb, ir, nb, nr, tn, swn, swp = copies[k]
        # the pulse's SLEEP, after the long PD; the request latch settles from the operating point in the first ns
        pd_rise = first_after(m.crossings(t, d[pd], half, True), m.crossings(t, d[pd], half, False)[0],
                              f"copy {k}: the pulse's PD")
        pd_fall = first_after(m.crossings(t, d[pd], half, False), pd_rise, f"copy {k}: PD's pulse end")
        ok_fall = [x for x in m.crossings(t, d[ok], half, False) if x > pd_rise - 1e-9]
        if ok_fall and ok_fall[0] < pd_fall + 100e-9:
            fell += 1
            m.emit(f"fall_{w}ns_ns", abs(ok_fall[0] - pd_rise) * 1e9)
        else:
            print(f"BIAS_OK did not fall for the {w} ns pulse")
            m.emit(f"fell_{w}ns", 0, "{:d}")
            continue
        ok_rise = first_after(m.crossings(t, d[ok], half, True), ok_fall[0], f"copy {k}: BIAS_OK after the {w} ns pulse")
        t_rerun = ok_rise - pd_fall
        t_ok_all.append(t_rerun)
        share = t_rerun / t_long[k]
        shares.append(share)
        seg = [x for tt, x in zip(t, d[tn]) if pd_rise <= tt <= ok_rise]
        residual.append(abs(min(seg)))
        s, j = at_ok(k, ok_rise, t_end)
        settle.append(s)
        inj.append(j)
        m.emit(f"fell_{w}ns", 1, "{:d}")
        m.emit(f"rerun_{w}ns_us", t_rerun * 1e6)
        m.emit(f"rerun_{w}ns_share", share)
        m.emit(f"timer_residual_{w}ns_mv", residual[-1] * 1e3)
    m.emit("pulses_fell", fell, "{:d}")
    if fell < len(WIDTHS):
        raise m.MeasureError(f"BIAS_OK fell for {fell} of {len(WIDTHS)} pulses")
    m.emit("rerun_share_min", min(shares))
    m.emit("timer_residual_max_mv", max(residual) * 1e3)
    m.emit("t_ok_max_us", max(t_ok_all) * 1e6)
    m.emit("settle_at_ok_max_mv", max(settle) * 1e3)
    m.emit("bypass_step_max_uv", max(inj) * 1e6)
    m.emit("bypass_opening_max_ns", max(opening) * 1e9)

    # filter gap (leakage times resistance) at the end of the undisturbed copy, and its drift since BIAS_OK
    pd, ok, pb, ir, nb, nr, tn, swn, swp = copies[0]
    t_ok0 = t_long[0] + m.crossings(t, d[pd], half, False)[0]
    gp = abs(final(pb, t_end) - final(ir, t_end))
    gn = abs(final(nb, t_end) - final(nr, t_end))
    m.emit("filter_gap_p_mv", gp * 1e3)
    m.emit("filter_gap_n_mv", gn * 1e3)
    m.emit("filter_gap_max_mv", max(gp, gn) * 1e3)
    drift = max(abs(final(pb, t_end) - final(ir, t_end) - gap(pb, ir, t_ok0 + 50e-9)),
                abs(final(nb, t_end) - final(nr, t_end) - gap(nb, nr, t_ok0 + 50e-9)))
    m.emit("filter_gap_drift_mv", drift * 1e3)
    m.emit("gap_window_us", (t_end - t_ok0) * 1e6)

    # pd current of copy 0's blocks, from its own supplies, over the long pd's settled part
    t_pd_end = m.crossings(t, d[pd], half, False)[0]
    imir = abs(m.mean_between(t, d["vmir0#branch"], 0.25 * t_pd_end, 0.95 * t_pd_end))
    ivti = abs(m.mean_between(t, d["vvti0#branch"], 0.25 * t_pd_end, 0.95 * t_pd_end))
    m.emit("pd_mirror_na", imir * 1e9)
    m.emit("pd_vtoi_na", ivti * 1e9)


if __name__ == "__main__":
    m.run(main)
