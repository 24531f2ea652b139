import math
import numbers
import re

from kutla.kits import KitError
from kutla.prim.cell import Device, Port, new_cell
from kutla.prim.draw import label, rect, to_dbu
from kutla.prim.mos import size_tag

BOTTOM = "bot"
DUMMY = "dummy"
TRIM = "trim"
MAX_SIDE = 30.0           # um, largest unit side we draw
MAX_CAPACITORS = 16
MAX_SLOTS = 256           # one for every unit and every trim unit, without the dummy ring
SPACE = 1.0               # um between top-plate tracks of different capacitors, and between their buses
BUS = 2.0                 # um, shortest top-plate bus
RAIL = 1.0                # um, width of the bottom-plate bus and least gap from the units to the top-plate buses


# DRAWN VALUE

def mim_parameters(kit):
    try:
        mim = kit.extra["mim"]
        return kit.model("mim"), mim["ca"], mim.get("dw", 0.0), mim.get("cp", 0.0)
    except (KeyError, KitError):
        raise KitError(f"kit {kit.name} has no MIM capacitor") from None


def capacitance(kit, w, l):
    """Drawn capacitance in fF of one capm rectangle of W x L um, from the kit's model parameters."""
    _, ca, dw, cp = mim_parameters(kit)
    return ca * (w + dw) * (l + dw) + cp * 2 * (w + l)


def contact_span(kit):
    """Side in dbu of the 2 x 2 cap_via contact of every unit."""
    return 2 * kit.nm("cap_via_size") + kit.nm("cap_via_space")


def least_side(kit):
    """Shortest capm side in dbu that holds the unit's contact."""
    return max(kit.nm("capm_width"), contact_span(kit) + 2 * kit.nm("capm_enclose_cap_via"))


def unit_range(kit):
    low = least_side(kit) * kit.dbu
    return capacitance(kit, low, low), capacitance(kit, MAX_SIDE, MAX_SIDE)


