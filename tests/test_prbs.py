"""The PRBS7 register and its PWL source."""

import pytest

from benches.prbs import PERIOD, PatternError, prbs7, pwl

# The register run by hand from 1111111 for its first 32 bits
FIRST_BITS = "11111110000001000001100001010001"


# Register

def test_the_first_bits_are_those_worked_by_hand():
    assert "".join(map(str, prbs7(len(FIRST_BITS)))) == FIRST_BITS


@pytest.mark.parametrize("seed", [0b1111111, 0b0000001, 0b1010101])
def test_the_pattern_repeats_after_127_bits_and_no_sooner(seed):
    bits = prbs7(3 * PERIOD, seed)
    assert bits[PERIOD:2 * PERIOD] == bits[:PERIOD] == bits[2 * PERIOD:]
    assert all(bits[shift:shift + PERIOD] != bits[:PERIOD] for shift in range(1, PERIOD))


@pytest.mark.parametrize("seed", [0b1111111, 0b0000001, 0b1010101])
def test_a_period_holds_64_ones(seed):
    assert sum(prbs7(PERIOD, seed)) == 64


def test_a_later_seed_starts_later_in_the_same_pattern():
    # After 7 bits only stage 1 is set
    assert prbs7(40, 0b0000001) == prbs7(47)[7:]


@pytest.mark.parametrize("count, seed, says", [
    (10, 0, "seed must be 1 to 127"),
    (10, 128, "seed must be 1 to 127"),
    (10, -1, "seed must be 1 to 127"),
    (10, 1.0, "seed must be 1 to 127"),
    (-1, 1, "count of bits"),
    (2.5, 1, "count of bits"),
    ("8", 1, "count of bits"),
    (True, 1, "count of bits"),
])
def test_a_garbled_count_or_seed_fails(count, seed, says):
    with pytest.raises(PatternError, match=says):
        prbs7(count, seed)


def test_no_bits_are_no_bits():
    assert prbs7(0) == []


# Source

def test_the_source_has_points_at_the_changes_only():
    assert pwl([1, 1, 0], 1.2) == "pwl(0.0000n 0 0.5000n 0 0.5200n 1.2 2.5000n 1.2 2.5200n 0)"


def test_a_pattern_that_starts_low_waits_for_its_first_one():
    assert pwl([0, 1], 1.0, start_ns=0, bit_ns=0.5, edge_ps=10) == "pwl(0.0000n 0 0.5000n 0 0.5100n 1)"


@pytest.mark.parametrize("bits, options, says", [
    ([1, 2], {}, "bits of 0 and 1"),
    ([1, 0], {"edge_ps": 1000}, "do not fit"),
    ([1, 0], {"edge_ps": 0}, "do not fit"),
    ([1, 0], {"start_ns": -1}, "do not fit"),
])
def test_a_garbled_pattern_or_timing_fails(bits, options, says):
    with pytest.raises(PatternError, match=says):
        pwl(bits, 1.2, **options)
