"""Figures of the pdn bench from its AC runs."""
import itertools
import math
import os
import measure as m

INDUCTANCES = ["1n", "2n", "5n", "10n"]
ISOLATION_INDUCTANCES = ["2n", "10n"]
CLOCK_HZ = 500e6


def peak(f, z):
    i = max(range(len(z)), key=lambda j: z[j])
    if i == 0 or i == len(z) - 1:
        raise m.MeasureError(f"|Z| peaks at the sweep's end ({f[i]:.3e} Hz)")
    thr = z[i] / math.sqrt(2)
    lo = i
    while lo > 0 and z[lo] > thr:
        lo -= 1
    hi = i
    while hi < len(z) - 1 and z[hi] > thr:
        hi += 1
    if z[lo] > thr or z[hi] > thr:
        raise m.MeasureError(f"|Z| stays above peak/sqrt(2) to the sweep's end around {f[i]:.3e} Hz")

    def cross(a, b):
        # the -3 dB point between grid points a and b, interpolated in log frequency
        la, lb = math.log10(f[a]), math.log10(f[b])
        return 10 ** (la + (thr - z[a]) * (lb - la) / (z[b] - z[a]))
    return z[i], f[i], f[i] / (cross(hi - 1, hi) - cross(lo, lo + 1))


def main():
    d = os.environ["SIGNOFF_DIR"]
    for mode, col in (("rails", "zr"), ("ties", "zt")):
        worst_q, worst_z, f_hi = 0.0, 0.0, 0.0
        for lp in INDUCTANCES:
            w = m.read_wrdata(os.path.join(d, f"pdn_{mode}_{lp}.dat"), [col])
            zpk, fpk, q = peak(w["time"], w[col])
            tag = lp.replace("n", "nh")
            m.emit(f"{mode}_zpk_{tag}_ohm", zpk)
            m.emit(f"{mode}_fpk_{tag}_mhz", fpk / 1e6)
            m.emit(f"{mode}_q_{tag}", q)
            worst_q, worst_z = max(worst_q, q), max(worst_z, zpk)
            if lp != "1n":
                f_hi = max(f_hi, fpk)
        m.emit(f"{mode}_q_max", worst_q)
        m.emit(f"{mode}_zpk_max_ohm", worst_z)
        if mode == "rails":
            m.emit("rails_fpk_2to10nh_max_mhz", f_hi / 1e6)

    worst = None
    for tie, lp, state in itertools.product(("sub", "well"), ISOLATION_INDUCTANCES, ("pd1", "pd0")):
        name = f"pdn_{tie}_{lp}_{state}.dat"
        w = m.read_wrdata(os.path.join(d, name), ["source", "tie"])
        if len(w["time"]) != 1 or abs(w["time"][0] / CLOCK_HZ - 1) > 1e-6:
            raise m.MeasureError(f"{name} is not one point at {CLOCK_HZ:.3e} Hz")
        if w["tie"][0] <= 0 or w["source"][0] <= 0:
            raise m.MeasureError(f"{name}: a zero magnitude, the injection reached nothing")
        iso = 20 * math.log10(w["source"][0] / w["tie"][0])
        m.emit(f"iso_{tie}_{lp.replace('n', 'nh')}_{'off' if state == 'pd1' else 'on'}_db", iso)
        worst = iso if worst is None else min(worst, iso)
    m.emit("iso_min_db", worst)


if __name__ == "__main__":
    m.run(main)
