"""python3 -m substrate --gds CELL.gds --extracted CELL.spice --magic DIR --out OUT.spice"""
import argparse
import os
import sys

from .gds import LayoutError
from .netlist import NetlistError, attach, locate
from .network import from_layout


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m substrate", description="the substrate network of a drawn cell, joined to its extracted netlist")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell")
    parser.add_argument("--extracted", required=True, help="the cell's extracted netlist")
    parser.add_argument("--magic", required=True, help="the folder of Magic's flat.spice and flat.ext for that netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        network = from_layout(args.gds, args.cell)
        where = locate(args.extracted, os.path.join(args.magic, "flat.spice"), os.path.join(args.magic, "flat.ext"))
        text, moved = attach(network, args.extracted, where, f"{network.cell}_substrate")
    except (LayoutError, NetlistError) as error:
        print(f"substrate: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as fh:
        fh.write(text)

    devices = [r for r in network.regions if r.kind == "nmos"]
    to_tie = [network.resistance(r.node, "VSUB") for r in devices]
    kinds = {kind: len(network.of(kind)) for kind in ("nmos", "pmos", "ptap", "ntap")}
    print(f"{network.cell}: {len(network.nodes())} network nodes, {len(network.resistors)} resistors; "
          f"{kinds['nmos']} NMOS areas, {kinds['pmos']} PMOS areas in {len(network.wells)} n-well(s), "
          f"{kinds['ptap']} substrate ties, {kinds['ntap']} n-well ties; {moved} MOS bulks moved")
    if to_tie:
        print(f"{network.cell}: NMOS area to VSUB {min(to_tie) / 1e3:.2f} to {max(to_tie) / 1e3:.2f} kohm")
    for well in network.wells:
        print(f"{network.cell}: n-well {well.node} to VNW {network.resistance(well.node, 'VNW'):.1f} ohm")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
