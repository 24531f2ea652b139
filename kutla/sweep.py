from kutla.prim import caparray, degeneration, fet, guardring, mirror, pair

# SKY130 AND SHARED POINTS
# Each entry is (primitive, keyword arguments); sizes in um.
POINTS = [
    (fet, dict(kind="nfet", w="min", l="min", fingers=1)),
    (fet, dict(kind="nfet", w="min", l="min", fingers=8)),
    (fet, dict(kind="nfet", w=12, l=2, fingers=1)),
    (fet, dict(kind="nfet", w=12, l=2, fingers=8)),
    (fet, dict(kind="pfet", w="min", l="min", fingers=1)),
    (fet, dict(kind="pfet", w="min", l="min", fingers=8)),
    (fet, dict(kind="pfet", w=12, l=2, fingers=1)),
    (fet, dict(kind="pfet", w=12, l=2, fingers=8)),
    (pair, dict(w=10, l=0.5, units=8, pattern="ABBA", dummies=2, sources="common")),
    (pair, dict(w=1, l=0.15, units=4, pattern="ABAB", dummies=0, sources="common")),
    (pair, dict(w=2, l=0.5, units=4, pattern="AABB", dummies=2, sources="split")),
    (pair, dict(w=1, l=0.3, units=4, pattern="ABBABAAB", dummies=2, sources="split")),
    (pair, dict(w=2, l=0.5, units=2, pattern="ABBA", dummies=2, sources="common", kind="pfet")),
    (degeneration, dict(kind="nfet", w=4, l=1, units=2)),
    (degeneration, dict(kind="pfet", w=2, l=0.5, units=4)),
    (guardring, dict(ring="p", width_um=12, height_um=8)),
    (guardring, dict(ring="n", width_um=12, height_um=8)),
    (mirror, dict(kind="nfet", ratio="1:1", units=4, ring="none")),
    (mirror, dict(kind="nfet", ratio="1:4", units=5, ring="p")),
    (mirror, dict(kind="nfet", ratio="5:6", units=11, ring="p")),
    (mirror, dict(kind="pfet", ratio="1:1", units=4, ring="n")),
    (mirror, dict(kind="pfet", ratio="1:4", units=10, ring="none")),
    (mirror, dict(kind="pfet", ratio="5:6", units=11, ring="n")),
    # Latch-up: the same row in its ring just within the kit's distance to a tap and one grid
    # step longer in L, where a tap column must break it. The widths put the middle of the row
    # beyond the distance from the ring's top and bottom sides.
    (fet, dict(kind="nfet", w={"sky130": 30, "sg13g2": 40}, l={"sky130": 1.065, "sg13g2": 1.605}, fingers=16)),
    (fet, dict(kind="nfet", w={"sky130": 30, "sg13g2": 40}, l={"sky130": 1.07, "sg13g2": 1.61}, fingers=16)),
    (caparray, dict(unit="min", weights=[1])),
    (caparray, dict(unit=50.0, weights=[3, 11, 16])),
    (caparray, dict(unit=50.0, weights=[3, 11, 16], dummy_ring=True)),
    (caparray, dict(unit=200.0, weights=[8, 8])),
    (caparray, dict(unit=200.0, weights=[8, 8], dummy_ring=True)),
    (caparray, dict(unit=50.0, weights=[16.4, 8], dummy_ring=True)),
]

# SKY130 ONLY
# Two equal capacitors with a trim unit each, as every node of lf7 has them.
SKY130_POINTS = [
    (caparray, dict(unit=25.0, weights=[12.4, 12.4], dummy_ring=True)),
]


def resolve(kit, arguments):
    values = {name: value[kit.name] if isinstance(value, dict) else value for name, value in arguments.items()}
    if values.get("w") == "min":
        values["w"] = kit.w_range[0]
    if values.get("l") == "min":
        values["l"] = kit.l_range[0]
    return values


def cells(kit):
    points = POINTS + (SKY130_POINTS if kit.name == "sky130" else [])
    return [primitive(kit, **resolve(kit, arguments)) for primitive, arguments in points]
