import argparse
import subprocess
import sys

import pytest

from kutla.cli import join_negative_values

USER_PAIR = "kutla prim pair --kit sky130 --w 10 --l 0.5 --units 8 --pattern ABBA --dummies 2"
USER_MIRROR = "kutla prim mirror --kit sg13g2 --ratio 5:6 --units 11 --ring p"
USER_CAPARRAY = "kutla prim caparray --kit sky130 --unit 50f --weights 3,11,16 --dummy-ring"


def run(line, cwd):
    words = line.split()
    command = [sys.executable, "-m", "kutla.cli"] + words[1:]
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True)


def written(folder):
    return sorted(path.name for path in folder.rglob("*") if path.is_file())


# USER LINE AS TYPED

def test_user_pair_line(tmp_path):
    result = run(USER_PAIR, tmp_path)
    assert result.returncode == 0, result.stderr
    cell = "pair_nfet_w10_l0p5_u8_abba_d2_common"
    assert written(tmp_path) == [f"{cell}.gds", f"{cell}.rings.json", f"{cell}.spice"]
    assert (tmp_path / "build" / "prim" / "sky130" / f"{cell}.gds").stat().st_size > 0
    assert f"cell     {cell}" in result.stdout
    assert "devices  20" in result.stdout
    assert "ports    da db ga gb s b" in result.stdout
    assert "size     " in result.stdout


