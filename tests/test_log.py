"""Which ngspice logs void a run."""
import pytest

from sylrosc import spice

# the operating point of the hold bench at tt, code 36, 70 C, 1.98 V (ngspice's own lines)
RESCUED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
vrail = 0.905768
"""

LOST = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
"""


def test_point_rescued_by_true_gmin_stepping_holds():
    spice.check(RESCUED, "deck.sp")


def test_point_lost_by_every_method_voids_the_run():
    with pytest.raises(spice.SimError, match="source stepping failed"):
        spice.check(LOST, "deck.sp")


def test_transient_op_voids_the_run():
    with pytest.raises(spice.SimError, match="Transient op started"):
        spice.check(LOST + "Note: Transient op started\n", "deck.sp")
