"""Reading the logic bench's results, and the Icarus reset test."""
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))

import logic_runner as lr  # noqa: E402

CASES = os.path.join(HERE, "cases", "logic")
TWO = ("lock_sweep", "monitor")


def case(name):
    return os.path.join(CASES, name)


def test_results_counted():
    result = lr.read_results(case("results_ok.jsonl"), case("results_ok.xml"), TWO)
    assert len(result["checks"]) == 2
    assert result["failures"] == 1
    assert result["failed"][0]["check"] == "error +1.5 %: flagged within 10 us"
    assert result["figures"] == {"lock_us": 28.06, "monitor_detect_us": 12.0}


@pytest.mark.parametrize("jsonl, xml, cases", [
    ("results_ok.jsonl", "results_crash.xml", TWO),                   # a case raised
    ("results_ok.jsonl", "results_ok.xml", TWO + ("standby",)),       # a case never ran
    ("results_unfinished.jsonl", "results_ok.xml", TWO),              # a case stopped part way
    ("results_garbled.jsonl", "results_ok.xml", TWO),                 # an unreadable line
    ("results_ok.jsonl", "no_such.xml", TWO),                         # no cocotb results
    ("no_such.jsonl", "results_ok.xml", TWO),                         # no case results
])
def test_incomplete_results_fail(jsonl, xml, cases):
    with pytest.raises(lr.LogicError):
        lr.read_results(case(jsonl), case(xml), cases)


def test_parse_reset():
    assert lr.parse_reset("building\nreset_unknowns = 3\n$finish called\n") == 3
    assert lr.parse_reset("reset_unknowns = 0") == 0
    for text in ("", "reset_unknowns = x\n", "reset_unknowns = 1\nreset_unknowns = 0\n", "reset unknowns 0\n"):
        with pytest.raises(lr.LogicError):
            lr.parse_reset(text)


def test_reset_test_clean(tmp_path):
    assert lr.reset_test(str(tmp_path)) == 0


def test_reset_test_counts_an_unreset_band(tmp_path):
    # a sequencer whose band register leaves reset unknown: 4 band pins and 4 rdata bits
    with open(os.path.join(ROOT, "rtl", "pll_seq.sv")) as f:
        text = f.read()
    line = "      band        <= '0;\n"
    assert text.count(line) == 1
    mutant = tmp_path / "pll_seq.sv"
    mutant.write_text(text.replace(line, "      band        <= 'x;\n"))
    rtl = [str(mutant) if p.endswith("pll_seq.sv") else p for p in lr.RTL]
    assert lr.reset_test(str(tmp_path / "run"), rtl=rtl) == 8


def test_reset_test_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(lr.LogicError):
        lr.reset_test(str(tmp_path))


def test_reset_test_missing_source_fails(tmp_path):
    with pytest.raises(lr.LogicError):
        lr.reset_test(str(tmp_path), rtl=lr.RTL[:-1] + [str(tmp_path / "pll_ctrl.sv")])


def test_cases_need_a_plant_and_11_references(tmp_path):
    with pytest.raises(lr.LogicError):
        lr.run_cases({}, str(tmp_path), plant=str(tmp_path / "no_plant.py"))
    with pytest.raises(lr.LogicError):
        lr.model_figures({}, str(tmp_path), refs=[240e6, 245e6, 250e6])
    assert shutil.which("iverilog"), "iverilog is needed by the logic bench"
