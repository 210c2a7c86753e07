"""A small GDSII stream reader and writer: boxes of one cell, flattened, on the layers asked for."""
import math
import struct

HEADER, BGNLIB, LIBNAME, UNITS, ENDLIB, BGNSTR, STRNAME, ENDSTR = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05, 0x06, 0x07
BOUNDARY, PATH, SREF, AREF, TEXT, LAYER, DATATYPE, WIDTH, XY, ENDEL = range(0x08, 0x12)
SNAME, COLROW, NODE, STRANS, MAG, ANGLE, PATHTYPE, BOX = 0x12, 0x13, 0x15, 0x1A, 0x1B, 0x1C, 0x21, 0x2D
ELEMENTS = (BOUNDARY, PATH, SREF, AREF, TEXT, NODE, BOX)


class LayoutError(Exception):
    pass


def real8(data):
    """GDSII eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa."""
    sign = -1 if data[0] & 0x80 else 1
    exponent = (data[0] & 0x7F) - 64
    mantissa = int.from_bytes(data[1:8], "big") / 2 ** 56
    return sign * mantissa * 16.0 ** exponent


def to_real8(value):
    if value == 0:
        return bytes(8)
    sign = 0x80 if value < 0 else 0
    value = abs(value)
    exponent = 0
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    mantissa = int(round(value * 2 ** 56))
    if mantissa >= 2 ** 56:
        mantissa //= 16
        exponent += 1
    return bytes([sign | (exponent + 64)]) + mantissa.to_bytes(7, "big")


def records(data):
    position = 0
    while position + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[position:position + 3])
        if length < 4 or position + length > len(data):
            raise LayoutError(f"broken record at byte {position}")
        yield kind, data[position + 4:position + length]
        position += length
        if kind == ENDLIB:
            return
    raise LayoutError("the stream ends without ENDLIB")


def parse(path):
    """Structures of a GDSII file as {name: [element dicts]}, and the database unit in um."""
    try:
        with open(path, "rb") as fh:
            data = fh.read()
    except OSError as error:
        raise LayoutError(f"{path}: cannot read: {error.strerror}") from None
    if len(data) < 6 or struct.unpack(">HB", data[:3]) != (6, HEADER):
        raise LayoutError(f"{path}: not a GDSII layout (no HEADER record at the start)")
    structures, unit, current, element = {}, None, None, None
    try:
        for kind, body in records(data):
            if kind == UNITS:
                unit = real8(body[8:16]) * 1e6
            elif kind == BGNSTR:
                current = []
            elif kind == STRNAME:
                structures[body.rstrip(b"\0").decode("ascii", "replace")] = current
            elif kind == ENDSTR:
                current = None
            elif kind in ELEMENTS:
                element = {"kind": kind}
            elif element is not None:
                if kind == LAYER:
                    element["layer"] = struct.unpack(">h", body)[0]
                elif kind in (DATATYPE, 0x2E):
                    element["datatype"] = struct.unpack(">h", body)[0]
                elif kind == XY:
                    values = struct.unpack(f">{len(body) // 4}i", body)
                    element["xy"] = list(zip(values[0::2], values[1::2]))
                elif kind == SNAME:
                    element["sname"] = body.rstrip(b"\0").decode("ascii", "replace")
                elif kind == STRANS:
                    element["reflect"] = bool(body[0] & 0x80)
                elif kind == MAG:
                    element["mag"] = real8(body)
                elif kind == ANGLE:
                    element["angle"] = real8(body)
                elif kind == COLROW:
                    element["colrow"] = struct.unpack(">hh", body)
                elif kind == WIDTH:
                    element["width"] = struct.unpack(">i", body)[0]
                elif kind == PATHTYPE:
                    element["pathtype"] = struct.unpack(">h", body)[0]
                elif kind == ENDEL:
                    if current is None:
                        raise LayoutError(f"{path}: an element outside any structure")
                    current.append(element)
                    element = None
    except (struct.error, IndexError) as error:
        raise LayoutError(f"{path}: malformed GDSII record ({error})") from None
    if unit is None:
        raise LayoutError(f"{path}: no UNITS record")
    return structures, unit


def top_cells(structures):
    used = {e["sname"] for elements in structures.values() for e in elements if "sname" in e}
    # klayout keeps its pcell context in a cell of its own
    return [name for name in structures if name not in used and name != "$$$CONTEXT_INFO$$$"]


def transform(point, origin, reflect, angle, mag):
    x, y = point
    if reflect:
        y = -y
    turn = math.radians(angle)
    cos, sin = round(math.cos(turn), 12), round(math.sin(turn), 12)
    return (origin[0] + mag * (x * cos - y * sin), origin[1] + mag * (x * sin + y * cos))


