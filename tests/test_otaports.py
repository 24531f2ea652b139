import json

import pytest

from kutla.lf7 import otaports, size
from kutla.lf7.otaports import PORTS, PortError, collect, corners_of, main, read_log, read_record

VALUES = {"inp": 13.3, "inn": 13.4, "o1": 33.2, "o2": 33.5, "o3": 33.6, "o4": 33.1}
ADMITTANCE = {"gm1_re": 319.0, "gm1_im": -7.0, "gm2_re": 318.5, "gm2_im": -6.5,
              "g_o1": 2.7, "g_o2": 2.8, "g_o3": 2.9, "g_o4": 2.6,
              "gm_low_re": 219.0, "gm_low_im": -6.2, "gm_high_re": 532.5, "gm_high_im": -82.7}


def write_log(folder, values=VALUES, extra="", admittance=ADMITTANCE):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["Circuit: lf7_ota_tb-port", "ictl_ua = 12.5"]
    lines += [f"c_{port}_ff = {value}" for port, value in values.items()]
    lines += [f"{name}_us = {value}" for name, value in admittance.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)
    return folder / "run.log"


def write_config(path, corners=("tt", "ss_cold_low")):
    path.write_text("".join(f'[[corner]]\nname = "{name}"\nprocess = "tt"\n' for name in corners))
    return path


def test_read_log(tmp_path):
    assert read_log(write_log(tmp_path)) == VALUES


def test_ports_are_not_swapped(tmp_path):
    values = read_log(write_log(tmp_path))
    assert values["o1"] == 33.2 and values["o4"] == 33.1


@pytest.mark.parametrize("extra, message", [
    ("c_o1_ff = 40\n", "printed twice"),
    ("c_o5_ff = 40\n", "no figure c_o5_ff"),
])
def test_bad_extra_line(tmp_path, extra, message):
    with pytest.raises(PortError, match=message):
        read_log(write_log(tmp_path, extra=extra))


def test_rows_of_the_largest_port_are_left_out(tmp_path):
    path = write_log(tmp_path, extra="c_in_max_ff = 99\nc_out_max_ff = 98\n")
    assert otaports.read_log(path) == VALUES


def test_missing_port(tmp_path):
    values = {port: value for port, value in VALUES.items() if port != "inn"}
    with pytest.raises(PortError, match="no figure for c_inn_ff"):
        read_log(write_log(tmp_path, values))


@pytest.mark.parametrize("field", ["nan", "abc", "1.2.3"])
def test_garbled_figure(tmp_path, field):
    with pytest.raises(PortError, match="not a number"):
        read_log(write_log(tmp_path, dict(VALUES, o2=field)))


@pytest.mark.parametrize("value", [0, -27.9])
def test_capacitance_must_be_positive(tmp_path, value):
    # A negative reading is what a single-ended drive gives when the common-mode loop answers.
    with pytest.raises(PortError, match="not a capacitance"):
        read_log(write_log(tmp_path, dict(VALUES, o3=value)))


def test_missing_log(tmp_path):
    with pytest.raises(PortError, match="no run log"):
        read_log(tmp_path / "run.log")


def test_collect_every_corner(tmp_path):
    write_log(tmp_path / "tt")
    write_log(tmp_path / "ss_cold_low", dict(VALUES, inp=12.9))
    values = collect(tmp_path, ["tt", "ss_cold_low"])
    assert values["ss_cold_low"]["inp"] == 12.9 and values["tt"]["inp"] == 13.3


def test_collect_missing_corner(tmp_path):
    write_log(tmp_path / "tt")
    with pytest.raises(PortError, match="ss_cold_low"):
        collect(tmp_path, ["tt", "ss_cold_low"])


def test_corners_of(tmp_path):
    assert corners_of(write_config(tmp_path / "c.toml")) == ["tt", "ss_cold_low"]
    (tmp_path / "bad.toml").write_text("[[corner]\n")
    with pytest.raises(PortError):
        corners_of(tmp_path / "bad.toml")
    (tmp_path / "none.toml").write_text('kind = "analog"\n')
    with pytest.raises(PortError, match="names no corner"):
        corners_of(tmp_path / "none.toml")


def test_command_line_writes_a_record_that_reads_back(tmp_path):
    write_log(tmp_path / "runs" / "tt")
    write_log(tmp_path / "runs" / "ss_cold_low")
    out = tmp_path / "record.json"
    assert main([str(tmp_path / "runs"), "--config", str(write_config(tmp_path / "c.toml")),
                 "--kit", "sky130", "--netlist", "extracted", "--out", str(out)]) == 0
    record = read_record(out)
    assert record["netlist"] == "extracted" and set(record["corners"]) == {"tt", "ss_cold_low"}
    assert "Written by python3 -m kutla.lf7.otaports" in record["note"]


