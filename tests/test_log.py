"""Which ngspice logs void a run."""
from pathlib import Path

import pytest

from sylrosc import spice

CASES = Path(__file__).resolve().parent / "cases"
# op_rescued.log: the operating point of the hold bench at tt, code 36, 70 C, 1.98 V, as ngspice
# logged it; op_lost.log: the same lines with every stepping method failing (written here)
RESCUED = (CASES / "op_rescued.log").read_text()
LOST = (CASES / "op_lost.log").read_text()


def test_point_rescued_by_true_gmin_stepping_holds():
    spice.check(RESCUED, "deck.sp")


def test_point_lost_by_every_method_voids_the_run():
    with pytest.raises(spice.SimError, match="source stepping failed"):
        spice.check(LOST, "deck.sp")


def test_transient_op_voids_the_run():
    with pytest.raises(spice.SimError, match="Transient op started"):
        spice.check(LOST + "Note: Transient op started\n", "deck.sp")
