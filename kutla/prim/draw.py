import math

import klayout.db as db


def snap(kit, value):
    """Round down to the manufacturing grid, in dbu."""
    grid = kit.nm("grid")
    return int(math.floor(value / grid)) * grid


def snap_up(kit, value):
    grid = kit.nm("grid")
    return int(math.ceil(value / grid)) * grid


def to_dbu(kit, value_um):
    return int(round(value_um / kit.dbu))


def on_grid(kit, value_um):
    grid = kit.rule("grid")
    return abs(value_um / grid - round(value_um / grid)) < 1e-6


def rect(cell, role, x0, y0, x1, y1):
    kit = cell.kit
    layer = cell.layout.layer(*kit.layer(role))
    box = db.Box(int(x0), int(y0), int(x1), int(y1))
    cell.top.shapes(layer).insert(box)
    return box


def polygon(cell, role, poly):
    layer = cell.layout.layer(*cell.kit.layer(role))
    cell.top.shapes(layer).insert(poly)


def cut_positions(lo, hi, size, space, grid):
    """Centred cuts of one size in the span [lo, hi]; at least one."""
    span = hi - lo
    count = max(1, (span - size) // (size + space) + 1)
    used = count * size + (count - 1) * space
    start = lo + ((span - used) // 2) // grid * grid
    return [start + k * (size + space) for k in range(count)]


def cuts(cell, role, box, size, space):
    """Fill a box with square cuts, centred both ways."""
    grid = cell.kit.nm("grid")
    xs = cut_positions(box.left, box.right, size, space, grid)
    ys = cut_positions(box.bottom, box.top, size, space, grid)
    for x in xs:
        for y in ys:
            rect(cell, role, x, y, x + size, y + size)
    return len(xs) * len(ys)


def label(cell, role, box, text):
    kit = cell.kit
    pins = kit.pin_layers[role]
    layout = cell.layout
    cell.top.shapes(layout.layer(*pins["pin"])).insert(box)
    center = box.center()
    cell.top.shapes(layout.layer(*pins["label"])).insert(db.Text(text, db.Trans(center.x, center.y)))
