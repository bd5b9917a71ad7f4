"""The start-up bench's readers: admittance sweeps and the oscillator's supply current."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import vco_start  # noqa: E402
from coquel.measure import MeasureError  # noqa: E402


def test_read_admittance_known(tmp_path):
    p = tmp_path / "y.txt"
    p.write_text("frequency yr yi\n7e9 0.008 -0.001\n8e9 0.007 0.002\n")
    f, y = vco_start.read_admittance(str(p))
    assert np.allclose(f, [7e9, 8e9])
    assert np.allclose(y, [0.008 - 0.001j, 0.007 + 0.002j])


@pytest.mark.parametrize("text", ["", "frequency yr\n7e9 0.008\n8e9 0.007\n", "frequency yr yi\n7e9 0.008 x\n8e9 0.007 0.002\n",
                                  "time yr yi\n7e9 0.008 -0.001\n8e9 0.007 0.002\n"])
def test_read_admittance_garbled_fails(tmp_path, text):
    p = tmp_path / "y.txt"
    p.write_text(text)
    with pytest.raises(MeasureError):
        vco_start.read_admittance(str(p))


def test_read_admittance_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        vco_start.read_admittance(str(tmp_path / "none.txt"))


def test_read_current_known_and_bad(tmp_path):
    p = tmp_path / "idd.txt"
    p.write_text("idd = 1.125e-02\n")
    assert vco_start.read_current(str(p)) == pytest.approx(11.25e-3)
    p.write_text("idd = nan-ish\n")
    with pytest.raises(MeasureError):
        vco_start.read_current(str(p))
    with pytest.raises(MeasureError):
        vco_start.read_current(str(tmp_path / "none.txt"))


def test_deck_needs_every_cell():
    with pytest.raises(Exception):
        vco_start.deck_body("* no cells\n", 1.2)
