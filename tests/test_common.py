import pytest

from benches.common import SimulationError, read_wrdata, signoff_cells


def test_wrdata_with_and_without_names(tmp_path):
    named = tmp_path / "named.dat"
    named.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n")
    plain = tmp_path / "plain.dat"
    plain.write_text(" 0 0.1 0.2\n 1e-12 0.3 0.4\n")
    assert read_wrdata(named).shape == (2, 3)
    assert read_wrdata(plain)[1, 2] == pytest.approx(0.4)


def test_wrdata_missing_or_garbled(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(a)\n 0 x\n")
    with pytest.raises(ValueError):
        read_wrdata(garbled)


def test_kit_shorts_raised_and_other_resistors_kept(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("r1 a b 1e-05 $l=2e-09\nr2 a c 1e-05\nr3 b c 2.5\n")
    text = signoff_cells(netlist, tmp_path).read_text().splitlines()
    assert text == ["r1 a b 1e-03 $l=2e-09", "r2 a c 1e-03", "r3 b c 2.5"]
    with pytest.raises(SimulationError):
        signoff_cells(tmp_path / "absent.spice", tmp_path)
