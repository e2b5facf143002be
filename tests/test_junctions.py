import math
import re
from pathlib import Path

import pytest

from benches.common import DIFFUSION_M, FIN_WIDTH_M, ROOT, XSCHEM_BUILD, junction_areas
from benches.phases import RingBias, ring_text

JUNCTION_KEYS = ("asej", "adej", "psej", "pdej")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
DEVICE_MODEL = re.compile(r"^[np]mos_[a-z]+$")


def spice_value(text):
    """A number or a braced product and sum of numbers with SPICE suffixes."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    python = re.sub(r"(\d+(?:\.\d*)?(?:e[-+]?\d+)?)([fpnumk])?(?![\w.])",
                    lambda m: f"({m.group(1)}*{SUFFIX[m.group(2)]})" if m.group(2) else m.group(1), text.lower())
    if not re.fullmatch(r"[\d.e+\-*/() ]+", python):
        raise ValueError(f"not a plain expression: {text!r}")
    return eval(python)


def devices(text):
    """Each transistor instance of a netlist as (name, parameters), continuation lines joined."""
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        tokens = re.findall(r"\S+=\{[^}]*\}|\S+", line)
        if not tokens or tokens[0][0] not in "Nn":
            continue
        models = [t for t in tokens[1:] if DEVICE_MODEL.match(t)]
        if not models:
            continue
        params = dict(t.split("=", 1) for t in tokens if "=" in t)
        found.append((tokens[0], {key.lower(): value for key, value in params.items()}))
    return found


def junction_faults(text):
    """Instances whose four junction values are missing or differ from the rule for their fin count."""
    faults = []
    for name, params in devices(text):
        missing = [key for key in JUNCTION_KEYS if key not in params]
        if missing or "nfin" not in params:
            faults.append(f"{name}: no {', '.join(missing or ['nfin'])}")
            continue
        fins = spice_value(params["nfin"])
        want = {"asej": fins * FIN_WIDTH_M * DIFFUSION_M, "psej": fins * 2 * (FIN_WIDTH_M + DIFFUSION_M)}
        want.update(adej=want["asej"], pdej=want["psej"])
        for key in JUNCTION_KEYS:
            if not math.isclose(spice_value(params[key]), want[key], rel_tol=1e-6):
                faults.append(f"{name}: {key} {params[key]}")
    return faults


def test_every_built_transistor_has_junction_areas():
    netlists = sorted(XSCHEM_BUILD.glob("*.spice"))
    assert netlists, "no built netlists; run make xschem"
    counted = 0
    for netlist in netlists:
        text = netlist.read_text()
        counted += len(devices(text))
        assert junction_faults(text) == [], netlist.name
    assert counted > 400


def test_hand_written_devices_have_junction_areas():
    text = ring_text(RingBias())
    assert len(devices(text)) == 1
    assert junction_faults(text) == []
    for deck in list((ROOT / "spice").glob("*.sp")) + list((ROOT / "benches").glob("*.sp")):
        assert junction_faults(deck.read_text()) == [], deck.name


def test_rule_at_eight_fins():
    # 8 x 6.5 nm x 17 nm and 8 x 2 x (6.5 + 17) nm
    params = dict(item.split("=") for item in junction_areas(8).split())
    assert float(params["asej"]) == pytest.approx(884e-18)
    assert float(params["pdej"]) == pytest.approx(376e-9)


def test_a_device_without_areas_or_with_half_of_them_is_found():
    bare = "N1 d g s b nmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.01,1)}\n"
    assert junction_faults(bare) == ["N1: no asej, adej, psej, pdej"]
    half = ("N2 d g s b pmos_lvt nfin=4 l=20n asej={ 2 *6.5n*17n} adej={ 4 *6.5n*17n}\n"
            "+ psej={ 4 *2*(6.5n+17n)} pdej={ 4 *2*(6.5n+17n)}\n")
    assert junction_faults(half) == ["N2: asej { 2 *6.5n*17n}"]
    good = f"N3 d g s b nmos_slvt nfin=4 l=20n {junction_areas(4)}\n"
    assert junction_faults(good) == []
    assert junction_faults("XN1 a b c ring_stage\n* N5 d g s b nmos_rvt nfin=2\n") == []
