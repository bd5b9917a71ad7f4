"""Context.at: a corner's header moved to another temperature and supply."""
import os

import pytest

from coquel.spice import Context, SpiceError, reached

HEADER = """* slow
.lib /kit/cornerMOSlv.lib mos_ss
.option seed=1
.temp 125
.param vdd=1.14
"""


def make(tmp_path, text):
    h = tmp_path / "header.spice"
    h.write_text(text)
    n = tmp_path / "cells.spice"
    n.write_text("* cells\n")
    return Context("slow", 1.14, 125, str(h), str(n), str(tmp_path / "w"))


def test_moves_temp_and_vdd_keeps_the_rest(tmp_path):
    c = make(tmp_path, HEADER).at(-40, 1.26, str(tmp_path / "end"))
    text = open(c.header).read()
    assert ".temp -40\n" in text and ".param vdd=1.26\n" in text
    assert "125" not in text and "1.14" not in text
    assert ".lib /kit/cornerMOSlv.lib mos_ss" in text and ".option seed=1" in text
    assert (c.temp, c.vdd) == (-40.0, 1.26)
    assert c.netlist == str(tmp_path / "cells.spice")
    assert os.path.dirname(c.header) == str(tmp_path / "end")


@pytest.mark.parametrize("text", [HEADER.replace(".temp 125\n", ""),
                                  HEADER.replace(".param vdd=1.14\n", ""),
                                  HEADER + ".temp 27\n"])
def test_header_without_one_temp_and_one_vdd_fails(tmp_path, text):
    with pytest.raises(SpiceError):
        make(tmp_path, text).at(27, 1.2, str(tmp_path / "end"))


def test_reached_reads_the_last_progress_time(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_bytes(b"Circuit: x\n Reference value :  7.65623e-08\r Reference value :  1.55458e-07\r")
    assert reached(str(log)) == pytest.approx(1.55458e-07)


def test_reached_skips_a_time_still_being_written(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_bytes(b" Reference value :  7.65623e-08\r Reference value :  1.554")
    assert reached(str(log)) == pytest.approx(7.65623e-08)


def test_reached_is_none_before_any_progress(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Circuit: x\nDoing analysis at TEMP = 27\n")
    assert reached(str(log)) is None
