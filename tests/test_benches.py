import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = {"prims-sky130": "benches/mirror_ratio.sp", "prims-sg13g2": "benches/mirror_ratio_sg13g2.sp"}


def config(name):
    return tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())


def mirror_cell(name):
    rows = [row for row in config(name)["spec"] if row["name"] == "mirror_ratio"]
    assert len(rows) == 1
    return rows[0]["cell"]


def test_each_kit_runs_its_own_mirror_deck_on_the_row_cell():
    for name, deck in DECKS.items():
        benches = {bench["name"]: bench for bench in config(name)["bench"]}
        assert benches["mirror"]["deck"] == deck
        cell = mirror_cell(name)
        assert cell in config(name)["library"]["cells"]
        text = (ROOT / deck).read_text()
        assert f"xdut dref dout s b {cell}\n" in text


def test_mirror_decks_differ_only_in_the_cell():
    sky130 = (ROOT / DECKS["prims-sky130"]).read_text()
    sg13g2 = (ROOT / DECKS["prims-sg13g2"]).read_text()
    assert sky130 != sg13g2
    assert sky130.replace(mirror_cell("prims-sky130"), "CELL") == sg13g2.replace(mirror_cell("prims-sg13g2"), "CELL")