def test_command_line_fails_on_a_missing_corner(tmp_path, capsys):
    write_log(tmp_path / "runs" / "tt")
    assert main([str(tmp_path / "runs"), "--config", str(write_config(tmp_path / "c.toml")),
                 "--kit", "sky130", "--netlist", "extracted", "--out", str(tmp_path / "r.json")]) == 1
    assert not (tmp_path / "r.json").exists()


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("corners"), "holds no corners"),
    (lambda data: data["corners"]["tt"].pop("o4"), "six ports"),
    (lambda data: data["corners"]["tt"].update(o4=-1.0), "o4 = -1.0"),
    (lambda data: data["corners"]["tt"].update(inp="13"), "inp = '13'"),
])
def test_garbled_record(tmp_path, change, message):
    data = otaports.record("sky130", "c.toml", "extracted", {"tt": dict(VALUES)})
    change(data)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(data))
    with pytest.raises(PortError, match=message):
        read_record(path)


def test_record_not_json(tmp_path):
    path = tmp_path / "record.json"
    path.write_text("{")
    with pytest.raises(PortError, match="can't read"):
        read_record(path)


def test_committed_record_reads_and_lf7_size_prints_it():
    record = read_record(otaports.data_path("sky130"))
    assert set(record["corners"]) >= {"tt", "ss_cold_low", "ff_hot_high"}
    result = size.size("sky130", 50e6, with_capacitors=False)
    assert result.ota_load["corners"] == record["corners"]
    assert "unit OTA port capacitance" in size.report(result)
    assert all(port in size.report(result) for port in PORTS)


def test_lf7_size_fails_without_the_record(tmp_path, monkeypatch):
    monkeypatch.setattr(otaports, "DATA", tmp_path)
    with pytest.raises(size.SizeError, match="no port record"):
        size.size("sky130", 50e6)


def test_kit_without_ota_has_no_record():
    assert size.size("sg13g2", 50e6).ota_load is None


# ADMITTANCE

def test_read_admittance(tmp_path):
    found = otaports.read_admittance(write_log(tmp_path))
    assert found["gm1"] == [319.0, -7.0] and found["gm2"] == [318.5, -6.5]
    assert found["g_o1"] == 2.7 and found["g_o4"] == 2.6
    assert found["gm_low"] == [219.0, -6.2] and found["gm_high"] == [532.5, -82.7]


def test_ends_of_the_control_range_are_not_swapped(tmp_path):
    swapped = dict(ADMITTANCE, gm_low_re=532.5, gm_low_im=-82.7, gm_high_re=219.0, gm_high_im=-6.2)
    found = otaports.read_admittance(write_log(tmp_path, admittance=swapped))
    assert found["gm_low"] == [532.5, -82.7] and found["gm_high"] == [219.0, -6.2]


def test_pairs_and_terminals_are_not_swapped(tmp_path):
    swapped = dict(ADMITTANCE, gm1_re=318.5, gm2_re=319.0, g_o1=2.6, g_o4=2.7)
    found = otaports.read_admittance(write_log(tmp_path, admittance=swapped))
    assert found["gm1"][0] == 318.5 and found["gm2"][0] == 319.0
    assert found["g_o1"] == 2.6 and found["g_o4"] == 2.7


@pytest.mark.parametrize("change, message", [
    ({"g_o2": 0}, "not a conductance"),
    ({"g_o3": -1.5}, "not a conductance"),
    ({"gm1_re": -319.0}, "real part is not positive"),
    ({"gm2_im": "nan"}, "not a number"),
    ({"gm1_im": "abc"}, "not a number"),
    ({"gm_high_re": -532.5}, "real part is not positive"),
    ({"gm_low_im": "inf"}, "not a number"),
])
def test_garbled_admittance(tmp_path, change, message):
    with pytest.raises(PortError, match=message):
        otaports.read_admittance(write_log(tmp_path, admittance=dict(ADMITTANCE, **change)))


def test_missing_admittance(tmp_path):
    partial = {name: value for name, value in ADMITTANCE.items() if name != "g_o3"}
    with pytest.raises(PortError, match="g_o3_us"):
        otaports.read_admittance(write_log(tmp_path, admittance=partial))
    with pytest.raises(PortError, match="printed twice"):
        otaports.read_admittance(write_log(tmp_path, extra="g_o1_us = 2.7\n"))
    with pytest.raises(PortError, match="no figure g_o5_us"):
        otaports.read_admittance(write_log(tmp_path, extra="g_o5_us = 2.7\n"))
    without_end = {name: value for name, value in ADMITTANCE.items() if name != "gm_high_im"}
    with pytest.raises(PortError, match="gm_high_im_us"):
        otaports.read_admittance(write_log(tmp_path, admittance=without_end))


def test_record_with_admittance_at_other_corners_is_refused(tmp_path):
    admittance = otaports.read_admittance(write_log(tmp_path / "tt"))
    data = otaports.record("sky130", "c.toml", "extracted", {"tt": dict(VALUES), "ss_cold_low": dict(VALUES)},
                           {"tt": admittance})
    path = tmp_path / "record.json"
    path.write_text(json.dumps(data))
    with pytest.raises(PortError, match="admittances at the corners"):
        read_record(path)


def test_committed_records_hold_admittances():
    for netlist in ("extracted", "schematic"):
        record = read_record(otaports.data_path("sky130", netlist))
        assert record["netlist"] == netlist and set(record["admittance"]) == set(record["corners"])
