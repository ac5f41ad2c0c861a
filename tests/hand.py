"""Hand calculations that the tests compare simulations with."""

# rppd: 260 ohm per square over a 2.6 um body 0.506 um wide, and 70 ohm at each head
LOAD_OHM = 260 * 2.6 / 0.506 + 2 * 70


def tail_current_ua(vdd):
    """The replica holds VDD/4 across R_L, so each CML tail carries VDD/(4 R_L)."""
    return vdd / (4 * LOAD_OHM) * 1e6
