"""lsweep: period disturbance against the pin inductance, separate ties against strapped ties, with the
extracted ring and buffer on their substrate networks."""
import concurrent.futures
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import measure as m  # noqa: E402
from substrate.gds import LayoutError  # noqa: E402
from substrate.netlist import NetlistError, attach, locate  # noqa: E402
from substrate.network import from_layout  # noqa: E402

POINTS_NH = [1, 2, 3, 5, 7, 10]
JOBS = 2                # ngspice runs at once, one thread each
DRAWN = ["goltick_ring", "goltick_buffer"]
LAYOUT = "build/gds/{cell}.gds"     # the cells' layout key in signoff/goltick.toml
EN_SHIFT_NS = 0.77      # 0.37 of the period at tt
FLOOR_MARGIN = 10       # a gain is read only where both disturbances are this many floors

DECK = """* lsweep at {lnh} nH: two ideal copies, separate ties, strapped ties
.include {header}
.include {cells}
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
{nodeset}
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

# four copies on the substrate networks find no operating point from zero, one copy does: its operating
# point is every copy's nodeset, a start for Newton only
SEED = """* lsweep: one ideal-pin copy's operating point
.include {header}
.include {cells}
.include {root}/spice/goltick.spice
.include {root}/benches/package.spice
.include {root}/benches/drive.spice

vdrv VDRV 0 {{vdd}}
vpd PDI 0 0
ven ENI 0 0
vi1 IVDD 0 {{vdd}}
vi2 IVNW 0 {{vdd}}
xrefi IREF goltick_vref
xpdi PDI IPD VDRV goltick_logic
xeni ENI IEN VDRV goltick_logic
xi IVDD 0 IVNW 0 IREF IEN IPD IOUT goltick
cli IOUT 0 200f

.ic v(xi.bias_ok)=0
.options klu itl1=500 itl6=500
.tran 1p 1p
.control
set num_threads=1
run
set filetype=ascii
write lsweep_seed.raw
.endc
.end
"""


def spiceinit(folder):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("set ng_nomodcheck\n")
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            fh.write(f"osdi {os.path.join(osdi, name)}\n")


def subcircuit(text, cell):
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends[ \t]+{cell}[ \t]*$", text)
    if not found:
        raise m.MeasureError(f"$SIGNOFF_NETLIST holds no subcircuit {cell}")
    return found


def magic_folder(work, cell):
    """Magic's flat.spice and flat.ext of the cell, which the same signoff run left under its output folder."""
    spec = next((p for p in pathlib.Path(work).resolve().parents if p.name == "spec"), None)
    if spec is None:
        raise m.MeasureError(f"{work} lies under no spec folder of a signoff run, so Magic's files of {cell} are unknown")
    folder = spec.parent / "cells" / cell
    missing = [name for name in ("flat.spice", "flat.ext") if not (folder / name).is_file()]
    if missing:
        raise m.MeasureError(f"{folder}: no {' or '.join(missing)} of Magic's extraction of {cell}, so its substrate "
                             "network can't be placed; the cell needs its layout key in signoff/goltick.toml")
    return folder


def with_substrate(work):
    """The bench's cells with the ring and the buffer each joined to its substrate network."""
    with open(os.environ["SIGNOFF_NETLIST"]) as fh:
        text = fh.read()
    for cell in DRAWN:
        found = subcircuit(text, cell)
        if "extracted by Magic" not in text[max(0, found.start() - 200):found.start()]:
            raise m.MeasureError(f"{cell} in $SIGNOFF_NETLIST is not its extracted netlist, so it has no substrate network")
        extracted = os.path.join(work, f"{cell}.extracted.spice")
        with open(extracted, "w") as fh:
            fh.write(found.group(0) + "\n")
        magic = magic_folder(work, cell)
        try:
            network = from_layout(os.path.join(ROOT, LAYOUT.format(cell=cell)), cell)
            where = locate(extracted, str(magic / "flat.spice"), str(magic / "flat.ext"))
            joined, moved = attach(network, extracted, where, f"{cell}_substrate")
        except (LayoutError, NetlistError, OSError) as error:
            raise m.MeasureError(f"substrate network of {cell}: {error}") from None
        if moved != len(where):
            raise m.MeasureError(f"{cell}: {moved} of {len(where)} MOS bulks moved onto the substrate network")
        print(f"{cell}: {len(network.resistors)} substrate resistors, {moved} MOS bulks on the network")
        text = text[:found.start()] + joined.rstrip("\n") + text[found.end():]
    cells = os.path.join(work, "cells_substrate.spice")
    with open(cells, "w") as fh:
        fh.write(text)
    return cells


def nodeset(work, cells):
    """The ideal copy's node voltages at its operating point, as a .nodeset for the four copies."""
    deck = os.path.join(work, "lsweep_seed.spice")
    with open(deck, "w") as fh:
        fh.write(SEED.format(header=os.environ["SIGNOFF_HEADER"], cells=cells, root=ROOT))
    m.run_ngspice(deck, os.path.join(work, "lsweep_seed.log"), "at the seed operating point")
    return m.seed_nodeset(os.path.join(work, "lsweep_seed.raw"), "ijst")


def one(lnh, vdd, work, cells, start):
    deck = os.path.join(work, f"lsweep_{lnh}nh.spice")
    with open(deck, "w") as fh:
        fh.write(DECK.format(lnh=lnh, header=os.environ["SIGNOFF_HEADER"], cells=cells, nodeset=start,
                             root=ROOT, en2=5 + EN_SHIFT_NS, en2_end=5.05 + EN_SHIFT_NS))
    m.run_ngspice(deck, os.path.join(work, f"lsweep_{lnh}nh.log"), f"at {lnh} nH")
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
    cells = with_substrate(work)
    start = nodeset(work, cells)
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda lnh: one(lnh, vdd, work, cells, start), points))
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
