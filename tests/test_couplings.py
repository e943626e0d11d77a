import pytest

from sopulse import couplings
from sopulse.measure import MeasurementError

NETLIST = """* pz_network, extracted
.subckt other A B
C0 A B 1f
.ends
.subckt pz_network IN INJ CSA_OUT SUM1 VG_F VCM_REPLICA VSS
X0 IN CSA_OUT sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
Cw0 CSA_OUT IN 0.4f
Cw1 IN CSA_OUT 1e-16
Cw2 SUM1 CSA_OUT 6e-15
Cw3 VG_F IN 0.02fF
Cw4 CSA_OUT VSS 3p
.ends
"""


def test_pairs_add_up_in_either_order_and_unit():
    found = couplings.figures(couplings.capacitances(NETLIST))
    assert found["in_csa_out_ff"] == pytest.approx(0.5)
    assert found["sum1_csa_out_ff"] == pytest.approx(6.0)
    assert found["in_vg_f_ff"] == pytest.approx(0.02)
    assert found["in_sum1_ff"] == 0.0
    assert found["in_csa_out_excess_ff"] == pytest.approx(0.5 - 0.3)


def test_excess_is_signed():
    text = NETLIST.replace("Cw2 SUM1 CSA_OUT 6e-15", "Cw2 SUM1 CSA_OUT 20e-15")
    found = couplings.figures(couplings.capacitances(text))
    assert found["in_csa_out_excess_ff"] == pytest.approx(-0.5)
    assert found["in_csa_out_unbalanced_ff"] == pytest.approx(0.5)


def test_other_cells_are_not_counted():
    assert ("A", "B") not in couplings.capacitances(NETLIST)


@pytest.mark.parametrize("text, message", [
    ("* empty\n", "no subcircuit"),
    (NETLIST.replace(" SUM1 VG_F VCM_REPLICA", " VG_F VCM_REPLICA"), "no port SUM1"),
    (NETLIST.replace("0.4f", "lots"), "not a capacitance"),
    (NETLIST.replace("Cw3 VG_F IN 0.02fF", "Cw3 VG_F"), "garbled"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        couplings.capacitances(text)


def test_main_needs_the_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert couplings.main() == 1
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    assert couplings.main() == 0
    assert "in_csa_out_ff = 0.5" in capsys.readouterr().out
