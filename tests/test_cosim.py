import re
import shutil
import subprocess

import numpy as np
import pytest

from benches import cosim
from benches.common import ROOT

EXPECTED_PORTS = (
    "vdd vss ref rst_n sign busy s0 s1 s2 s3 s4 s5 s6 ca0 ca1 ca2 ca3 ca4 ca5 "
    "band0 band1 band2 band3 band4 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 "
    "bias_en dco_en ph_en div_run tdc_en tdc_trim tdc_reset ratio0 ratio1 lock cal_fail"
).split()


def joined(text):
    """SPICE text with continuation lines folded into their first line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def statement(text, start):
    found = [line for line in joined(text) if line.lower().startswith(start)]
    assert len(found) == 1, f"expected one line starting {start!r}"
    return found[0]


@pytest.fixture(scope="module")
def vvp():
    return cosim.build_logic()


@pytest.fixture
def subckt(tmp_path, vvp):
    return cosim.logic_subckt(tmp_path, {"band": 7, "fine": 300, "n_ref": 333, "kp_b": 3}, vvp=vvp)


def test_subckt_ports_in_order(subckt):
    ports = statement(subckt, ".subckt logic").split()[2:]
    assert ports == EXPECTED_PORTS


def test_bridges_follow_the_port_order(subckt):
    sensed = re.findall(r"%vd\((\w+) vss\)", statement(subckt, "alogic_in"))
    assert sensed == EXPECTED_PORTS[2:19]
    driven = re.findall(r"\[([^\]]*)\]", statement(subckt, "alogic_out"))[1].split()
    assert driven == EXPECTED_PORTS[19:]
    core = re.findall(r"\[([^\]]*)\]", statement(subckt, "alogic_core"))
    assert [name[2:] for name in core[0].split()] == EXPECTED_PORTS[2:19]
    assert [name[2:] for name in core[1].split()] == EXPECTED_PORTS[19:]


def test_every_xspice_delay_set_and_none_at_1ns(subckt):
    models = {line.split()[1]: line for line in joined(subckt) if line.lower().startswith(".model")}
    assert set(models) == {"logic_in", "logic_core", "logic_out"}
    required = {
        "logic_in": ("rise_delay", "fall_delay"),
        "logic_core": ("delay",),
        "logic_out": ("t_rise", "t_fall"),
    }
    for name, keys in required.items():
        for key in keys:
            match = re.search(rf"\b{key}=([0-9.eE+-]+)", models[name])
            assert match, f"{name} lacks {key}"
            assert 0 < float(match.group(1)) < 1e-10, f"{name} {key}={match.group(1)}"
    assert not re.search(r"=\s*(1n|1e-0?9)\b", subckt, re.I)
    assert "{vdd/2}" in models["logic_in"] and "{vdd}" in models["logic_out"]
    assert joined(subckt)[0] == ".option minbreak=1e-15"


def test_vvp_copied_in_lower_case(tmp_path, subckt):
    assert (tmp_path / "ishlock_cosim.vvp").is_file()
    sim_args = re.search(r"sim_args=\[(.*?)\]", statement(subckt, ".model logic_core")).group(1)
    assert sim_args == sim_args.lower()
    assert sim_args.split()[0] == '"ishlock_cosim.vvp"'


def test_presets_reach_the_wrapper(tmp_path, subckt):
    sim_args = re.findall(r'"([^"]+)"', re.search(r"sim_args=\[(.*?)\]", subckt).group(1))
    proc = subprocess.run(
        ["vvp", "-n", *sim_args], cwd=tmp_path, capture_output=True, text=True, timeout=30
    )
    assert proc.returncode == 0, proc.stderr
    line = [text for text in proc.stdout.splitlines() if text.startswith("ishlock_cosim presets")]
    # the subckt's presets (band 7, FINE 300, N_ref 333, Kp shift b 3), the others at their defaults
    defaults = {name: entry[1] for name, entry in cosim.PRESETS.items()}
    expected = (f"ishlock_cosim presets band=7 fine=300 ratio={defaults['ratio']} nref=333 "
                f"target={defaults['target']} kpa={defaults['kp_a']} kpb=3 kic={defaults['ki_c']} "
                f"kid={defaults['ki_d']} release={defaults['release']}")
    assert line == [expected]


def test_missing_vvp_raises(tmp_path):
    with pytest.raises(cosim.LogicBuildError):
        cosim.logic_subckt(tmp_path, vvp=tmp_path / "absent.vvp")


def test_failed_build_raises(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "rtl").mkdir()
    (tmp_path / "tb").mkdir()
    (tmp_path / "rtl" / "broken.sv").write_text("module broken (input logic a\nendmodule\n")
    shutil.copy(ROOT / "tb" / "ishlock_cosim.sv", tmp_path / "tb" / "ishlock_cosim.sv")
    with pytest.raises(cosim.LogicBuildError):
        cosim.build_logic(tmp_path)


def test_missing_source_raises(tmp_path):
    (tmp_path / "rtl").mkdir()
    with pytest.raises(cosim.LogicBuildError):
        cosim.build_logic(tmp_path)


def test_presets_checked():
    assert "+nref=330" in cosim.preset_plusargs()
    with pytest.raises(ValueError):
        cosim.preset_plusargs({"bands": 3})
    with pytest.raises(ValueError):
        cosim.preset_plusargs({"fine": 512})
    with pytest.raises(ValueError):
        cosim.preset_plusargs({"band": -1})
    with pytest.raises(ValueError):
        cosim.preset_plusargs({"ratio": 1.5})


def test_instance_maps_nets():
    line = " ".join(joined(cosim.logic_instance("xcore", {"ref": "ref_buf", "vss": "0"}))[0].split())
    assert line.split()[:4] == ["xcore", "vdd", "0", "ref_buf"]
    assert line.split()[-1] == "logic"
    with pytest.raises(ValueError):
        cosim.logic_instance(nodes={"fine0": "x"})


def test_fine_code_known_answers():
    assert cosim.fine_code([0] * 15, [0] * 5) == 0
    assert cosim.fine_code([1] * 8 + [0] * 7, [0, 0, 1, 1, 0]) == 268
    assert cosim.fine_code([1] * 15, [1] * 5) == 511
    assert cosim.fine_code([1] + [0] * 14, [1, 0, 0, 0, 0]) == 33
    assert cosim.fine_code([0] * 15, [0, 0, 0, 0, 1]) == 16


def test_fine_code_rejects_garbled_bits():
    with pytest.raises(ValueError):
        cosim.fine_code([0, 1] + [0] * 13, [0] * 5)
    with pytest.raises(ValueError):
        cosim.fine_code([1] * 14, [0] * 5)
    with pytest.raises(ValueError):
        cosim.fine_code([2] + [0] * 14, [0] * 5)


def test_levels_to_fine():
    vdd = 0.7
    levels = [0.69] * 3 + [0.01] * 12 + [0.7, 0.0, 0.0, 0.0, 0.68]
    assert cosim.fine_from_levels(levels, vdd) == 3 * 32 + 17
    with pytest.raises(ValueError):
        cosim.fine_from_levels([0.35] + [0.0] * 19, vdd)
    with pytest.raises(ValueError):
        cosim.fine_from_levels([0.0] * 19, vdd)


def waveform(times, codes, vdd=0.7):
    """wrdata-style columns for FINE stepping through CODES at TIMES, plus ph_en."""
    columns = []
    for k in range(20):
        levels = []
        for code in codes:
            segments, binary = divmod(code, 32)
            bit = (k < segments) if k < 15 else (binary >> (k - 15)) & 1
            levels.append(vdd * bit)
        columns += [times, np.array(levels, dtype=float)]
    columns += [times, np.full(len(times), vdd)]
    return np.column_stack(columns)


def test_fine_samples_known_steps():
    times = np.array([0.0, 1e-9, 1.01e-9, 2e-9, 2.01e-9, 3e-9])
    data = waveform(times, [256, 256, 300, 300, 17, 17])
    assert cosim.fine_samples(data, [0.5e-9, 1.5e-9, 2.5e-9], 0.7) == [256, 300, 17]
    data = waveform(times, [17, 17, 300, 300, 256, 256])
    assert cosim.fine_samples(data, [0.5e-9, 1.5e-9, 2.5e-9], 0.7) == [17, 300, 256]


def test_fine_samples_rejects_bad_waveforms():
    times = np.array([0.0, 1e-9, 2e-9])
    data = waveform(times, [5, 5, 5])
    with pytest.raises(ValueError):
        cosim.fine_samples(data, [3e-9], 0.7)
    with pytest.raises(ValueError):
        cosim.fine_samples(data[:, :10], [0.5e-9], 0.7)
    backwards = data.copy()
    backwards[:, 0] = backwards[::-1, 0]
    with pytest.raises(ValueError):
        cosim.fine_samples(backwards, [0.5e-9], 0.7)


def test_fine_trend_known_answers():
    running = [False, False, True, True, True]
    assert cosim.fine_trend([256, 256, 271, 271, 272], running) == 1
    assert cosim.fine_trend([256, 256, 203, 201, 199], running) == -1
    assert cosim.fine_trend([256, 256, 271, 250, 272], running) == 0
    assert cosim.fine_trend([256, 256, 256, 256, 256], running) == 0


def test_fine_trend_rejects_bad_input():
    with pytest.raises(ValueError):
        cosim.fine_trend([256, 257], [False, False])
    with pytest.raises(ValueError):
        cosim.fine_trend([256, 257, 258], [True, True, True])
    with pytest.raises(ValueError):
        cosim.fine_trend([256, 257], [False, True, True])
