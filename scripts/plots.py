"""The datasheet's figures, drawn from one sign-off output folder into doc/."""
import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402

LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
INDUCTANCES = ["1n", "2n", "5n", "10n"]
CLOCK_HZ = 500e6
SETTLE_CYCLE = 10
LAYOUT_PX = (560, 300)


class PlotError(Exception):
    pass


def need(path, made_by):
    if not os.path.isfile(path):
        raise PlotError(f"no {path}: {made_by}")
    return path


def shown(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, squeeze=False)
    return fig, [a[0] for a in axes]


def save(fig, path, run, source, tight=True):
    import matplotlib.pyplot as plt
    fig.text(0.01, 0.01, f"{run}, {source}", fontsize=7, color="0.35")
    if tight:
        fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    print(f"{path}: {os.path.getsize(path) // 1024} kB")


def run_vdd(run_sp):
    with open(run_sp) as fh:
        for line in fh:
            hit = re.match(r"\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", line, re.I)
            if hit:
                return float(hit.group(1))
    raise PlotError(f"{run_sp}: no '.param vdd=' line")


def plot_wake(out, doc, run):
    folder = os.path.join(out, "spec", "wake", "tt")
    dat = need(os.path.join(folder, "wake.dat"), "the wake bench did not run at tt in this folder")
    vdd = run_vdd(need(os.path.join(folder, "run.sp"), "the wake deck at tt is missing"))
    d = m.read_wrdata(dat, ["clk_out", "xdut.clk", "en"])
    t = d["time"]
    half = vdd / 2

    # cycles counted from EN as the wake bench counts them
    en_rise = m.crossings(t, d["en"], half, True)
    if not en_rise:
        raise PlotError(f"{dat}: EN never rises")
    en_fall = m.crossings(t, d["en"], half, False)
    t_stop = en_fall[0] if en_fall else t[-1]
    edges = [e for e in m.crossings(t, d["xdut.clk"], half, True) if en_rise[0] < e < t_stop]
    outk = m.out_periods(m.crossings(t, d["clk_out"], half, True, t_from=en_rise[0], t_to=t_stop), edges)
    cycles = [k for k in sorted(outk) if k + 1 in outk]
    if SETTLE_CYCLE not in cycles:
        raise PlotError(f"{dat}: CLK_OUT has no period for cycle {SETTLE_CYCLE}")
    periods = [(outk[k + 1] - outk[k]) * 1e12 for k in cycles]

    fig, (top, bottom) = figure(2)
    ns = [x * 1e9 for x in t]
    top.plot(ns, d["en"], color="tab:orange", lw=1, label="EN")
    top.plot(ns, d["clk_out"], color="tab:blue", lw=0.6, label="CLK_OUT")
    top.axvline(outk[SETTLE_CYCLE] * 1e9, color="tab:red", ls="--", lw=0.8)
    top.set_xlabel("time (ns)")
    top.set_ylabel("V")
    top.set_xlim(ns[0], ns[-1])
    top.legend(loc="lower right", fontsize=7)
    bottom.plot(cycles, periods, "o-", ms=2.5, lw=0.8, color="tab:blue")
    bottom.axvline(SETTLE_CYCLE, color="tab:red", ls="--", lw=0.8, label=f"cycle {SETTLE_CYCLE}")
    bottom.set_xlabel("cycle after EN")
    bottom.set_ylabel("period (ps)")
    bottom.legend(loc="upper right", fontsize=7)
    top.set_title(f"Wake from EN at tt, {vdd:g} V", fontsize=10)
    save(fig, os.path.join(doc, "wake.png"), run, "spec/wake/tt/wake.dat")


def plot_freq_corners(out, doc, run):
    path = need(os.path.join(out, "spec", "values.csv"), "the folder holds no sign-off values")
    points = {}
    with open(path) as fh:
        for row in csv.DictReader(fh):
            if row["row"] not in ("freq_corners", "freq_typ"):
                continue
            corner, _, supply = row["where"].partition(" vdd=")
            if row["row"] == "freq_typ":
                supply = run_vdd(need(os.path.join(out, "spec", "wake", corner, "run.sp"),
                                      "the typical wake deck is missing"))
            key = corner if row.get("netlist", "") in ("", "schematic") else f"{corner} ({row['netlist']})"
            points.setdefault(key, []).append((float(supply), float(row["value"])))
    if not points:
        raise PlotError(f"{path}: no freq_corners or freq_typ rows")

    fig, (ax,) = figure()
    for key in sorted(points):
        xy = sorted(points[key])
        ax.plot([p[0] for p in xy], [p[1] for p in xy], "o-", ms=4, lw=1, label=key)
    ax.axhline(CLOCK_HZ / 1e6, color="0.6", ls=":", lw=0.8)
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title("Clock frequency over corners and supply", fontsize=10)
    ax.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    save(fig, os.path.join(doc, "freq_corners.png"), run, "spec/values.csv")