def rectangles(polygon):
    """A Manhattan polygon split into boxes by horizontal slabs; None if it has slanted edges."""
    points = polygon[:-1] if polygon[0] == polygon[-1] else polygon
    edges = list(zip(points, points[1:] + points[:1]))
    if any(a[0] != b[0] and a[1] != b[1] for a, b in edges):
        return None
    verticals = [(a[0], min(a[1], b[1]), max(a[1], b[1])) for a, b in edges if a[0] == b[0] and a[1] != b[1]]
    ys = sorted({y for _, low, high in verticals for y in (low, high)})
    boxes = []
    for low, high in zip(ys, ys[1:]):
        middle = (low + high) / 2
        xs = sorted(x for x, y1, y2 in verticals if y1 < middle < y2)
        for left, right in zip(xs[0::2], xs[1::2]):
            boxes.append((left, low, right, high))
    return boxes


def flatten(path, layers, cell=None):
    """Boxes in um, {(layer, datatype): [(x1, y1, x2, y2)]}, of one cell with its instances flattened."""
    structures, unit = parse(path)
    if not structures:
        raise LayoutError(f"{path}: the layout holds no cell")
    if cell is None:
        tops = top_cells(structures)
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells ({', '.join(tops)}); name the cell")
        cell = tops[0]
    if cell not in structures:
        raise LayoutError(f"{path}: no cell named {cell}")
    shapes = {key: [] for key in layers}

    def walk(name, place, depth):
        if depth > 50:
            raise LayoutError(f"{path}: cell {name} nests too deep (a cycle?)")
        for element in structures[name]:
            kind = element["kind"]
            if kind in (SREF, AREF):
                child = element.get("sname")
                if child not in structures:
                    raise LayoutError(f"{path}: cell {name} places a missing cell {child}")
                reflect, angle, mag = element.get("reflect", False), element.get("angle", 0.0), element.get("mag", 1.0)
                origins = [element["xy"][0]]
                if kind == AREF:
                    columns, rows = element["colrow"]
                    (x0, y0), (xc, yc), (xr, yr) = element["xy"][:3]
                    origins = [(x0 + (xc - x0) * i / columns + (xr - x0) * j / rows,
                                y0 + (yc - y0) * i / columns + (yr - y0) * j / rows)
                               for i in range(columns) for j in range(rows)]
                for origin in origins:
                    walk(child, lambda p, o=origin, r=reflect, a=angle, m=mag: place(transform(p, o, r, a, m)),
                         depth + 1)
                continue
            key = (element.get("layer"), element.get("datatype", 0))
            if key not in shapes or kind not in (BOUNDARY, BOX, PATH):
                continue
            points = [place(p) for p in element["xy"]]
            if kind == PATH:
                half = element.get("width", 0) / 2
                extend = half if element.get("pathtype", 0) == 2 else 0
                for a, b in zip(points, points[1:]):
                    if a[0] != b[0] and a[1] != b[1]:
                        raise LayoutError(f"{path}: a slanted path on layer {key[0]}/{key[1]}")
                    x1, x2 = sorted((a[0], b[0]))
                    y1, y2 = sorted((a[1], b[1]))
                    grow_x = extend if a[1] == b[1] else half
                    grow_y = extend if a[0] == b[0] else half
                    shapes[key].append((x1 - grow_x, y1 - grow_y, x2 + grow_x, y2 + grow_y))
                continue
            boxes = rectangles([(round(x), round(y)) for x, y in points])
            if boxes is None:
                raise LayoutError(f"{path}: a slanted polygon on layer {key[0]}/{key[1]} in cell {name}")
            shapes[key].extend(boxes)

    walk(cell, lambda p: p, 0)
    scaled = {key: [tuple(round(v * unit, 6) for v in box) for box in boxes] for key, boxes in shapes.items()}
    return cell, scaled


def write(path, cell, shapes, unit=0.001):
    """One cell of boxes, {(layer, datatype): [(x1, y1, x2, y2) in um]}; for test layouts."""
    def record(kind, body=b"", datatype=0):
        return struct.pack(">HBB", len(body) + 4, kind, datatype) + body

    def name(text):
        raw = text.encode("ascii")
        return raw + b"\0" * (len(raw) % 2)

    stamp = struct.pack(">12h", *([2026, 1, 1, 0, 0, 0] * 2))
    out = [record(HEADER, struct.pack(">h", 600), 2), record(BGNLIB, stamp, 2), record(LIBNAME, name("LIB"), 6),
           record(UNITS, to_real8(unit) + to_real8(unit * 1e-6), 5), record(BGNSTR, stamp, 2),
           record(STRNAME, name(cell), 6)]
    for (layer, datatype), boxes in shapes.items():
        for x1, y1, x2, y2 in boxes:
            corners = [(x1, y1), (x2, y1), (x2, y2), (x1, y2), (x1, y1)]
            xy = b"".join(struct.pack(">ii", round(x / unit), round(y / unit)) for x, y in corners)
            out += [record(BOUNDARY), record(LAYER, struct.pack(">h", layer), 2),
                    record(DATATYPE, struct.pack(">h", datatype), 2), record(XY, xy, 3), record(ENDEL)]
    out += [record(ENDSTR), record(ENDLIB)]
    with open(path, "wb") as fh:
        fh.write(b"".join(out))
