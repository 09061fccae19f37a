"""Phase of the 15-stage gated ring and its cycle counter, as the logic decodes it."""

STAGES = 15
PHASES = 2 * STAGES
COUNTER_STATES = 32
FULL_SCALE = PHASES * COUNTER_STATES


def ring_phase(stages):
    """Steps since stage 0 last rose, from the frozen stage levels (index 0 is s0)."""
    if len(stages) != STAGES or any(level not in (0, 1) for level in stages):
        raise ValueError(f"expected {STAGES} stage levels of 0 or 1, got {stages!r}")

    unstable = [u for u in range(STAGES) if stages[u] == stages[(u - 1) % STAGES]]
    if len(unstable) != 1:
        raise ValueError(f"ring state {stages!r} has {len(unstable)} travelling edges, not one")

    offset = (unstable[0] - 1) % STAGES
    return offset if stages[0] == 1 else STAGES + offset


def total_phase(stages, count):
    """Phase in raw steps, modulo the counter's range."""
    if not 0 <= count < COUNTER_STATES:
        raise ValueError(f"counter value {count} outside 0..{COUNTER_STATES - 1}")
    return (PHASES * count + ring_phase(stages)) % FULL_SCALE


def phase_difference(later, earlier):
    """Steps advanced from one reading to the next, in 0..FULL_SCALE-1."""
    return (later - earlier) % FULL_SCALE
