"""Lumped substrate network of a drawn cell, after the SPICE substrate model of *Contributions to Substrate Noise
due to Supply Coupling and Pin Parasitics*, section 3.1.3."""
from . import gds
from .gds import LayoutError

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
LAYER_NAMES = {ACTIV: "Activ", GATPOLY: "GatPoly", PSD: "pSD", NWELL: "NWell"}

# epi layer, SG13G2 Process Specification figure 1.1.2
EPI_RHO = 20e4          # ohm um (20 ohm cm)
EPI_T = 3.75            # um
EPI_SHEET = EPI_RHO / EPI_T

# n-well tie, the kit's ntap1 pcell (ntap1_raspec, ntap1_rpspec): R = (raspec / area) || (rpspec / perimeter)
NTAP_RASPEC = 980.0     # ohm um2 (0.980n ohm m2)
NTAP_RPSPEC = 980.0     # ohm um (0.980m ohm m)


def vertical(area, perimeter):
    """Equations 3.1 to 3.3: R_bulk = (rho t / area) || (rho / perimeter)."""
    return parallel(EPI_RHO * EPI_T / area, EPI_RHO / perimeter)


def lateral(length, width):
    """Equation 3.4: R = R_sheet L / W, W the mean width of the two facing contacts."""
    return EPI_SHEET * length / width


def well_tie(area, perimeter):
    return parallel(NTAP_RASPEC / area, NTAP_RPSPEC / perimeter)


def parallel(*values):
    return 1.0 / sum(1.0 / value for value in values)


class Grid:
    """The layers on one grid of every edge's coordinate; each cell is wholly in or out of each layer."""

    def __init__(self, shapes):
        boxes = [box for layer in shapes.values() for box in layer]
        self.xs = sorted({v for box in boxes for v in (box[0], box[2])})
        self.ys = sorted({v for box in boxes for v in (box[1], box[3])})
        xi = {x: i for i, x in enumerate(self.xs)}
        yi = {y: i for i, y in enumerate(self.ys)}
        self.cover = {}
        for key, layer in shapes.items():
            cells = set()
            for x1, y1, x2, y2 in layer:
                for i in range(xi[x1], xi[x2]):
                    for j in range(yi[y1], yi[y2]):
                        cells.add((i, j))
            self.cover[key] = cells

    def size(self, cell):
        i, j = cell
        return self.xs[i + 1] - self.xs[i], self.ys[j + 1] - self.ys[j]

    def locate(self, x, y):
        for i in range(len(self.xs) - 1):
            if self.xs[i] <= x < self.xs[i + 1]:
                for j in range(len(self.ys) - 1):
                    if self.ys[j] <= y < self.ys[j + 1]:
                        return i, j
        return None

    def components(self, key):
        left, found = set(self.cover[key]), []
        while left:
            stack, part = [left.pop()], set()
            while stack:
                i, j = stack.pop()
                part.add((i, j))
                for near in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                    if near in left:
                        left.remove(near)
                        stack.append(near)
            found.append(part)
        return found

    def measure(self, part):
        area = perimeter = 0.0
        for i, j in part:
            width, height = self.size((i, j))
            area += width * height
            for near, edge in (((i + 1, j), height), ((i - 1, j), height), ((i, j + 1), width), ((i, j - 1), width)):
                if near not in part:
                    perimeter += edge
        box = (min(self.xs[i] for i, _ in part), min(self.ys[j] for _, j in part),
               max(self.xs[i + 1] for i, _ in part), max(self.ys[j + 1] for _, j in part))
        return area, perimeter, box


class Region:
    def __init__(self, kind, cells, area, perimeter, box):
        self.kind, self.cells, self.area, self.perimeter, self.box = kind, cells, area, perimeter, box
        self.node, self.well, self.pieces = None, None, []

    def where(self):
        return f"({self.box[0]:g}, {self.box[1]:g}) to ({self.box[2]:g}, {self.box[3]:g}) um"


def facing(device, tie):
    """Gap and mean facing width of a device's box and a tie's box that face each other across x or y, or None.
    The tie's width is counted within the device's own span widened by the gap on each side."""
    dx1, dy1, dx2, dy2 = device
    tx1, ty1, tx2, ty2 = tie
    if min(dx2, tx2) - max(dx1, tx1) > 0:
        gap = max(ty1 - dy2, dy1 - ty2)
        own, other = dx2 - dx1, min(tx2, dx2 + gap) - max(tx1, dx1 - gap)
    elif min(dy2, ty2) - max(dy1, ty1) > 0:
        gap = max(tx1 - dx2, dx1 - tx2)
        own, other = dy2 - dy1, min(ty2, dy2 + gap) - max(ty1, dy1 - gap)
    else:
        return None
    if gap <= 0:
        return None
    return gap, (own + other) / 2


