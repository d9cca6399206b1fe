import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("net_resistance", ROOT / "layout" / "net_resistance.py")
net_resistance = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(net_resistance)
NetlistError = net_resistance.NetlistError

# A plate feeding two fingers over a shared strap, with a far tie of 1 Mohm that a finger end must not count.
STAGE = """* cg_stage, extracted by Magic
.subckt cg_stage VDD VSS RFIN IREP VCAS OUTS GAIN
X0 vg__a1t0 VSS__b1t0 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 d1__c1t0 vg__a1t1 RFIN__d1t0 VSS__b1t1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 RFIN__d1t1 vg__a1t2 d1__c1t1 VSS__b1t2 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 VCAS__e1t0 VSS__b1t3 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 OUTS VCAS__e1t1 d1__c1t0 VSS__b1t4 sky130_fd_pr__nfet_01v8 w=5 l=0.15
Rw0 vg__a1t0 vg__a1n0 1.0
Rw1 vg__a1n0 vg__a1n1 2.0
Rw2 vg__a1n0 vg__a1n2 2.0
Rw3 vg__a1n1 vg__a1t1 100
Rw4 vg__a1n2 vg__a1t2 100
Rw5 vg__a1t1 vg__a1t2 1e6
Rw6 RFIN RFIN__d1n0 0.5
Rw7 RFIN__d1n0 RFIN__d1t0 10
Rw8 RFIN__d1n0 RFIN__d1t1 10
Rw9 VCAS__e1t0 VCAS__e1n0 3.0
Rw10 VCAS__e1n0 VCAS__e1t1 50
Rw11 VSS__b1t0 VSS 0.2
Rw12 VSS__b1t3 VSS 0.2
.ends cg_stage
"""


def test_series_and_parallel():
    resistors = [("a", "b", 2.0), ("b", "c", 3.0), ("b", "c", 6.0)]
    assert net_resistance.resistance(resistors, ["a"], ["c"]) == pytest.approx(4.0)
    assert net_resistance.resistance(resistors, ["c"], ["a"]) == pytest.approx(4.0)


def test_joined_ends():
    resistors = [("a", "b", 2.0), ("a", "c", 2.0)]
    assert net_resistance.resistance(resistors, ["a"], ["b", "c"]) == pytest.approx(1.0)


def test_stage_figures():
    figures = net_resistance.figures(STAGE)
    assert figures["vg_wiring_ohm"] == pytest.approx(2.0)
    assert figures["vg_ohm"] == pytest.approx(1.0 + 1.0 / (1.0 / 102 + 1.0 / 102), rel=1e-3)
    assert figures["vcas_wiring_ohm"] == pytest.approx(3.0)
    assert figures["rfin_ohm"] == pytest.approx(5.5)
    assert figures["mim_plane_ohm"] == pytest.approx(0.1)
    assert figures["m1_fingers"] == 2


def test_open_ends_fail():
    with pytest.raises(NetlistError):
        net_resistance.resistance([("a", "b", 1.0), ("c", "d", 1.0)], ["a"], ["d"])


def test_missing_port_fails():
    with pytest.raises(NetlistError):
        net_resistance.figures(STAGE.replace(" OUTS GAIN", " GAIN"))


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        net_resistance.figures(STAGE.replace("Rw1 vg__a1n0 vg__a1n1 2.0", "Rw1 vg__a1n0 vg__a1n1 two"))


def test_no_subckt_fails():
    with pytest.raises(NetlistError):
        net_resistance.figures("* nothing\n")