def unit_side(kit, unit):
    """Side in dbu of the square unit whose drawn value is nearest the request."""
    grid = kit.nm("grid")
    if unit == "min":
        return least_side(kit)
    low, high = unit_range(kit)
    if (not isinstance(unit, numbers.Real) or isinstance(unit, bool) or not math.isfinite(unit)
            or not low <= unit <= high):
        raise KitError(f"--unit must be min or a capacitance from {low:.3f} to {high:.1f} fF, not {unit!r}")
    _, ca, dw, cp = mim_parameters(kit)
    # ca s^2 + (2 ca dw + 4 cp) s + ca dw^2 - C = 0
    b = 2 * ca * dw + 4 * cp
    side = (-b + math.sqrt(b * b - 4 * ca * (ca * dw * dw - unit))) / (2 * ca)
    below = max(least_side(kit), int(side / kit.dbu) // grid * grid)
    candidates = [below, min(below + grid, to_dbu(kit, MAX_SIDE))]
    return min(candidates, key=lambda value: abs(_square(kit, value) - unit))


def _square(kit, side):
    size = side * kit.dbu
    return capacitance(kit, size, size)


def trim_length(kit, side, fraction):
    """Length in dbu of the trim unit, of full width `side`, whose value is `fraction` of a unit."""
    grid = kit.nm("grid")
    width = side * kit.dbu
    target = fraction * _square(kit, side)
    # value is linear in the length
    slope = capacitance(kit, width, 1.0) - capacitance(kit, width, 0.0)
    exact = (target - capacitance(kit, width, 0.0)) / slope
    below = int(exact / kit.dbu) // grid * grid
    return min((below, below + grid), key=lambda value: abs(capacitance(kit, width, value * kit.dbu) - target))


# ARGUMENTS

def check_weights(kit, weights, side):
    """Trim length in dbu of every capacitor whose weight has a fractional part, by capacitor index."""
    allowed = (f"a list of 1 to {MAX_CAPACITORS} numbers, each at least 1, whose units and trim units "
               f"(one for each fractional part) come to at most {MAX_SLOTS}")
    if (not isinstance(weights, (list, tuple)) or not 1 <= len(weights) <= MAX_CAPACITORS
            or any(not isinstance(weight, numbers.Real) or isinstance(weight, bool)
                   or not math.isfinite(weight) or weight < 1 for weight in weights)):
        raise KitError(f"--weights must be {allowed}, not {weights!r}")
    fractional = [index for index, weight in enumerate(weights) if weight != math.floor(weight)]
    slots = sum(math.floor(weight) for weight in weights) + len(fractional)
    if slots > MAX_SLOTS:
        raise KitError(f"--weights must be {allowed}, not {list(weights)!r}")
    trims = {}
    shortest = least_side(kit)
    for index in fractional:
        fraction = weights[index] - math.floor(weights[index])
        length = trim_length(kit, side, fraction)
        if length < shortest:
            least = capacitance(kit, side * kit.dbu, shortest * kit.dbu) / _square(kit, side)
            raise KitError(f"--weights fraction {fraction:.3g} of {weights[index]:g} would need a trim unit shorter "
                           f"than the least capm side of {round(shortest * kit.dbu, 4):g} um: fractions from "
                           f"{least:.3f} to 1 are allowed at this unit")
        trims[index] = length
    return trims


def trim_order(trims):
    """Capacitors in the order they take the trim slots. Two trims of one length are taken
    one after the other, so that they land on a mirrored pair of slots."""
    order, waiting = [], {}
    for index in sorted(trims):
        length = trims[index]
        if length in waiting:
            order += [waiting.pop(length), index]
        else:
            waiting[length] = index
    return order + sorted(waiting.values())


# PLACEMENT

def grid_shape(slots):
    columns = math.ceil(math.sqrt(slots))
    return math.ceil(slots / columns), columns


def trim_slots(rows, columns, count):
    """The outermost slots of the grid in point-mirrored pairs, starting at the last corner.
    A pair of trims takes no slot from the pairs of the whole units, so their centroids stay
    where they were, and two trims of one length mirror each other."""
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2
    outermost = sorted(((row, column) for row in range(rows) for column in range(columns)),
                       key=lambda slot: (-math.hypot(slot[0] - centre_row, slot[1] - centre_column), -slot[0], -slot[1]))
    chosen = []
    for slot in outermost:
        if len(chosen) == count:
            break
        if slot in chosen:
            continue
        chosen.append(slot)
        partner = (rows - 1 - slot[0], columns - 1 - slot[1])
        if partner != slot and len(chosen) < count:
            chosen.append(partner)
    return chosen


def owner_index(owner):
    """Capacitor index of a slot's owner, or None for a dummy."""
    if owner == DUMMY:
        return None
    return owner[1] if isinstance(owner, tuple) else owner


def place(counts, rows, columns, trims=()):
    """Capacitor index, DUMMY or (TRIM, capacitor index) for every (row, column) of the grid.

    Point-mirrored pairs of slots keep each capacitor's centroid at the centre. A capacitor
    with an odd count takes a slot without a partner, or shares the nearest pair with another.
    """
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2

    # Slots are taken in bands of mirrored rows from the middle outwards, so that each
    # capacitor spans few rows and needs few tracks. Its routing then grows with its units.
    def order(slot):
        row, column = slot
        return int(abs(row - centre_row)), abs(column - centre_column), abs(row - centre_row), slot

    def distance(slot):
        return math.hypot(slot[0] - centre_row, slot[1] - centre_column)

    def mirror(slot):
        return rows - 1 - slot[0], columns - 1 - slot[1]

    placed = {}
    for slot, index in zip(trim_slots(rows, columns, len(trims)), trims):
        placed[slot] = (TRIM, index)
    free = sorted(((row, column) for row in range(rows) for column in range(columns)
                   if (row, column) not in placed), key=order)
    pairs, singles, seen = [], [], set()
    for slot in free:
        if slot in seen:
            continue
        seen.add(slot)
        partner = mirror(slot)
        if partner != slot and partner not in placed and partner not in seen:
            seen.add(partner)
            pairs.append((slot, partner))
        else:
            singles.append(slot)

    need = list(counts)
    dummies = len(free) - sum(counts)
    smallest_first = sorted(range(len(counts)), key=lambda index: (counts[index], index))

    def give(slot, owner):
        nonlocal dummies
        placed[slot] = owner
        if owner == DUMMY:
            dummies -= 1
        else:
            need[owner] -= 1

    # ODD COUNTS
    # Each takes the nearest lone slot or half of the nearest pair, smallest capacitor first
    # because its centroid moves most. A last odd capacitor without a dummy to share with
    # must take a lone slot.
    odd = [index for index in smallest_first if counts[index] % 2]
    while odd:
        split = pairs and (len(odd) > 1 or dummies > 0)
        if singles and (not split or distance(singles[0]) <= distance(pairs[0][0])):
            give(singles.pop(0), odd.pop(0))
            continue
        first, second = pairs.pop(0)
        give(first, odd.pop(0))
        give(second, odd.pop(0) if odd else DUMMY)

    # LONE SLOTS LEFT
    while singles and dummies:
        give(singles.pop(), DUMMY)
    while singles:
        largest = max(range(len(need)), key=lambda index: (need[index], -index))
        give(singles.pop(0), largest)
        give(singles.pop(0), largest)

    # PAIRS, OUTERMOST TO DUMMIES
    while dummies:
        for slot in pairs.pop():
            give(slot, DUMMY)
    for pair in pairs:
        owner = next(index for index in smallest_first if need[index] > 0)
        for slot in pair:
            give(slot, owner)
    return placed


# LAYOUT

class Geometry:
    """Pitches of the unit grid, in dbu."""

    def __init__(self, kit, side, tracks):
        self.side = side
        self.track_wire = max(kit.nm("plate_width"), kit.nm("top_via_size") + 2 * kit.nm("plate_enclose_top_via_one"))
        self.wire = max(self.track_wire, kit.nm("top_width"), kit.nm("top_via_size") + 2 * kit.nm("top_enclose_top_via"))

        # Tracks and buses of different capacitors are kept further apart than the rules ask,
        # because their sidewall coupling adds to each capacitor in the extracted netlist.
        # Buses run side by side along the whole array, so they keep twice the top metal's
        # wide spacing where that is more than SPACE.
        wide_space = max(kit.nm("plate_wide_space"), kit.nm("top_wide_space"))
        self.track_pitch = self.track_wire + max(wide_space, to_dbu(kit, SPACE))
        self.bus_pitch = self.wire + max(2 * kit.nm("top_wide_space"), to_dbu(kit, SPACE))

        # bottom plate reaches below each unit far enough to hold a dummy's top_via
        self.plate_around = kit.nm("plate_enclose_capm")
        self.plate_below = max(self.plate_around, kit.nm("capm_space_top_via") + kit.nm("top_via_size")
                               + kit.nm("plate_enclose_top_via_one"))

        # The outer tracks keep at least the wide spacing from the plate strips above and
        # below, so that their coupling is close to that of the inner tracks.
        self.clear_top = max(kit.nm("capm_space_plate"), self.plate_below + wide_space)
        self.clear_bottom = max(kit.nm("capm_space_plate"), self.plate_around + wide_space)
        self.channel = self.clear_top + self.clear_bottom + (tracks - 1) * self.track_pitch + self.track_wire

        self.pad = contact_span(kit) + 2 * kit.nm("top_enclose_cap_via")
        self.pitch_x = max(side + kit.nm("capm_space"), max(self.pad, self.wire) + kit.nm("top_space"))
        self.pitch_y = side + self.channel

    def track(self, row_bottom, position):
        """Bottom and top of a track in the channel below a row whose units start at `row_bottom`;
        position 0 is nearest the row."""
        top = row_bottom - self.clear_top - position * self.track_pitch
        return top - self.track_wire, top


def _unit(cell, geometry, x, y, length):
    """One capm rectangle with its top-plate contact at the middle of its lower edge; returns the contact's pad."""
    kit = cell.kit
    grid = kit.nm("grid")
    side = geometry.side
    rect(cell, "capm", x, y, x + side, y + length)
    # Where extraction does not take the capm as a shield between the top-metal pad and the
    # bottom plate (Magic on SKY130), it adds the whole pad's overlap to every unit. A 2 x 2
    # contact keeps that small.
    size, space = kit.nm("cap_via_size"), kit.nm("cap_via_space")
    span = contact_span(kit)
    left = (x + (side - span) // 2) // grid * grid
    bottom = y + kit.nm("capm_enclose_cap_via")
    for column in range(2):
        for row in range(2):
            x0, y0 = left + column * (size + space), bottom + row * (size + space)
            rect(cell, "cap_via", x0, y0, x0 + size, y0 + size)
    enclose = kit.nm("top_enclose_cap_via")
    return rect(cell, "top", left - enclose, bottom - enclose, left + span + enclose, bottom + span + enclose)


def _top_via(cell, x_center, y_center):
    kit = cell.kit
    grid = kit.nm("grid")
    size = kit.nm("top_via_size")
    x0 = (x_center - size // 2) // grid * grid
    y0 = (y_center - size // 2) // grid * grid
    return rect(cell, "top_via", x0, y0, x0 + size, y0 + size)


def track_order(units):
    """Capacitors of one row, from the track nearest the row outwards: most units first, then
    port order. Every stub of a capacitor further out crosses the nearer tracks and couples to
    them, so the capacitor with most stubs goes nearest."""
    return sorted(units, key=lambda index: (-units[index], index))


def draw(cell, side, counts, placed, rows, columns, trims, ring):
    kit = cell.kit
    grid = kit.nm("grid")
    capacitors = len(counts)
    stubs = {}            # row -> capacitor -> units in the row
    for (row, _), owner in placed.items():
        if owner != DUMMY:
            index = owner_index(owner)
            stubs.setdefault(row, {}).setdefault(index, 0)
            stubs[row][index] += 1
    owners = {row: track_order(found) for row, found in stubs.items()}
    geometry = Geometry(kit, side, max(len(found) for found in owners.values()))
    model = kit.model("mim")
    half_wire = geometry.wire // 2

    slots = dict(placed)
    first_row, first_column = 0, 0
    if ring:
        first_row, first_column = -1, -1
        for row in range(-1, rows + 1):
            for column in range(-1, columns + 1):
                slots.setdefault((row, column), DUMMY)
    last_row = max(row for row, _ in slots)
    last_column = max(column for _, column in slots)

    def origin(row, column):
        return column * geometry.pitch_x, row * geometry.pitch_y

    devices = []
    unit_numbers = [0] * capacitors
    dummy_count = 0
    tracks = {}           # (row, capacitor) -> leftmost stub centre
    top_edges = []        # right edges of the top metal over the units
    rail = to_dbu(kit, RAIL)
    strip_left = origin(0, first_column)[0] - geometry.plate_around - rail
    strip_right = origin(0, last_column)[0] + side + geometry.plate_around

    # UNITS
    for (row, column), owner in sorted(slots.items()):
        x, y = origin(row, column)
        center = x + side // 2 // grid * grid
        trimmed = isinstance(owner, tuple)
        length = trims[owner[1]] if trimmed else side
        pad = _unit(cell, geometry, x, y, length)
        top_edges.append(max(pad.right, center + half_wire))
        if owner == DUMMY:
            # top plate tied to the bottom plate through a top_via just below the capm
            via_top = y - kit.nm("capm_space_top_via")
            via_bottom = via_top - kit.nm("top_via_size")
            _top_via(cell, center, (via_top + via_bottom) // 2)
            rect(cell, "top", center - half_wire, via_bottom - kit.nm("top_enclose_top_via"),
                 center + half_wire, pad.bottom + half_wire)
            dummy_count += 1
            devices.append(Device(f"D{dummy_count}", model, (BOTTOM, BOTTOM), round(side * kit.dbu, 4), round(side * kit.dbu, 4)))
            continue
        index = owner_index(owner)
        net = f"c{index + 1}"
        low, high = geometry.track(y, owners[row].index(index))
        via = _top_via(cell, center, (low + high) // 2)
        stub_bottom = min(low, via.bottom - kit.nm("top_enclose_top_via"))
        rect(cell, "top", center - half_wire, stub_bottom, center + half_wire, pad.bottom + half_wire)
        key = (row, index)
        tracks[key] = min(tracks.get(key, center), center)
        if trimmed:
            name = f"C{index + 1}_trim"
        else:
            unit_numbers[index] += 1
            name = f"C{index + 1}_{unit_numbers[index]}"
        devices.append(Device(name, model, (net, BOTTOM), round(side * kit.dbu, 4), round(length * kit.dbu, 4)))

    # BOTTOM PLATE STRIPS AND BUS
    strip_rows = range(first_row, last_row + 1)
    for row in strip_rows:
        _, y = origin(row, 0)
        rect(cell, "plate", strip_left, y - geometry.plate_below, strip_right, y + side + geometry.plate_around)
    bus_bottom = origin(first_row, 0)[1] - geometry.plate_below
    bus_top = origin(last_row, 0)[1] + side + geometry.plate_around
    bottom_box = rect(cell, "plate", strip_left, bus_bottom, strip_left + rail, bus_top)
    label(cell, "plate", bottom_box, BOTTOM)

    # TOP PLATE TRACKS AND BUSES
    first_bus = max(origin(0, last_column)[0] + side + rail, max(top_edges) + kit.nm("top_space"))
    ports = []
    for index in range(capacitors):
        left = first_bus + index * geometry.bus_pitch
        spans = []
        for (row, owner), start in tracks.items():
            if owner != index:
                continue
            low, high = geometry.track(origin(row, 0)[1], owners[row].index(index))
            rect(cell, "plate", start - geometry.track_wire // 2, low, left + geometry.wire, high)
            via = _top_via(cell, left + half_wire, (low + high) // 2)
            enclose = kit.nm("top_enclose_top_via")
            spans += [min(low, via.bottom - enclose), max(high, via.top + enclose)]
        bottom, top = min(spans), max(max(spans), min(spans) + to_dbu(kit, BUS))
        box = rect(cell, "top", left, bottom, left + geometry.wire, top)
        net = f"c{index + 1}"
        label(cell, "top", box, net)
        ports.append(Port(net, "top", box))
    ports.append(Port(BOTTOM, "plate", bottom_box))
    return devices, ports


# PRIMITIVE

def caparray(kit, unit, weights, dummy_ring=False, name=None):
    mim_parameters(kit)
    side = unit_side(kit, unit)
    trims = check_weights(kit, weights, side)
    if not isinstance(dummy_ring, bool):
        raise KitError(f"--dummy-ring is a flag, on or off, not {dummy_ring!r}")

    counts = [math.floor(weight) for weight in weights]
    rows, columns = grid_shape(sum(counts) + len(trims))
    placed = place(counts, rows, columns, trim_order(trims))

    unit_tag = "min" if unit == "min" else f"{size_tag(unit)}f"
    weight_tag = "_".join(size_tag(weight) for weight in weights)
    cell = new_cell(kit, name or f"caparray_u{unit_tag}_w{weight_tag}{'_ring' if dummy_ring else ''}")
    cell.devices, cell.ports = draw(cell, side, counts, placed, rows, columns, trims, dummy_ring)

    values = {f"c{index + 1}": 0.0 for index in range(len(weights))}
    for device in cell.devices:
        if device.terminals[0] != BOTTOM:
            values[device.terminals[0]] += capacitance(kit, device.w, device.l)
    cell.values = values
    return cell


# COMMAND LINE VALUES

def unit_from_text(text):
    """--unit as typed: min, or a capacitance in fF with or without its unit (50f, 50)."""
    if text == "min":
        return "min"
    match = re.fullmatch(r"(\d+(?:\.\d*)?|\.\d+)f?", text)
    if not match:
        raise KitError(f"--unit must be min or a capacitance in fF such as 50f, not '{text}'")
    return float(match.group(1))


def weights_from_text(text):
    """--weights as typed: numbers separated by commas (3,11,16 or 16.4)."""
    try:
        return [float(part) for part in text.split(",")]
    except ValueError:
        raise KitError(f"--weights must be numbers separated by commas such as 3,11,16, not '{text}'") from None
