import collections
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "guard_ring_deleted.patch"
KITS = {"sky130": ("sky130", "mirror_nfet_w2_l1_r1to4_u5_d2_ringp"),
        "sg13g2": ("ihp-sg13g2", "mirror_nfet_w2_l3_r1to4_u5_d2_ringp")}
SIGNAL_NETS = ("dref", "dout", "s")

CONFIG = """kind = "analog"
kit = "{kit}"
[library]
cells = ["{cell}"]
layout = "build/cells/{{cell}}.gds"
schematic = "build/cells/{{cell}}.spice"
parasitics = "rc"
"""


def extract(project, patched, kit):
    signoff_kit, cell = KITS[kit]
    line = ["prim", "mirror", "--kit", kit, "--ratio", "1:4", "--units", "5", "--ring", "p"]
    shutil.copytree(ROOT / "kutla", project / "kutla")
    if patched:
        subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=project, check=True)
    subprocess.run([sys.executable, "-m", "kutla.cli", *line, "--out", "build/cells"],
                   cwd=project, check=True, capture_output=True)
    (project / "signoff").mkdir()
    (project / "signoff" / "ring.toml").write_text(CONFIG.format(kit=signoff_kit, cell=cell))
    result = subprocess.run(["signoff", "extract", "signoff/ring.toml", cell],
                            cwd=project, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return parse(project / "build" / "extracted" / f"{cell}.spice")


def parse(path):
    """Devices, wire resistors and capacitance per net, with Magic's net pieces folded to their net."""
    def net(name):
        return name.split("__")[0]

    devices, resistors, capacitance, ports = [], collections.defaultdict(list), collections.defaultdict(float), None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
        elif head.startswith("x"):
            devices.append((tuple(net(name) for name in words[1:5]), *words[5:]))
        elif head.startswith("r"):
            a, b = net(words[1]), net(words[2])
            resistors[a if a == b else (a, b)].append(float(words[3]))
        elif head.startswith("c"):
            for name in {net(words[1]), net(words[2])}:
                capacitance[name] += float(words[3])
        elif head != ".ends":
            raise ValueError(f"unread line in {path.name}: {line}")
    return ports, sorted(devices), {key: sorted(values) for key, values in resistors.items()}, capacitance


@pytest.mark.parametrize("kit", sorted(KITS))
def test_extraction_cannot_see_the_deleted_ring(tmp_path, kit):
    ringed = extract(tmp_path / "ringed", patched=False, kit=kit)
    bare = extract(tmp_path / "bare", patched=True, kit=kit)
    ports, devices, resistors, capacitance = ringed
    assert ports == bare[0] == ["dref", "dout", "s", "b"]
    assert devices == bare[1] and len(devices) == 9
    for name in SIGNAL_NETS:
        assert resistors[name] == bare[2][name], name

    # The ring's own metal couples a little to the tracks near it, under 1 fF on any signal net.
    for name in SIGNAL_NETS:
        assert abs(capacitance[name] - bare[3][name]) < 1e-15, name
    assert set(key for key in resistors if isinstance(key, tuple)) == set()
    assert len(resistors["b"]) > len(bare[2]["b"])
