"""Current by block: the macro's top cell split onto probed supply nets."""
import pytest

from sylrosc import budget, spice

TOP = """* sylrosc: test top
.subckt sylrosc vdd vss en clk
xpor vdd vss pok sylrosc_por
xldo vdd vss en pok rail sylrosc_ldo
xring rail vss y sylrosc_ring
xls y rail vdd vss clk sylrosc_ls
.ends sylrosc
"""


def test_split_puts_each_supply_pin_behind_a_source():
    print("vdd of xpor, xldo and xls and rail of xring and xls get a 0 V source each; the LDO drives rail")
    text, probes = budget.split_top(TOP)
    assert probes == ["vvdd_xpor", "vvdd_xldo", "vrail_xring", "vvdd_xls", "vrail_xls"]
    assert "xldo vdd_xldo vss en pok rail sylrosc_ldo" in text
    assert "xls y rail_xls vdd_xls vss clk sylrosc_ls" in text
    assert "vrail_xring rail rail_xring 0" in text
    assert text.startswith(".subckt sylrosc_split vdd vss en clk") and text.rstrip().endswith(".ends sylrosc_split")


def test_the_committed_top_splits():
    print("the committed top cell: every leaf block on vdd or rail is probed")
    text, probes = budget.split_top((spice.ROOT / "cells" / "sylrosc.spice").read_text())
    assert "vvdd_xldo" in probes and "vrail_xring" in probes and "vrail_xladder" in probes


@pytest.mark.parametrize("bad", ["", "* nothing\n.subckt other a b\n.ends other\n",
                                 ".subckt sylrosc a b\nr1 a b 1k\n.ends sylrosc\n"])
def test_a_top_without_blocks_fails(bad):
    print("no top cell, or one without instances on the supplies:", repr(bad[:30]))
    with pytest.raises(spice.SimError):
        budget.split_top(bad)
