"""Draws cells/lf7_ota.sch, the unit OTA's xschem schematic, from the device table below."""
from pathlib import Path

OUT = Path(__file__).with_name("lf7_ota.sch")
PINS = (("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "o1"), ("opin", "o2"),
        ("opin", "o3"), ("opin", "o4"), ("ipin", "ictl"), ("ipin", "ibias"), ("ipin", "vcm"))

# SECTIONS
# Each device: name, kind, drain, gate, source, W, L, mult. The bulk is vss for n, vdd for p.
SECTIONS = (
    ("BIAS", (
        ("mb", "n", "ibias", "ibias", "vss", 2, 2, 2),
        ("mta", "n", "sa", "ibias", "vss", 2, 2, 18),
        ("mtb", "n", "sb", "ibias", "vss", 2, 2, 18),
        ("mbf", "n", "pbf", "ibias", "vss", 2, 2, 1),
        ("mpf", "p", "pbf", "pbf", "vdd", 2, 1, 1),
        ("mpc", "p", "vcas", "pbf", "vdd", 2, 1, 1),
        ("mnc", "n", "vcas", "vcas", "vss", 0.5, 4, 1),
    )),
    ("FOLD SOURCES", (
        ("mfp", "p", "dp", "pbf", "vdd", 2, 1, 26),
        ("mfn", "p", "dn", "pbf", "vdd", 2, 1, 26),
    )),
    ("INPUT PAIRS AND CLAMPS", (
        ("m1", "n", "dp", "inp", "sa", 5, 0.15, 1),
        ("m3", "n", "dp", "inp", "sa", 5, 0.15, 1),
        ("m2", "n", "dn", "inn", "sb", 5, 0.15, 1),
        ("m4", "n", "dn", "inn", "sb", 5, 0.15, 1),
        ("mxa", "n", "dp", "vcm", "sa", 1, 0.15, 1),
        ("mxb", "n", "dn", "vcm", "sb", 1, 0.15, 1),
    )),
    ("DEGENERATION AND LEVEL SHIFT", (
        ("mr1", "n", "sa", "g1", "sb", 1.65, 1, 1),
        ("mr2", "n", "sa", "g2", "sb", 1.65, 1, 1),
        ("mq1", "n", "g1", "g1", "sa", 0.42, 2, 1),
        ("mq2", "n", "g2", "g2", "sb", 0.42, 2, 1),
    )),
    ("CONTROL CURRENT", (
        ("mc", "n", "ictl", "ictl", "vss", 1, 2, 18),
        ("mca", "n", "sa", "ictl", "vss", 1, 2, 3),
        ("mcb", "n", "sb", "ictl", "vss", 1, 2, 3),
        ("mcp", "n", "pc", "ictl", "vss", 1, 2, 1),
        ("mcd", "p", "pc", "pc", "vdd", 4, 2, 1),
        ("mc1", "p", "g1", "pc", "vdd", 4, 2, 3),
        ("mc2", "p", "g2", "pc", "vdd", 4, 2, 3),
    )),
    ("NMOS SIGNAL MIRRORS", (
        ("mdp", "n", "dp", "dp", "vss", 2, 0.28, 4),
        ("mo1", "n", "c1", "dp", "vss", 2, 0.28, 3),
        ("mo2", "n", "c2", "dp", "vss", 2, 0.28, 3),
        ("mep", "n", "ep", "dp", "vss", 2, 0.28, 3),
        ("mdn", "n", "dn", "dn", "vss", 2, 0.28, 4),
        ("mo4", "n", "c4", "dn", "vss", 2, 0.28, 3),
        ("mo3", "n", "c3", "dn", "vss", 2, 0.28, 3),
        ("men", "n", "en", "dn", "vss", 2, 0.28, 3),
        ("mk1", "n", "o1", "vcas", "c1", 5, 0.35, 2),
        ("mk2", "n", "o2", "vcas", "c2", 5, 0.35, 2),
        ("mk3", "n", "o3", "vcas", "c3", 5, 0.35, 2),
        ("mk4", "n", "o4", "vcas", "c4", 5, 0.35, 2),
    )),
    ("PMOS SIGNAL MIRRORS", (
        ("mde", "p", "en", "en", "vdd", 1.3, 0.65, 6),
        ("mp1", "p", "o1", "en", "vdd", 1.3, 0.65, 6),
        ("mp2", "p", "o2", "en", "vdd", 1.3, 0.65, 6),
        ("mdf", "p", "ep", "ep", "vdd", 1.3, 0.65, 6),
        ("mp4", "p", "o4", "ep", "vdd", 1.3, 0.65, 6),
        ("mp3", "p", "o3", "ep", "vdd", 1.3, 0.65, 6),
    )),
)


def loop(letter, first, second, first_sink, second_sink):
    l = letter
    return (f"COMMON-MODE LOOP {l.upper()} ({first}, {second})", (
        (f"st{l}1", "n", f"t{l}1", "ibias", "vss", 1, 2, 1),
        (f"st{l}2", "n", f"t{l}2", "ibias", "vss", 1, 2, 1),
        (f"ss{l}1", "n", f"ys{l}", first, f"t{l}1", 2, 0.5, 1),
        (f"sr{l}1", "n", f"yr{l}", "vcm", f"t{l}1", 2, 0.5, 1),
        (f"ss{l}2", "n", f"ys{l}", second, f"t{l}2", 2, 0.5, 1),
        (f"sr{l}2", "n", f"yr{l}", "vcm", f"t{l}2", 2, 0.5, 1),
        (f"sf{l}", "p", f"yr{l}", "pbf", "vdd", 2, 1, 1),
        (f"sg{l}", "p", f"ys{l}", "pbf", "vdd", 2, 1, 1),
        (f"sd{l}", "n", f"ys{l}", f"ys{l}", "vss", 1, 1, 2),
        (f"tr{l}1", "n", first_sink, f"yr{l}", "vss", 1, 1, 5),
        (f"tr{l}2", "n", second_sink, f"yr{l}", "vss", 1, 1, 5),
        (f"sq{l}", "n", f"yr{l}", f"yr{l}", "vss", 1, 1, 2),
        (f"se{l}", "n", f"z{l}", f"ys{l}", "vss", 1, 1, 4),
        (f"sz{l}", "p", f"z{l}", f"z{l}", "vdd", 1.2, 0.6, 2),
        (f"tp{l}1", "p", first, f"z{l}", "vdd", 1.2, 0.6, 2),
        (f"tp{l}2", "p", second, f"z{l}", "vdd", 1.2, 0.6, 2),
    ))


SECTIONS += (loop("a", "o1", "o4", "c1", "c4"), loop("b", "o2", "o3", "c2", "c3"))

# DRAWING
PITCH_X, PITCH_Y, PER_ROW = 260, 180, 8
SECTION_GAP = 140


def device(name, kind, drain, gate, source, w, l, mult, x, y, labels):
    model = "nfet_01v8" if kind == "n" else "pfet_01v8"
    bulk = "vss" if kind == "n" else "vdd"
    top, bottom = (drain, source) if kind == "n" else (source, drain)
    lines = [f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}",
             f"L={l:g}", f"W={w:g}", "nf=1", f"mult={mult}",
             "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"", "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\"", "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"", "sa=0 sb=0 sd=0", f"model={model}", "spiceprefix=X", "}"]
    pins = ((x - 20, y, 0, gate), (x + 20, y - 30, 1, top), (x + 20, y + 30, 1, bottom), (x + 90, y, 1, bulk))
    for px, py, flip, net in pins:
        labels[0] += 1
        lines.append(f"C {{devices/lab_pin.sym}} {px} {py} 0 {flip} {{name=l{labels[0]} lab={net}}}")
    wire = f"N {x + 20} {y} {x + 90} {y} {{lab={bulk}}}"
    return lines, wire


