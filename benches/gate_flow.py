"""gate_flow: rtl/goltick_gate.sv through the kit's stock OpenROAD flow, slow and fast corners, 5% derate."""
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
THREADS = 2
PLATFORM_LIB = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "lib")
# slow liberty timed at 500 MHz, above the ring's 425 MHz at ss 1.32 V; fast at 650 MHz, the top of the window
CORNER_PERIOD_NS = {"slow": 2.0, "fast": 1.538}
CORNER_LIBS = {
    "slow": ["sg13g2_stdcell_slow_1p08V_125C.lib", "goltick_gate_delay_slow.lib"],
    "fast": ["sg13g2_stdcell_fast_1p32V_m40C.lib", "goltick_gate_delay_fast.lib"],
}


def run(cmd, log, env=None, cwd=ROOT):
    with open(log, "w") as f:
        done = subprocess.run(cmd, cwd=cwd, env=env, stdout=f, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.exit(f"gate_flow: {' '.join(cmd[:3])} failed, see {log}")


def count_route_drc(path):
    # the detailed router's report lists one 'violation type' line for each marker
    with open(path) as f:
        return sum(1 for line in f if line.startswith("violation type"))


def count_antenna(path):
    with open(path) as f:
        text = f.read()
    found = re.findall(r"Found (\d+) net violations", text)
    if not found:
        sys.exit(f"gate_flow: no antenna count in {path}")
    return int(found[-1])


def count_klayout_drc(path):
    """Markers of the kit's DRC deck, apart: (block rules, chip-level density rules)."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as error:
        sys.exit(f"gate_flow: can't read {path}: {error}")
    about = {}
    for category in root.iter("category"):
        name, text = category.find("name"), category.find("description")
        if name is not None:
            about[name.text.strip("'")] = text.text if text is not None and text.text else ""
    items = root.find("items")
    if items is None:
        sys.exit(f"gate_flow: no items in {path}")
    block, chip = 0, 0
    for item in items:
        rule = item.find("category").text.strip("'")
        if rule not in about:
            sys.exit(f"gate_flow: marker of unknown rule {rule} in {path}")
        # global density and 800 x 800 um windows are judged on the chip, with its fill
        if re.search(r"global|chip area", about[rule], re.I):
            chip += 1
        else:
            block += 1
    return block, chip


def main():
    work = os.path.abspath(os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "gate_flow")), "flow"))
    os.makedirs(os.path.join(work, "synth"), exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", PDK_ROOT=PDK_ROOT, GATE_BUILD=os.path.join(work, "synth"))
    run(["yosys", "-q", "-l", os.path.join(work, "yosys.log"), "-c", "synth/goltick_gate.tcl"],
        os.path.join(work, "synth.log"), env)
    run([sys.executable, "flow/delay_macro.py", os.path.join(work, "macro")], os.path.join(work, "macro.log"))

    make = ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}",
            f"GATE_FLOW_ROOT={ROOT}", f"GATE_FLOW_WORK={work}", f"NUM_CORES={THREADS}",
            # the timeout cell has no drawn layout: its cell stays empty in the merged GDS
            "GDS_ALLOW_EMPTY=goltick_gate_delay"]
    run(make + ["finish"], os.path.join(work, "orfs.log"), env)
    run(make + ["drc"], os.path.join(work, "drc.log"), env)

    design = os.path.join("ihp-sg13g2", "goltick_gate", "base")
    results = os.path.join(work, "results", design)
    reports = os.path.join(work, "reports", design)
    logs = os.path.join(work, "logs", design)

    slacks = {}
    for corner, names in CORNER_LIBS.items():
        libs = [os.path.join(PLATFORM_LIB, names[0]), os.path.join(work, "macro", names[1])]
        log = os.path.join(work, f"sta_{corner}.log")
        sta_env = dict(env, RESULTS=results, STA_LIBS=" ".join(libs), STA_PERIOD=str(CORNER_PERIOD_NS[corner]))
        run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", "flow/sta.tcl"], log, sta_env)
        with open(log) as f:
            text = f.read()
        for check in ("max", "min"):
            found = re.search(rf"^worst slack {check} (\S+)", text, re.M)
            if not found:
                sys.exit(f"gate_flow: no {check} slack in {log}")
            slacks[(corner, check)] = float(found.group(1))

    route_drc = count_route_drc(os.path.join(reports, "5_route_drc.rpt"))
    antenna = count_antenna(os.path.join(logs, "5_2_route.log"))
    with open(os.path.join(reports, "6_drc_count.rpt")) as f:
        klayout_total = int(f.read().split()[0])
    klayout_drc, chip_density = count_klayout_drc(os.path.join(reports, "6_drc.lyrdb"))
    if klayout_drc + chip_density != klayout_total:
        sys.exit(f"gate_flow: the DRC report holds {klayout_drc + chip_density} markers, its count says {klayout_total}")

    print("note: goltick_gate_delay enters the flow as an abstract macro (LEF and Liberty from flow/delay_macro.py, "
          "rise 7.51 to 11.31 ns); it has no drawn layout, so its cell is empty in the GDS that DRC reads")
    for (corner, check), value in slacks.items():
        print(f"{'setup' if check == 'max' else 'hold'}_{corner}_ns = {value:.4f}")
    print(f"route_drc = {route_drc}")
    print(f"antenna = {antenna}")
    print(f"klayout_drc = {klayout_drc}")
    print("note: the kit's global and 800 um window density rules (AFil, GFil, Mn.j/k, MnFil) are the chip's, met by "
          "its fill; the 112 um block alone can't meet them, so they are counted apart and left out of violations")
    print(f"chip_density_rules = {chip_density}")
    print(f"slack_ns = {min(slacks.values()):.4f}")
    print(f"violations = {route_drc + antenna + klayout_drc}")


if __name__ == "__main__":
    main()
