import pytest

from substrate import gds, netlist, network
from substrate.gds import LayoutError

ACTIV, GATPOLY, PSD, NWELL = network.ACTIV, network.GATPOLY, network.PSD, network.NWELL


def layout(tmp_path, shapes, cell="test"):
    path = tmp_path / f"{cell}.gds"
    gds.write(str(path), cell, shapes)
    return str(path)


def ptap(x1, y1, x2, y2):
    return {ACTIV: [(x1, y1, x2, y2)], PSD: [(x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]}


def nmos(x1, y1, x2, y2):
    middle = (x1 + x2) / 2
    return {ACTIV: [(x1, y1, x2, y2)], GATPOLY: [(middle - 0.065, y1 - 0.2, middle + 0.065, y2 + 0.2)]}


def merge(*parts):
    shapes = {}
    for part in parts:
        for key, boxes in part.items():
            shapes.setdefault(key, []).extend(boxes)
    return shapes


def roles(net, role):
    return [ohms for _, _, ohms, r in net.resistors if r == role]


# hand-worked: rho = 20 ohm cm = 2e5 ohm um, t = 3.75 um, R_sheet = 53.33 kohm/sq

def test_square_contact(tmp_path):
    # 2 x 2 um: rho t / A = 187.5 kohm, rho / P = 25 kohm, in parallel 22.06 kohm
    net = network.from_layout(layout(tmp_path, merge(ptap(0, 0, 2, 2))))
    assert roles(net, "tie vertical") == [pytest.approx(22058.8, rel=0.01)]


def test_two_contacts_at_a_distance(tmp_path):
    # 2 um wide, 4 um apart: lateral 53.33k * 4 / 2 = 106.7 kohm; each vertical 22.06 kohm;
    # device to VSUB 106.7k || (22.06k + 22.06k) = 31.21 kohm
    net = network.from_layout(layout(tmp_path, merge(nmos(0, 0, 2, 2), ptap(6, 0, 8, 2))))
    assert roles(net, "lateral") == [pytest.approx(106667, rel=0.01)]
    assert roles(net, "vertical") == [pytest.approx(22058.8, rel=0.01)]
    device = net.of("nmos")[0]
    assert net.resistance(device.node, "VSUB") == pytest.approx(31209, rel=0.01)


def test_perimeter_dominates(tmp_path):
    # 0.3 x 20 um: rho t / A = 125 kohm but rho / P = 4.926 kohm, in parallel 4.739 kohm
    net = network.from_layout(layout(tmp_path, merge(ptap(0, 0, 0.3, 20))))
    assert roles(net, "tie vertical") == [pytest.approx(4739.3, rel=0.01)]


def test_tie_clipped_to_the_device_span(tmp_path):
    # a 20 um tie 1 um below a 2 um device counts 2 + 2 x 1 um: W = (2 + 4) / 2, R = 53.33k * 1 / 3
    net = network.from_layout(layout(tmp_path, merge(nmos(9, 2, 11, 4), ptap(0, 0, 20, 1))))
    assert roles(net, "lateral") == [pytest.approx(17778, rel=0.01)]


def test_well_tie(tmp_path):
    # the kit's ntap1: 980 ohm um2 / 10 um2 || 980 ohm um / 22 um = 98 || 44.55 = 30.6 ohm
    shapes = merge({ACTIV: [(0, 0, 10, 1)], NWELL: [(-1, -1, 11, 6)]},
                   {ACTIV: [(2, 3, 4, 5)], GATPOLY: [(2.9, 2.8, 3.1, 5.2)], PSD: [(1.8, 2.8, 4.2, 5.2)]})
    net = network.from_layout(layout(tmp_path, shapes))
    assert roles(net, "well tie") == [pytest.approx(30.6, rel=0.01)]
    assert net.of("pmos")[0].node == net.wells[0].node


def test_missing_activ(tmp_path):
    with pytest.raises(LayoutError, match="no Activ"):
        network.from_layout(layout(tmp_path, {GATPOLY: [(0, 0, 1, 1)], PSD: [(0, 0, 2, 2)]}))


def test_missing_tie(tmp_path):
    with pytest.raises(LayoutError, match="no substrate tie"):
        network.from_layout(layout(tmp_path, nmos(0, 0, 2, 2)))


def test_empty_cell(tmp_path):
    with pytest.raises(LayoutError, match="empty"):
        network.from_layout(layout(tmp_path, {}))


def test_not_a_layout(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("* goltick_ring\n.subckt goltick_ring A B\n.ends\n")
    with pytest.raises(LayoutError, match="not a GDSII layout"):
        network.from_layout(str(path))


def test_cut_short(tmp_path):
    path = layout(tmp_path, merge(nmos(0, 0, 2, 2), ptap(6, 0, 8, 2)))
    with open(path, "rb") as fh:
        data = fh.read()
    with open(path, "wb") as fh:
        fh.write(data[:len(data) // 2])
    with pytest.raises(LayoutError):
        network.from_layout(path)


def magic_files(tmp_path, x=0.935):
    (tmp_path / "flat.ext").write_text(
        "tech ihp-sg13g2\nscale 1000 1 0.5\n"
        f'device msubckt sg13_lv_nmos {round(x / 0.005)} 0 {round(x / 0.005) + 1} 1 l=26 w=400 "sub" "g" 52 0 '
        '"a" 400 0,0 "b" 400 0,0\n')
    (tmp_path / "flat.spice").write_text(
        ".subckt flat a g b sub\nX0 a g b sub sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u\n.ends\n")
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt cell A G B VSS VSUB VNW\n"
                    "X0 A G B VSUB sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0\n"
                    "C0 A VSUB 1f\n.ends cell\n")
    return str(cell)


def test_bulk_moved_to_its_area(tmp_path):
    net = network.from_layout(layout(tmp_path, merge(nmos(0, 0, 2, 2), ptap(6, 0, 8, 2))))
    cell = magic_files(tmp_path)
    where = netlist.locate(cell, str(tmp_path / "flat.spice"), str(tmp_path / "flat.ext"))
    assert where["X0"] == pytest.approx((0.9375, 0.0025))
    text, moved = netlist.attach(net, cell, where, "cell_substrate")
    assert moved == 1
    assert "X0 A G B sb_n1 sg13_lv_nmos" in text
    assert "C0 A VSUB 1f" in text
    assert "xsubstrate VSUB VNW sb_n1 cell_substrate" in text


def test_device_off_its_area(tmp_path):
    net = network.from_layout(layout(tmp_path, merge(nmos(0, 0, 2, 2), ptap(6, 0, 8, 2))))
    cell = magic_files(tmp_path, x=4.0)
    where = netlist.locate(cell, str(tmp_path / "flat.spice"), str(tmp_path / "flat.ext"))
    with pytest.raises(netlist.NetlistError, match="lies on no nmos area"):
        netlist.attach(net, cell, where, "cell_substrate")
