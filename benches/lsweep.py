"""lsweep: period disturbance against the pin inductance, separate ties against strapped ties."""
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
EN_SHIFT_NS = 0.77      # 0.37 of the period at tt
FLOOR_MARGIN = 10       # a gain is read only where both disturbances are this many floors

DECK = """* lsweep at {lnh} nH: two ideal copies, separate ties, strapped ties
.include {header}
.include {netlist}
.include {root}/spice/goltick.spice
.include {root}/benches/package.spice
.include {root}/benches/drive.spice
.param lpin={lnh}n

vdrv VDRV 0 {{vdd}}
vpd PDI 0 0
ven ENI 0 pwl(0 0 5n 0 5.05n {{vdd}})
* the second ideal copy starts 0.37 of a period later, so its edges fall on other time points
ven2 ENI2 0 pwl(0 0 {en2:.3f}n 0 {en2_end:.3f}n {{vdd}})

* ideal pins
vi1 IVDD 0 {{vdd}}
vi2 IVNW 0 {{vdd}}
xrefi IREF goltick_vref
xpdi PDI IPD VDRV goltick_logic
xeni ENI IEN VDRV goltick_logic
xi IVDD 0 IVNW 0 IREF IEN IPD IOUT goltick
cli IOUT 0 200f
vj1 JVDD 0 {{vdd}}
vj2 JVNW 0 {{vdd}}
xrefj JREF goltick_vref
xpdj PDI JPD VDRV goltick_logic
xenj ENI2 JEN VDRV goltick_logic
xj JVDD 0 JVNW 0 JREF JEN JPD JOUT goltick
clj JOUT 0 200f

* separate ties
vs1 SBVDD 0 {{vdd}}
vs2 SBVNW 0 {{vdd}}
xps1 SBVDD SVDD 0 goltick_pin lpin={{lpin}}
xps2 SBVNW SVNW 0 goltick_pin lpin={{lpin}}
xps3 0 SVSS 0 goltick_pin lpin={{lpin}}
xps4 0 SVSUB 0 goltick_pin lpin={{lpin}}
xrefs SREF goltick_vref
xpds PDI SPD VDRV goltick_logic
xens ENI SEN VDRV goltick_logic
xs SVDD SVSS SVNW SVSUB SREF SEN SPD SOUT goltick
cls SOUT 0 200f

* strapped ties share the source pins
vt1 TBVDD 0 {{vdd}}
xpt1 TBVDD TVDD 0 goltick_pin lpin={{lpin}}
xpt3 0 TVSS 0 goltick_pin lpin={{lpin}}
xreft TREF goltick_vref
xpdt PDI TPD VDRV goltick_logic
xent ENI TEN VDRV goltick_logic
xt TVDD TVSS TVDD TVSS TREF TEN TPD TOUT goltick
clt TOUT 0 200f

.ic v(xi.bias_ok)=0 v(xj.bias_ok)=0 v(xs.bias_ok)=0 v(xt.bias_ok)=0
.save v(IOUT) v(JOUT) v(SOUT) v(TOUT) v(xi.clk) v(xj.clk) v(xs.clk) v(xt.clk) v(IEN) v(JEN)
* the window ends 46 periods after EN: 100 ns at tt
.options klu itl1=500 itl6=500
.tran 20p 112n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata lsweep_{lnh}nh.dat v(IOUT) v(JOUT) v(SOUT) v(TOUT) v(xi.clk) v(xj.clk) v(xs.clk) v(xt.clk) v(IEN) v(JEN)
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
                             root=ROOT, en2=5 + EN_SHIFT_NS, en2_end=5.05 + EN_SHIFT_NS))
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
    """Periods of the four copies at one inductance; the floor is the two ideal copies' difference."""
    d = m.read_wrdata(os.path.join(work, f"lsweep_{lnh}nh.dat"),
                      ["iout", "jout", "sout", "tout", "xi.clk", "xj.clk", "xs.clk", "xt.clk", "ien", "jen"])
    t = d["time"]
    release = {}
    for tag in ("i", "j"):
        edge = m.crossings(t, d[f"{tag}en"], vdd / 2, True)
        if not edge:
            raise m.MeasureError(f"EN of copy {tag} never rose at {lnh} nH")
        release[tag] = edge[0]
    release["s"] = release["t"] = release["i"]
    per = {tag: m.clock_figures(t, d[f"x{tag}.clk"], d[f"{tag}out"], vdd, release[tag], t[-1])["period"]
           for tag in ("i", "j", "s", "t")}
    return {"period_ideal": per["i"], "period_separate": per["s"], "period_strapped": per["t"],
            "shift_separate": abs(per["s"] - per["i"]), "shift_strapped": abs(per["t"] - per["i"]),
            "floor": abs(per["j"] - per["i"])}


def tie_gain(point):
    """20 log10(strapped / separate), or None where either disturbance lies within ten floors."""
    least = FLOOR_MARGIN * point["floor"]
    if point["shift_separate"] < least or point["shift_strapped"] < least:
        return None
    return 20 * math.log10(point["shift_strapped"] / point["shift_separate"])


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = os.environ["SIGNOFF_DIR"]
    points = POINTS_NH
    if len(sys.argv) == 3 and sys.argv[1] == "--points":
        points = [int(x) for x in sys.argv[2].split(",")]
    spiceinit(work)
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda lnh: one(lnh, vdd, work), points))
    columns = ["period_ideal", "period_separate", "period_strapped", "shift_separate", "shift_strapped", "floor"]
    with open(os.path.join(work, "lsweep.csv"), "w") as fh:
        fh.write("l_nh," + ",".join(f"{c}_ps" for c in columns) + ",tie_gain_db\n")
        for lnh, point in zip(points, results):
            gain = tie_gain(point)
            fh.write(f"{lnh}," + ",".join(f"{point[c] * 1e12:.4f}" for c in columns)
                     + (f",{gain:.2f}" if gain is not None else ",below ten floors") + "\n")
            for c in ("shift_separate", "shift_strapped", "floor"):
                m.emit(f"{c}_{lnh}nh_ps", point[c] * 1e12)
    if 10 not in points:
        raise m.MeasureError("10 nH was not among the points: no tie_gain_db")
    gain = tie_gain(results[points.index(10)])
    if gain is None:
        print("tie_gain_db not read: a disturbance at 10 nH lies within ten times the floor")
    else:
        m.emit("tie_gain_db", gain)


if __name__ == "__main__":
    m.run(main)