def draw():
    header = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
              "T {Drawn by python3 cells/lf7_ota_sch.py from its device table; edit the table, not this file.} "
              "0 -120 0 0 0.4 0.4 {}", "T {PINS} 0 155 0 0 0.6 0.6 {}"]
    body, wires, labels = [], [], [0]
    for index, (kind, net) in enumerate(PINS):
        x = 120 if kind == "ipin" else 160
        body.append(f"C {{devices/{kind}.sym}} {x} {230 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")
    y = 130
    for title, devices in SECTIONS:
        rows = (len(devices) + PER_ROW - 1) // PER_ROW
        header.append(f"B 4 290 {y} {330 + PER_ROW * PITCH_X} {y + rows * PITCH_Y + 20} {{dash=8 fill=false}}")
        header.append(f"T {{{title}}} 290 {y - 45} 0 0 0.6 0.6 {{}}")
        for index, entry in enumerate(devices):
            x = 400 + (index % PER_ROW) * PITCH_X
            row_y = y + 110 + (index // PER_ROW) * PITCH_Y
            lines, wire = device(*entry, x, row_y, labels)
            body += lines
            wires.append(wire)
        y += rows * PITCH_Y + 20 + SECTION_GAP
    OUT.write_text("\n".join(header + wires + body) + "\n")


if __name__ == "__main__":
    draw()