def test_installed_command_runs_user_line(tmp_path):
    result = subprocess.run(USER_PAIR.split(), cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# The unit device's length is the kit's own.
@pytest.mark.parametrize("kit, cell", [("sg13g2", "mirror_nfet_w2_l3_r5to6_u11_d2_ringp"),
                                       ("sky130", "mirror_nfet_w2_l1_r5to6_u11_d2_ringp")])
def test_user_mirror_line(tmp_path, kit, cell):
    result = run(USER_MIRROR.replace("sg13g2", kit), tmp_path)
    assert result.returncode == 0, result.stderr
    assert written(tmp_path) == [f"{cell}.gds", f"{cell}.rings.json", f"{cell}.spice"]
    assert "devices  15" in result.stdout
    assert "ports    dref dout s b" in result.stdout


def test_user_caparray_line(tmp_path):
    result = run(USER_CAPARRAY, tmp_path)
    assert result.returncode == 0, result.stderr
    cell = "caparray_u50f_w3_11_16_ring"
    assert written(tmp_path) == [f"{cell}.gds", f"{cell}.rings.json", f"{cell}.spice", f"{cell}.values.json"]
    assert "ports    c1 c2 c3 bot" in result.stdout
    values = [float(line.split()[1]) for line in result.stdout.splitlines() if line.startswith(("c1 ", "c2 ", "c3 "))]
    assert len(values) == 3
    assert abs(values[1] / values[0] - 11 / 3) < 1e-3 and abs(values[2] / values[0] - 16 / 3) < 1e-3


# BAD ARGUMENTS

BAD = [
    ("--kit nokit --w 10 --l 0.5 --units 8 --pattern ABBA", "--kit", "sky130"),
    ("--kit sky130 --w 0.415 --l 0.5 --units 8 --pattern ABBA", "--w", "0.42"),
    ("--kit sky130 --w 10 --l 0.145 --units 8 --pattern ABBA", "--l", "0.15"),
    ("--kit sky130 --w 10 --l 0.5 --units 8 --pattern ABCA", "--pattern", "A and B"),
    ("--kit sky130 --w 10 --l 0.5 --units 8 --pattern AAAB", "--pattern", "as many A as B"),
    ("--kit sky130 --w 10 --l 0.5 --units 7 --pattern ABBA", "--units", "multiple of 2"),
    ("--kit sky130 --w 10 --l 0.5 --units 8 --pattern ABBA --dummies -1", "--dummies", "0 to 8"),
    ("--kit sky130 --w --l 0.5 --units 8 --pattern ABBA", "--w", "allowed"),
    ("--kit sky130 --w 10 --l 0.5 --units 8", "--pattern", ""),
    ("--kit sky130 --w ten --l 0.5 --units 8 --pattern ABBA", "--w", "not a number"),
    ("--kit sky130 --w 10.001 --l 0.5 --units 8 --pattern ABBA", "--w", "grid"),
    ("--kit sky130 --w 10 --l 0.5 --units 8 --pattern ABBA --sources shared", "--sources", "common"),
    ("--kit sky130 --w 100.005 --l 0.5 --units 8 --pattern ABBA", "--w", "100"),
    ("--kit sky130 --w 10 --l 20.005 --units 8 --pattern ABBA", "--l", "20"),
    ("--kit sky130 --w 10 --l 0.5 --units 65 --pattern AB", "--units", "1 to 64"),
    ("--kit sky130 --w 10 --l 0.5 --units 0 --pattern AB", "--units", "1 to 64"),
    ("--kit sky130 --w 10 --l 0.5 --units 8 --pattern ABBA --dummies 9", "--dummies", "0 to 8"),
    ("--kit sky130 --w 10 --l 0.5 --units 8.5 --pattern ABBA", "--units", "whole number"),
]


# The same refusals on SG13G2, with its own size limits.
BAD_SG13G2 = [(arguments.replace("--kit sky130", "--kit sg13g2"), option, allowed)
              for arguments, option, allowed in BAD if "--kit sky130" in arguments and option not in ("--w", "--l")]
BAD_SG13G2 += [
    ("--kit nokit --w 10 --l 0.5 --units 8 --pattern ABBA", "--kit", "sg13g2"),
    ("--kit sg13g2 --w 0.295 --l 0.5 --units 8 --pattern ABBA", "--w", "0.3"),
    ("--kit sg13g2 --w 10 --l 0.125 --units 8 --pattern ABBA", "--l", "0.13"),
    ("--kit sg13g2 --w 100.005 --l 0.5 --units 8 --pattern ABBA", "--w", "100"),
    ("--kit sg13g2 --w 10 --l 20.005 --units 8 --pattern ABBA", "--l", "20"),
    ("--kit sg13g2 --w 10.001 --l 0.5 --units 8 --pattern ABBA", "--w", "grid"),
]


@pytest.mark.parametrize("arguments, option, allowed", BAD + BAD_SG13G2)
def test_bad_argument(tmp_path, arguments, option, allowed):
    result = run(f"kutla prim pair {arguments}", tmp_path)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert option in lines[0] and allowed in lines[0]
    assert written(tmp_path) == []


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_bad_fet_and_ring(tmp_path, kit):
    for line in ("kutla prim fet --kit sky130 --kind nmos --w 1 --l 0.15",
                 "kutla prim fet --kit sky130 --w 1 --l 0.15 --fingers 0",
                 "kutla prim fet --kit sky130 --w 1 --l 0.15 --fingers 65",
                 "kutla prim guardring --kit sky130 --ring x --width 10 --height 10",
                 "kutla prim guardring --kit sky130 --ring p --width 1 --height 10",
                 "kutla prim degeneration --kit nokit --w 1 --l 1",
                 "kutla prim mirror --kit sky130 --ratio 5:6 --units 12",
                 "kutla prim mirror --kit sky130 --ratio 5/6 --units 11",
                 "kutla prim mirror --kit sky130 --ratio 1:1 --units 2",
                 "kutla prim mirror --kit sky130 --ratio 1:1 --units 4 --ring n",
                 "kutla prim mirror --kit sky130 --kind pfet --ratio 1:1 --units 4 --ring p",
                 "kutla prim mirror --kit sky130 --ratio 1:1 --units 4 --dummies 9",
                 "kutla prim mirror --kit sky130 --ratio 1:1 --units 4 --w 0.295",
                 "kutla prim caparray --kit sky130 --unit 1f --weights 3,11,16",
                 "kutla prim caparray --kit sky130 --unit 50f --weights 16.2,3.5",
                 "kutla prim caparray --kit sky130 --unit 50f --weights 0.5",
                 "kutla prim caparray --kit nokit --unit 50f --weights 1"):
        result = run(line.replace("--kit sky130", f"--kit {kit}"), tmp_path)
        assert result.returncode == 2, line
        assert len(result.stderr.strip().splitlines()) == 1
    assert written(tmp_path) == []


def test_later_commands_say_not_built(tmp_path):
    result = run("kutla lf7 sim --bench gd,boost --temp -40,27,125 --extracted", tmp_path)
    assert result.returncode == 1
    assert "not built yet" in result.stderr
    assert written(tmp_path) == []


# NEGATIVE LISTS

def test_negative_list_is_joined_to_its_option():
    argv = ["sim", "--temp", "-40,27,125", "--vdd", "0.9,1.0", "--corners", "ss"]
    assert join_negative_values(argv) == ["sim", "--temp=-40,27,125", "--vdd", "0.9,1.0", "--corners", "ss"]


def test_negative_list_parses_as_typed():
    parser = argparse.ArgumentParser()
    parser.add_argument("--temp")
    parser.add_argument("--extracted", action="store_true")
    with pytest.raises(SystemExit):
        parser.parse_args(["--temp", "-40,27,125"])
    args = parser.parse_args(join_negative_values(["--temp", "-40,27,125", "--extracted"]))
    assert args.temp == "-40,27,125" and args.extracted


def test_option_after_option_is_not_joined():
    assert join_negative_values(["--extracted", "--temp", "-40"]) == ["--extracted", "--temp=-40"]
    assert join_negative_values(["--w", "--l", "0.5"]) == ["--w", "--l", "0.5"]
