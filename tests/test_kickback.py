"""Short tests of the kickback measures: known charges and kicks with their signs, the worst of unequal
values in both orders, a netlist flattened into ngspice's node names, and inputs that must fail."""
import numpy as np
import pytest

from meas.kickback import charge_per_clock, excursion, kick, mosfets, subcircuits, terminal_stress
from meas.wave import MeasureError

NETLIST = """
.subckt inner a b vss
xm1 a b mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 mid b vss vss sky130_fd_pr__nfet_01v8_lvt w=1
+ l=0.15
xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
.subckt cell IN OUT VDD VSS
xp1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi in_node OUT VSS inner
.ends
.subckt cell IN OUT VDD VSS
xwrong OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
"""


def test_flatten_names_and_first_definition():
    found = dict(mosfets(NETLIST, "cell", "xdut", ["vin", "vout", "vdd", "0"]))
    assert found == {
        "xdut.xp1": ["vout", "vin", "vdd", "vdd"],
        "xdut.xi.xm1": ["xdut.in_node", "vout", "xdut.xi.mid", "0"],
        "xdut.xi.xm2": ["xdut.xi.mid", "vout", "0", "0"],
    }
    assert subcircuits(NETLIST)["cell"][0] == ["in", "out", "vdd", "vss"]


@pytest.mark.parametrize("text, cell, nodes", [
    (NETLIST, "absent", ["a", "b", "c", "d"]),
    (NETLIST, "cell", ["a", "b", "c"]),
    (".subckt cell a b\nxm1 a b a b sky130_fd_pr__nfet_01v8\n", "cell", ["a", "b"]),
    (".ends\n", "cell", ["a"]),
    (".subckt cell a b\nr1 a b 1k\n.ends\n", "cell", ["a", "b"]),
])
def test_bad_netlist_fails(text, cell, nodes):
    with pytest.raises(MeasureError):
        mosfets(text, cell, "xdut", nodes)


def test_charge_per_clock():
    t = np.linspace(0, 100e-9, 1001)
    current = np.where(t < 50e-9, 1e-3, -2e-3)
    # 1 mA for 50 ns is 50 pC; the second clock gives back twice as much
    q = charge_per_clock(t, current, [0.0, 50e-9], 50e-9)
    assert q[0] == pytest.approx(50e-12, rel=0.01)
    assert q[1] == pytest.approx(-100e-12, rel=0.01)
    with pytest.raises(MeasureError):
        charge_per_clock(t, current, [60e-9], 50e-9)


def test_kick_signed_largest_in_both_orders():
    t = np.linspace(0, 10e-9, 1001)
    up_then_down = 0.9 + np.where((t > 1e-9) & (t < 1.5e-9), 5e-3, 0) - np.where((t > 2e-9) & (t < 2.5e-9), 8e-3, 0)
    down_then_up = 0.9 - np.where((t > 1e-9) & (t < 1.5e-9), 8e-3, 0) + np.where((t > 2e-9) & (t < 2.5e-9), 5e-3, 0)
    assert kick(t, up_then_down, 0.5e-9, 3e-9) == pytest.approx(-8e-3)
    assert kick(t, down_then_up, 0.5e-9, 3e-9) == pytest.approx(-8e-3)
    assert kick(t, up_then_down, 0.5e-9, 1.2e-9) == pytest.approx(5e-3)
    with pytest.raises(MeasureError):
        kick(t, up_then_down, 9e-9, 3e-9)


def test_excursion():
    assert excursion([np.array([0.1, 1.9]), np.array([-0.2, 1.0])], 1.8) == pytest.approx((-0.2, 1.9, 0.2))
    assert excursion([np.array([0.5, 2.3])], 1.8)[2] == pytest.approx(0.5)
    assert excursion([np.array([0.5, 1.0])], 1.8)[2] < 0
    with pytest.raises(MeasureError):
        excursion([], 1.8)


def test_terminal_stress_worst_in_both_orders():
    waves = {"d": np.array([1.0, 2.1]), "g": np.array([0.0, 0.2]), "s": np.zeros(2), "b": np.zeros(2),
             "d2": np.array([0.5, 0.6])}
    hard, soft = ("m1", ["d", "g", "s", "b"]), ("m2", ["d2", "g", "s", "b"])
    for devices in ([hard, soft], [soft, hard]):
        assert terminal_stress(devices, waves, ["gs", "gd", "ds"]) == pytest.approx((2.1, "m1", "ds"))
    assert terminal_stress([soft], waves, ["gd"])[0] == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        terminal_stress([("m3", ["x", "g", "s", "b"])], waves, ["ds"])
    with pytest.raises(MeasureError):
        terminal_stress([], waves, ["ds"])