class Network:
    def __init__(self, cell, shapes):
        self.cell = cell
        if not shapes.get(ACTIV):
            raise LayoutError(f"cell {cell}: no Activ (1/0) shapes, so no device or tie to model")
        self.grid = Grid({key: shapes.get(key, []) for key in LAYER_NAMES})
        self.regions = self.classify(shapes[ACTIV])
        self.wells = self.group_wells()
        self.resistors = []
        self.build()

    def classify(self, activ):
        grid, regions = self.grid, []
        for part in grid.components(ACTIV):
            gate = bool(part & grid.cover[GATPOLY])
            well = part <= grid.cover[NWELL]
            outside = not part & grid.cover[NWELL]
            plus = part <= grid.cover[PSD]
            minus = not part & grid.cover[PSD]
            kind = None
            if gate and well and plus:
                kind = "pmos"
            elif gate and outside and minus:
                kind = "nmos"
            elif not gate and outside and plus:
                kind = "ptap"
            elif not gate and well and minus:
                kind = "ntap"
            region = Region(kind, part, *grid.measure(part))
            if kind is None:
                raise LayoutError(f"cell {self.cell}: Activ at {region.where()} is neither a MOS (gate over N+ "
                                  f"outside NWell or P+ inside it) nor a tie (P+ outside NWell or N+ inside it)")
            if not gate:
                region.pieces = [box for box in activ if grid.locate((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
                                 in part]
                region.pieces = [box for box in region.pieces if not any(
                    other != box and other[0] <= box[0] and other[1] <= box[1] and other[2] >= box[2]
                    and other[3] >= box[3] for other in region.pieces)]
            regions.append(region)
        return sorted(regions, key=lambda r: (r.kind, r.box[1], r.box[0]))

    def group_wells(self):
        wells = []
        for part in self.grid.components(NWELL):
            members = [r for r in self.regions if r.kind in ("pmos", "ntap") and r.cells <= part]
            if not members:
                continue
            area, perimeter, box = self.grid.measure(part)
            well = Region("nwell", part, area, perimeter, box)
            for member in members:
                member.well = well
            if not any(m.kind == "ntap" for m in members):
                raise LayoutError(f"cell {self.cell}: the n-well at {well.where()} holds a PMOS but no n-well tie")
            wells.append(well)
        return wells

    def of(self, kind):
        return [r for r in self.regions if r.kind == kind]

    def build(self):
        devices, ties = self.of("nmos"), self.of("ptap")
        if devices and not ties:
            raise LayoutError(f"cell {self.cell}: {len(devices)} NMOS area(s) but no substrate tie (P+ Activ "
                              f"outside NWell)")
        # the kit gives no sheet resistance for the n-well, so each well is one node behind its ties
        for index, well in enumerate(self.wells, 1):
            well.node = f"sb_w{index}"
            for tie in self.of("ntap"):
                if tie.well is well:
                    self.add(well.node, "VNW", well_tie(tie.area, tie.perimeter), "well tie")
        # the bulk under the epi is one node: 50 ohm cm over 750 um is about 0.67 kohm/sq, small beside the
        # epi's own vertical resistances (SG13G2 Process Specification figure 1.1.2)
        for tie in ties:
            tie.node = "VSUB"
            self.add("VSUB", "sb_deep", vertical(tie.area, tie.perimeter), "tie vertical")
        for index, device in enumerate(devices, 1):
            device.node = f"sb_n{index}"
            self.add(device.node, "sb_deep", vertical(device.area, device.perimeter), "vertical")
            count = 0
            for tie in ties:
                for piece in tie.pieces:
                    face = facing(device.box, piece)
                    if face:
                        self.add(device.node, "VSUB", lateral(*face), "lateral")
                        count += 1
            if not count:
                raise LayoutError(f"cell {self.cell}: no substrate tie faces the NMOS area at {device.where()}")
        for device in self.of("pmos"):
            device.node = device.well.node

    def add(self, a, b, ohms, role):
        self.resistors.append((a, b, ohms, role))

    def nodes(self):
        return sorted({n for a, b, _, _ in self.resistors for n in (a, b)} - {"VSUB", "VNW"})

    def resistance(self, node, ground):
        """DC resistance from a node to a port, by nodal analysis of the network."""
        names = sorted({n for a, b, _, _ in self.resistors for n in (a, b)} - {ground})
        index = {n: i for i, n in enumerate(names)}
        size = len(names)
        matrix = [[0.0] * size for _ in range(size)]
        for a, b, ohms, _ in self.resistors:
            g = 1.0 / ohms
            for x, y in ((a, b), (b, a)):
                if x in index:
                    matrix[index[x]][index[x]] += g
                    if y in index:
                        matrix[index[x]][index[y]] -= g
        # nodes on no path to the ground port keep a tiny leak so the solve stays regular
        for i in range(size):
            matrix[i][i] += 1e-15
        rhs = [0.0] * size
        rhs[index[node]] = 1.0
        return solve(matrix, rhs)[index[node]]

    def subckt(self, name):
        ports = ["VSUB", "VNW"] + self.nodes()
        ports = [p for p in ports if p != "sb_deep"]
        lines = [f".subckt {name} " + " ".join(ports)]
        for number, (a, b, ohms, role) in enumerate(self.resistors, 1):
            lines.append(f"r{number} {a} {b} {ohms:.6g}")
        lines.append(f".ends {name}")
        return ports, "\n".join(lines) + "\n"


def solve(matrix, rhs):
    size = len(rhs)
    rows = [row[:] + [value] for row, value in zip(matrix, rhs)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(column + 1, size):
            factor = rows[r][column] / rows[column][column]
            if factor:
                for c in range(column, size + 1):
                    rows[r][c] -= factor * rows[column][c]
    result = [0.0] * size
    for r in range(size - 1, -1, -1):
        result[r] = (rows[r][size] - sum(rows[r][c] * result[c] for c in range(r + 1, size))) / rows[r][r]
    return result


def from_layout(path, cell=None):
    name, shapes = gds.flatten(path, list(LAYER_NAMES), cell)
    if not any(shapes.values()):
        raise LayoutError(f"{path}: cell {name} is empty on Activ, GatPoly, pSD and NWell")
    return Network(name, shapes)
