import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "lf7_ota_tb-port.sp"
FAKE = ROOT / "tests" / "cases" / "lf7_ota" / "port_fake.spice"
INCLUDE = re.compile(r"^\.include \$ROOT/(\S+)$", re.M)


def inline(text):
    """The bench with its includes in place, as signoff runs it."""
    return INCLUDE.sub(lambda match: (ROOT / match.group(1)).read_text(), text)


def test_port_bench_reads_known_admittances(tmp_path):
    deck = inline(BENCH.read_text())
    title, rest = deck.split("\n", 1)
    deck = f"{title}\n.param vdd=1.8\n.include {FAKE}\n{rest}"
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^((?:c_\w+_ff|gm\d_\w+_us|g_o\d_us|gm_phase_deg|gain_hf_min))\s*=\s*(\S+)",
                              result.stdout, re.M))
    # by hand: the phase of the mean gm is atan(0.314159 / 550) in degrees, and the least gain is 300 / 5
    expected = {"c_inp_ff": 12, "c_inn_ff": 12, "c_o1_ff": 32, "c_o4_ff": 34, "c_o2_ff": 22, "c_o3_ff": 23,
                "gm1_re_us": 300, "gm2_re_us": 250, "gm1_im_us": 0.314159, "gm2_im_us": 0,
                "g_o1_us": 5, "g_o2_us": 2.5, "g_o3_us": 2, "g_o4_us": 4,
                "c_in_max_ff": 12, "c_out_max_ff": 34, "gm_phase_deg": 0.0327272, "gain_hf_min": 60}
    assert set(figures) == set(expected), result.stdout[-2000:]
    for name, value in expected.items():
        assert float(figures[name]) == pytest.approx(value, rel=1e-3, abs=1e-6), name
