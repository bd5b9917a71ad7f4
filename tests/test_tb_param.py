import pytest

from scripts.tb import set_param

DECK = "* deck\n.param icp_units=6\n.param leg_scale=1\nXCP a b cp icp_units={icp_units}\n"


def test_sets_the_named_line_only():
    print("icp_units to 5")
    out = set_param(DECK, "icp_units=5")
    assert ".param icp_units=5\n" in out
    assert ".param leg_scale=1\n" in out
    assert "{icp_units}" in out


def test_unknown_or_garbled_name_fails():
    print("a name the deck lacks, and no value")
    with pytest.raises(SystemExit):
        set_param(DECK, "icp=5")
    with pytest.raises(SystemExit):
        set_param(DECK, "icp_units")