def plot_lsweep(lsweep, doc, run):
    need(lsweep, "run 'make lsweep'")
    with open(lsweep) as fh:
        rows = list(csv.DictReader(line for line in fh if not line.startswith("#")))
    if not rows:
        raise PlotError(f"{lsweep}: no rows")
    for col in ("l_nh", "shift_separate_ps", "shift_strapped_ps"):
        if col not in rows[0]:
            raise PlotError(f"{lsweep}: no column {col}")
    rows.sort(key=lambda r: float(r["l_nh"]))
    l_nh = [float(r["l_nh"]) for r in rows]

    fig, (ax,) = figure()
    ax.plot(l_nh, [float(r["shift_separate_ps"]) for r in rows], "o-", ms=4, label="separate ties")
    ax.plot(l_nh, [float(r["shift_strapped_ps"]) for r in rows], "s-", ms=4, label="strapped ties")
    if "floor_ps" in rows[0]:
        ax.plot(l_nh, [float(r["floor_ps"]) for r in rows], "x:", ms=4, color="0.4", label="floor")
    ax.set_xlabel("package inductance per pin (nH)")
    ax.set_ylabel("period disturbance (ps)")
    ax.set_ylim(bottom=0)
    ax.set_title("Period disturbance against package inductance, tt", fontsize=10)
    ax.legend(fontsize=7)
    save(fig, os.path.join(doc, "lsweep.png"), run, shown(lsweep))


def plot_pdn(out, doc, run):
    folder = os.path.join(out, "spec", "pdn", "tt")
    fig, axes = figure(2)
    for ax, mode, col, title in zip(axes, ("rails", "ties"), ("zr", "zt"),
                                    ("VDD to VSS", "ties to sources")):
        for lp in INDUCTANCES:
            w = m.read_wrdata(need(os.path.join(folder, f"pdn_{mode}_{lp}.dat"),
                                   "the pdn bench did not run at tt in this folder"), [col])
            ax.loglog([f / 1e6 for f in w["time"]], w[col], lw=1, label=lp.replace("n", " nH"))
        ax.axvline(CLOCK_HZ / 1e6, color="0.6", ls=":", lw=0.8)
        ax.set_ylabel(f"|Z| {title} (ohm)", fontsize=8)
        ax.legend(fontsize=6, ncol=4, loc="upper left")
    axes[0].set_title("Rail and tie impedance at tt, powered down", fontsize=10)
    axes[1].set_xlabel("frequency (MHz)")
    save(fig, os.path.join(doc, "pdn.png"), run, "spec/pdn/tt/pdn_rails_*.dat, pdn_ties_*.dat")


def draw_gds(gds, png, lyp):
    # runs under the klayout module's own interpreter, not python3
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.load_layer_props(lyp)
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    width, height = LAYOUT_PX
    if box.width() * height > box.height() * width:
        height = round(width * box.height() / box.width())
    else:
        width = round(height * box.width() / box.height())
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
    print(box.left, box.bottom, box.right, box.top)


def plot_layout(gds_dir, doc, run, cell):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image
    import matplotlib.pyplot as plt
    gds = need(os.path.join(gds_dir, f"goltick_{cell}.gds"), "run 'make layout'")
    lyp = need(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LYP), "the kit's layer colours are missing")
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    with tempfile.TemporaryDirectory() as tmp:
        png = os.path.join(tmp, "cell.png")
        done = subprocess.run([python, __file__, "--draw-gds", gds, png, lyp], capture_output=True, text=True)
        if done.returncode != 0 or not os.path.isfile(png):
            raise PlotError(f"klayout could not draw {gds} (exit {done.returncode}): {done.stderr.strip()[-400:]}")
        box = [float(x) for x in done.stdout.split()[-4:]]
        image = matplotlib.image.imread(png)

    # the axes are the image's own size in pixels, so the drawing is not resampled
    height, width = image.shape[:2]
    fig = plt.figure(figsize=(6.4, 4.0), dpi=100)
    ax = fig.add_axes(((640 - width) / 2 / 640, 55 / 400, width / 640, height / 400))
    ax.imshow(image, extent=(box[0], box[2], box[1], box[3]), interpolation="none", aspect="auto")
    ax.set_xlabel("um", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.set_title(f"goltick_{cell} as drawn", fontsize=10)
    save(fig, os.path.join(doc, f"layout_{cell}.png"), run, shown(gds), tight=False)


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "--draw-gds":
        draw_gds(sys.argv[2], sys.argv[3], sys.argv[4])
        return
    parser = argparse.ArgumentParser(description="Draw the datasheet's figures into doc/.")
    parser.add_argument("out", nargs="?", default=os.path.join(ROOT, "build", "signoff", "goltick"),
                        help="sign-off output folder (default build/signoff/goltick)")
    parser.add_argument("--run", required=True, help="the run named in each figure's footer")
    parser.add_argument("--lsweep", default=os.path.join(ROOT, "doc", "lsweep.csv"))
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds"))
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args()
    if not os.path.isdir(args.out):
        sys.exit(f"plots: no sign-off output folder {args.out}")

    # a figure is written only once its inputs have all been read
    try:
        plot_wake(args.out, args.doc, args.run)
        plot_freq_corners(args.out, args.doc, args.run)
        plot_lsweep(args.lsweep, args.doc, args.run)
        plot_pdn(args.out, args.doc, args.run)
        for cell in ("ring", "buffer"):
            plot_layout(args.gds, args.doc, args.run, cell)
    except (PlotError, m.MeasureError) as err:
        sys.exit(f"plots: {err}")


if __name__ == "__main__":
    main()
