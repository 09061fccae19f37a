import pytest

from measure import ring


def states_after_rise():
    # just after s0 rises, stage 1 still equals s0 and flips next
    levels = [1, 1] + [k % 2 for k in range(2, ring.STAGES)]
    sequence = []
    unstable = 1
    for _ in range(ring.PHASES):
        sequence.append(list(levels))
        levels[unstable] ^= 1
        unstable = (unstable + 1) % ring.STAGES
    return sequence


def test_every_step_of_one_period():
    phases = [ring.ring_phase(levels) for levels in states_after_rise()]
    assert phases == list(range(ring.PHASES))


def test_counter_weights_whole_periods():
    levels = states_after_rise()[7]
    assert ring.total_phase(levels, 3) == 3 * 30 + 7
    assert ring.total_phase(levels, 31) == 31 * 30 + 7


def test_difference_wraps_forward():
    assert ring.phase_difference(5, 950) == 15
    assert ring.phase_difference(950, 5) == 945


@pytest.mark.parametrize("levels", [
    [0] * 15,
    [1, 1, 1, 1] + [0, 1] * 5 + [0],
])
def test_inconsistent_state_fails(levels):
    with pytest.raises(ValueError):
        ring.ring_phase(levels)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        ring.ring_phase([1, 0, 2] + [0] * 12)
    with pytest.raises(ValueError):
        ring.ring_phase([1, 0])
    with pytest.raises(ValueError):
        ring.total_phase(states_after_rise()[0], 32)
