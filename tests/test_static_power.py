import pytest

from char import liberty, setup
from hand import LOAD_OHM, tail_current_ua

LIBRARIES = [setup.ROOT / "lib" / f"{corner.library}.lib" for corner in setup.corners()]
TOLERANCE = 0.1


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_every_cell_has_its_static_power(path):
    library = liberty.read(path)
    for cell in library.all("cell"):
        assert cell.number("cell_leakage_power") >= 0, f"{cell.name} in {path.name}"


def test_cml_driver_static_power_is_its_tail_current_times_vdd():
    """eph_c2m_x1 draws its tail current and nothing else that counts, so its static power is VDD times VDD/(4 R_L).

    A missed tail or a power taken in the wrong unit is off by far more than the tolerance."""
    corner = setup.corner("tt")
    library = liberty.read(setup.ROOT / "lib" / f"{corner.library}.lib")
    assert library.attributes["leakage_power_unit"] == "1pW"
    static_uw = library.one("cell", "eph_c2m_x1").number("cell_leakage_power") * 1e-6
    hand_uw = corner.vdd * tail_current_ua(corner.vdd)
    assert abs(static_uw / hand_uw - 1) < TOLERANCE, f"Liberty gives {static_uw:.1f} uW, the hand calculation {hand_uw:.1f} uW"


def test_bias_cell_static_power_by_hand():
    """signoff does not simulate eph_cmlbias's static power again, so it is checked here by hand.

    The replica carries VDD/4 across R_L, the divider is twelve R_L units, and the
    amplifier's tail mirrors the chain of eight units into the diode M6 one to
    one. VGS of M6, 1.4/1 um at about 50 uA, is taken as 0.62 V."""
    corner = setup.corner("tt")
    library = liberty.read(setup.ROOT / "lib" / f"{corner.library}.lib")
    static_uw = library.one("cell", "eph_cmlbias").number("cell_leakage_power") * 1e-6
    chain_ua = (corner.vdd - 0.62) / (8 * LOAD_OHM) * 1e6
    hand_ua = tail_current_ua(corner.vdd) + corner.vdd / (12 * LOAD_OHM) * 1e6 + 2 * chain_ua
    hand_uw = corner.vdd * hand_ua
    assert abs(static_uw / hand_uw - 1) < TOLERANCE, f"Liberty gives {static_uw:.1f} uW, the hand calculation {hand_uw:.1f} uW"
