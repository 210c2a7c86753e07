"""lsweep: the period disturbance against the package inductance, separate ties against strapped ties.

A command bench of the sign-off tool (it runs once for each corner it is asked for, in SIGNOFF_DIR, with the
kit's models in $SIGNOFF_HEADER and the leaf cells in $SIGNOFF_NETLIST). For each pin inductance L it simulates
three copies of the IP in one deck, so that all three see the same time steps:
  xi  ideal pins (board sources wired to the pads),
  xs  separate ties: VDD, VSS, VNW and VSUB each on their own package model (200 mohm, L, 3 pF),
  xt  strapped ties: VNW's pad joined to VDD's pad and VSUB's pad to VSS's, sharing those two package models.
The disturbance is |settled period - settled period on ideal pins| (cycles 30 to 45 after EN), and
tie_gain_db = 20 log10(disturbance strapped / disturbance separate). It writes lsweep.csv in SIGNOFF_DIR (one row
per L) and prints tie_gain_db at 10 nH, plus each L's figures. Exits non-zero if any simulation or measure fails.

The inductances are 1, 2, 3, 5, 7 and 10 nH, three simulations at once (one thread each).
`python3 benches/lsweep.py --points 1,10` runs others, while working.
"""
import concurrent.futures
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POINTS_NH = [1, 2, 3, 5, 7, 10]
JOBS = 3                # ngspice runs at once, one thread each

DECK = """* lsweep at {lnh} nH: ideal, separate and strapped ties
.include {header}
.include {netlist}
.include {root}/spice/goltick.spice
.include {root}/benches/package.spice
.param lpin={lnh}n
vref VREF 0 0.2
vpd PD 0 0
ven EN 0 pwl(0 0 5n 0 5.05n {{vdd}})
* ideal pins
vi1 IVDD 0 {{vdd}}
vi2 IVNW 0 {{vdd}}
xi IVDD 0 IVNW 0 VREF EN PD IOUT goltick
cli IOUT 0 200f
* separate ties
vs1 SBVDD 0 {{vdd}}
vs2 SBVNW 0 {{vdd}}
xps1 SBVDD SVDD 0 goltick_pin lpin={{lpin}}
xps2 SBVNW SVNW 0 goltick_pin lpin={{lpin}}
xps3 0 SVSS 0 goltick_pin lpin={{lpin}}
xps4 0 SVSUB 0 goltick_pin lpin={{lpin}}
xs SVDD SVSS SVNW SVSUB VREF EN PD SOUT goltick
cls SOUT 0 200f
* strapped ties: two package models shared by sources and ties
vt1 TBVDD 0 {{vdd}}
xpt1 TBVDD TVDD 0 goltick_pin lpin={{lpin}}
xpt3 0 TVSS 0 goltick_pin lpin={{lpin}}
xt TVDD TVSS TVDD TVSS VREF EN PD TOUT goltick
clt TOUT 0 200f
.ic v(xi.bias_ok)=0 v(xs.bias_ok)=0 v(xt.bias_ok)=0
.save v(IOUT) v(SOUT) v(TOUT) v(xi.clk) v(xs.clk) v(xt.clk)
.tran 20p 190n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata lsweep_{lnh}nh.dat v(IOUT) v(SOUT) v(TOUT) v(xi.clk) v(xs.clk) v(xt.clk)
.endc
.end
"""


def spiceinit(folder):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("set ng_nomodcheck\n")
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            fh.write(f"osdi {os.path.join(osdi, name)}\n")


def one(lnh, vdd, work):
    deck = os.path.join(work, f"lsweep_{lnh}nh.spice")
    with open(deck, "w") as fh:
        fh.write(DECK.format(lnh=lnh, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                             root=ROOT))
    log = os.path.join(work, f"lsweep_{lnh}nh.log")
    with open(log, "w") as fh:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=work, stdout=fh, stderr=subprocess.STDOUT)
    if rc != 0:
        raise m.MeasureError(f"ngspice failed at {lnh} nH (exit {rc}); see {log}")
    with open(log) as fh:
        errors = [line for line in fh if line.lstrip().lower().startswith(("error", "fatal"))]
    if errors:
        raise m.MeasureError(f"ngspice reported an error at {lnh} nH: {errors[0].strip()}; see {log}")
    return measure_point(lnh, vdd, work)


def measure_point(lnh, vdd, work):
    """Periods of the three copies at one inductance, from the waveforms its run wrote."""
    d = m.read_wrdata(os.path.join(work, f"lsweep_{lnh}nh.dat"),
                      ["iout", "sout", "tout", "xi.clk", "xs.clk", "xt.clk"])
    t = d["time"]
    per = {}
    for tag in ("i", "s", "t"):
        per[tag] = m.clock_figures(t, d[f"x{tag}.clk"], d[f"{tag}out"], vdd, 5.025e-9, t[-1])["period"]
    sep = abs(per["s"] - per["i"])
    strap = abs(per["t"] - per["i"])
    if sep <= 0:
        raise m.MeasureError(f"no disturbance with separate ties at {lnh} nH: the gain is undefined")
    return per, sep, strap, 20 * math.log10(strap / sep) if strap > 0 else float("-inf")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = os.environ["SIGNOFF_DIR"]
    points = POINTS_NH
    if len(sys.argv) == 3 and sys.argv[1] == "--points":
        points = [int(x) for x in sys.argv[2].split(",")]
    spiceinit(work)
    rows = []
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda lnh: one(lnh, vdd, work), points))
    for lnh, (per, sep, strap, gain) in zip(points, results):
        rows.append((lnh, per["i"], per["s"], per["t"], sep, strap, gain))
        m.emit(f"shift_sep_{lnh}nh_ps", sep * 1e12)
        m.emit(f"shift_strap_{lnh}nh_ps", strap * 1e12)
    with open(os.path.join(work, "lsweep.csv"), "w") as fh:
        fh.write("l_nh,period_ideal_ps,period_separate_ps,period_strapped_ps,shift_separate_ps,"
                 "shift_strapped_ps,tie_gain_db\n")
        for r in rows:
            fh.write(f"{r[0]},{r[1]*1e12:.3f},{r[2]*1e12:.3f},{r[3]*1e12:.3f},{r[4]*1e12:.4f},{r[5]*1e12:.4f},"
                     f"{r[6]:.2f}\n")
    last = [r for r in rows if r[0] == 10]
    if not last:
        raise m.MeasureError("10 nH was not among the points: no tie_gain_db")
    m.emit("tie_gain_db", last[0][6])


if __name__ == "__main__":
    m.run(main)
