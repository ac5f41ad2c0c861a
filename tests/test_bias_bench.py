import pytest

from benches import bias
from char import setup
from hand import tail_current_ua

NETLIST = """* a small eph_cmlbias
.subckt eph_cmlbias VBN VDD VSS
X0 o1 rep ta VSS sg13_lv_nmos w=1.4u l=0.5u
X1 rep VDD s VSS sg13_lv_nmos w=1.5u l=0.13u
Cw0 rep VSS 1f
.ends eph_cmlbias
"""


def test_the_loop_opens_at_the_amplifier_input(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    text = bias.opened_loop(path)
    copy = text.split(".subckt eph_cmlbias_loop")[1]
    assert "X0 o1 rep_loop ta VSS" in copy and "X1 rep VDD s VSS" in copy and "Cw0 rep VSS" in copy
    assert "Lloop rep rep_loop 1G" in copy and copy.split("\n")[0].strip() == "VBN VDD VSS inj"


def test_a_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("eph_cmlbias", "nocell"))
    with pytest.raises(bias.BenchError, match="no .subckt"):
        bias.opened_loop(path)


def test_a_cell_without_a_gate_on_rep_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("o1 rep ta", "o1 ref ta"))
    with pytest.raises(bias.BenchError, match="cannot be opened"):
        bias.opened_loop(path)


def test_tail_current_at_tt_against_the_hand_calculation(tmp_path):
    """The replica holds VDD/4 across R_L, so a load's tail carries about VDD/(4 R_L), with R_L by hand 1476 ohm."""
    extracted = setup.ROOT / "build" / "extracted"
    for cell in ("eph_cmlbias", "eph_c2m_x1"):
        assert (extracted / f"{cell}.spice").is_file(), f"no extracted netlist of {cell}; make char writes it"
    netlist = tmp_path / "cells.spice"
    netlist.write_text((extracted / "eph_cmlbias.spice").read_text() + (extracted / "eph_c2m_x1.spice").read_text())
    corner = setup.corner("tt")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(setup.conditions(corner)) + "\n")
    (tmp_path / ".spiceinit").write_text(setup.spiceinit())
    opened = tmp_path / "opened.spice"
    opened.write_text(bias.opened_loop(netlist))
    common = [f".include {header}", f".include {opened}"]
    hand = tail_current_ua(corner.vdd)
    simulated = bias.tail_current(tmp_path, common, 1)
    assert abs(simulated / hand - 1) < 0.1, f"tail {simulated:.1f} uA, hand calculation {hand:.1f} uA"
