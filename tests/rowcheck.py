import functools
import re

import klayout.db as db

OUTLINE = (236, 0)
NUMBER = re.compile(r"-?[0-9]+")
LAYER = re.compile(r"([0-9]+)/([0-9]+)")


def parse_rules(text):
    values = {}
    layers = {}
    seen = set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != 3 or not all(fields):
            raise ValueError(f"rules line {number} not parsed: {line!r}")
        name, value, _ = fields
        if name in seen:
            raise ValueError(f"rules line {number} repeats {name}")
        seen.add(name)

        if name.startswith("layer."):
            match = LAYER.fullmatch(value)
            if not match:
                raise ValueError(f"rules line {number} has no layer/datatype: {line!r}")
            layers[name[len("layer."):]] = (int(match[1]), int(match[2]))
        elif NUMBER.fullmatch(value):
            values[name] = int(value)
        else:
            raise ValueError(f"rules line {number} has no integer value: {line!r}")
    return values, layers


@functools.lru_cache(maxsize=None)
def load(path):
    layout = db.Layout()
    layout.read(str(path))
    if abs(layout.dbu - 0.001) > 1e-9:
        raise ValueError(f"{path}: dbu {layout.dbu}, expected 0.001")
    return layout


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def boxes(region):
    return sorted(
        (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) if p.is_box() else str(p)
        for p in region.each()
    )


def bands(region, x0, x1):
    # y spans where the region covers x0..x1 without a gap; a connected gap
    # polygon projects onto one y interval, so its bbox is exact
    if region.is_empty():
        return []
    box = region.bbox()
    spans = [(box.bottom, box.top)]
    for gap in (db.Region(db.Box(x0, box.bottom, x1, box.top)) - region).each():
        low, high = gap.bbox().bottom, gap.bbox().top
        cut = []
        for bottom, top in spans:
            if bottom < min(top, low):
                cut.append((bottom, min(top, low)))
            if max(bottom, high) < top:
                cut.append((max(bottom, high), top))
        spans = cut
    return spans


def x_extent(region):
    box = region.bbox()
    return (box.left, box.right) if not region.is_empty() else None


def measure(path, cell_name, layers):
    layout = load(path)
    if not layout.has_cell(cell_name):
        raise LookupError(f"{path} has no cell {cell_name}")
    cell = layout.cell(cell_name)

    def get(name):
        return shapes(layout, cell, layers[name])

    # kit cells carry the 236/0 outline, ours the prBoundary
    outline = shapes(layout, cell, OUTLINE)
    if outline.is_empty():
        outline = get("prBoundary")
    if outline.count() != 1 or not outline.is_box():
        raise LookupError(f"{cell_name}: outline is not one box: {boxes(outline)}")
    box = outline.bbox()
    width = box.width()

    measured = {
        ("outline", "origin"): (box.left, box.bottom),
        ("outline", "height"): box.height(),
        ("outline", "width"): width,
        ("areaid.standardc", "boxes"): boxes(get("areaid.standardc")),
    }
    for name in ("met1", "li1", "nsdm", "psdm", "hvtp"):
        region = get(name)
        measured[(name, "bands")] = bands(region, 0, width)
        measured[(name, "x extent")] = x_extent(region)

    nwell = get("nwell")
    measured[("nwell", "bands")] = bands(nwell, nwell.bbox().left, nwell.bbox().right)
    measured[("nwell", "x extent")] = x_extent(nwell)

    # rail contacts are the mcon squares centred inside a li1 rail
    li_bands = measured[("li1", "bands")]
    centres = []
    for polygon in get("mcon").each():
        centre = polygon.bbox().center()
        if any(bottom <= centre.y <= top for bottom, top in li_bands):
            centres.append((centre.x, centre.y))
    measured[("mcon", "rail centres")] = sorted(centres)
    return measured


def expected(values, width):
    height = values["row.height"]
    met1 = values["row.rail_met1_half"]
    li = values["row.rail_li_half"]
    pitch = values["row.rail_mcon_pitch"]
    side = values["row.nwell_side"]
    site = values["row.site"]

    table = {
        ("outline", "origin"): (0, 0),
        ("outline", "height"): height,
        ("outline", "width"): max(1, round(width / site)) * site,
        ("areaid.standardc", "boxes"): [(0, 0, width, height)],
        ("met1", "bands"): [(-met1, met1), (height - met1, height + met1)],
        ("li1", "bands"): [(-li, li), (height - li, height + li)],
        ("mcon", "rail centres"): sorted(
            (pitch // 2 + pitch * i, y) for y in (0, height) for i in range(width // pitch)
        ),
        ("nwell", "bands"): [(values["row.nwell_y0"], values["row.nwell_y1"])],
        ("nwell", "x extent"): (-side, width + side),
    }
    for name in ("nsdm", "psdm", "hvtp"):
        table[(name, "bands")] = [(values[f"row.{name}_y0"], values[f"row.{name}_y1"])]
    for name in ("met1", "li1", "nsdm", "psdm", "hvtp"):
        table[(name, "x extent")] = (0, width)
    return table


def compare(cell_name, measured, table):
    return [
        f"{cell_name} {layer} {quantity}: measured {measured.get((layer, quantity))}, table {value}"
        for (layer, quantity), value in table.items()
        if measured.get((layer, quantity)) != value
    ]
