"""Moves each MOS bulk of an extracted cell onto its node of the substrate network."""
import re
import shlex

MOS = {"sg13_lv_nmos": ("nmos", "VSUB"), "sg13_lv_pmos": ("pmos", "VNW")}


class NetlistError(Exception):
    pass


def params(words):
    return dict(w.split("=", 1) for w in words if "=" in w)


def spice_devices(path):
    """X lines of a flat netlist, in order: (name, nodes, model, parameters)."""
    try:
        with open(path) as fh:
            text = fh.read().replace("\n+", " ")
    except OSError as error:
        raise NetlistError(f"{path}: cannot read: {error.strerror}") from None
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            plain = [w for w in words[1:] if "=" not in w]
            found.append((words[0], plain[:-1], plain[-1], params(words[1:])))
    return found


def ext_devices(path):
    """MOS of a Magic .ext file: (model, x, y in um, w and l in um, substrate, gate and terminal nodes)."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read: {error.strerror}") from None
    unit = None
    devices = []
    for line in lines:
        if line.startswith("scale "):
            unit = float(line.split()[3]) * 0.01
        elif line.startswith("device ") and unit is not None:
            words = shlex.split(line)
            model = words[2]
            if model not in MOS:
                continue
            x1, y1, x2, y2 = (float(v) for v in words[3:7])
            values = params(words[7:])
            quoted = re.findall(r'"([^"]*)"', line)
            devices.append({"model": model, "x": (x1 + x2) / 2 * unit, "y": (y1 + y2) / 2 * unit,
                            "w": float(values["w"]) * unit, "l": float(values["l"]) * unit,
                            "bulk": quoted[0], "gate": quoted[1], "ends": sorted(quoted[2:4])})
    if unit is None:
        raise NetlistError(f"{path}: no scale line, not a Magic extraction")
    return devices


def microns(text):
    return float(text.rstrip("u")) if text.endswith("u") else float(text) * 1e6


def locate(extracted, flat_spice, flat_ext):
    """Position (x, y) in um of each MOS of the extracted cell, found through Magic's own flat netlist and .ext:
    the extracted cell lists the devices in the order of the flat netlist, whose nodes name the .ext's."""
    cell = spice_devices(extracted)
    flat = spice_devices(flat_spice)
    if len(cell) != len(flat):
        raise NetlistError(f"{extracted} has {len(cell)} devices, {flat_spice} {len(flat)}: not one extraction")
    pool = ext_devices(flat_ext)
    where = {}
    for (name, _, model, values), (_, nodes, flat_model, flat_values) in zip(cell, flat):
        if model not in MOS:
            continue
        keys = ("w", "l", "ad", "as")
        if flat_model != model or any(values.get(k) != flat_values.get(k) for k in keys):
            raise NetlistError(f"{name}: the extracted cell and {flat_spice} differ in order or size")
        drain, gate, source = nodes[0], nodes[1], nodes[2]
        match = [d for d in pool if d["model"] == model and d["gate"] == gate
                 and d["ends"] == sorted([drain, source])
                 and abs(d["w"] - microns(values["w"])) < 1e-3 and abs(d["l"] - microns(values["l"])) < 1e-3]
        if not match:
            raise NetlistError(f"{name}: no device of {flat_ext} matches it")
        pool.remove(match[0])
        where[name] = (match[0]["x"], match[0]["y"])
    return where


def attach(network, extracted, where, subckt_name):
    """The extracted cell with every MOS bulk on its network node and the network placed inside it."""
    grid = network.grid
    by_cell = {}
    for region in network.regions:
        if region.kind in ("nmos", "pmos"):
            for cell in region.cells:
                by_cell[cell] = region
    with open(extracted) as fh:
        lines = fh.read().replace("\n+", " ").splitlines()
    ports, body = network.subckt(subckt_name)
    nets = {w for line in lines for w in line.split()[1:] if "=" not in w}
    clash = set(ports[2:]) & nets
    if clash:
        raise NetlistError(f"{extracted}: the network's node names {sorted(clash)} are nets of the cell")
    out, moved, cell_ports = [], 0, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell_ports = words[2:]
        if words and words[0][0] in "Xx" and words[0] in where:
            plain = [i for i, w in enumerate(words) if "=" not in w]
            model = words[plain[-1]]
            kind, tie = MOS[model]
            bulk = plain[4]
            if words[bulk] != tie:
                raise NetlistError(f"{words[0]}: bulk on {words[bulk]}, not its tie net {tie}")
            spot = grid.locate(*where[words[0]])
            region = by_cell.get(spot)
            if region is None or region.kind != kind:
                raise NetlistError(f"{words[0]} ({model}) at {where[words[0]]} lies on no {kind} area of the layout")
            words[bulk] = region.node
            moved += 1
            line = " ".join(words)
        if words and words[0].lower() == ".ends":
            out.append(f"xsubstrate {' '.join(ports)} {subckt_name}")
        out.append(line)
    if cell_ports is None or not {"VSUB", "VNW"} <= set(cell_ports):
        raise NetlistError(f"{extracted}: no subcircuit with VSUB and VNW ports")
    return body + "\n".join(out) + "\n", moved

