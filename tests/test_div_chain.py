import random

import pytest

# Logic of the divider at the level of oscillator edges, with the flop equations of div23 as drawn in
# circuits/div23.spice. Each oscillator edge ripples through the cells in order, so a cell reads the
# modout of the next cell before that cell has moved on this edge.


class Cell:
    def __init__(self, state=(0, 0, 0)):
        self.out, self.state, self.modout = state

    def clock(self, modin, p):
        out_b, state_b = 1 - self.out, 1 - self.state
        swallow_b = 1 - (p & modin)
        next_out = out_b & (state_b | swallow_b)
        next_modout = out_b & (state_b | (modin & (1 - p)))
        rose = next_out and not self.out
        self.out, self.state, self.modout = next_out, self.out, next_modout
        return rose


def run(words, gated=True, warm=20, start=None):
    """Counts between div edges and the word at p_in at the first edge of each count."""
    cells = [Cell(s) for s in (start or [(0, 0, 0)] * 4)]
    sequence = [words[0]] * warm + list(words)
    held = sequence[0]
    enable = (held >> 4) & 1
    following = 1
    div = 0
    edges = []
    loaded = []
    edge = 0
    while following < len(sequence) and edge < 40 * len(sequence):
        edge += 1
        # retiming flop takes modout1 before cell 1 moves; its rise loads the register
        rise = cells[0].modout and not div
        div = cells[0].modout
        if rise:
            held = sequence[following]
            following += 1
            edges.append(edge)
            loaded.append(held)
        bits = [(held >> k) & 1 for k in range(5)]
        for index, cell in enumerate(cells):
            if index == 3:
                if gated and not enable:
                    break
                modin = 1
            elif index == 2:
                modin = cells[3].modout | (1 - bits[4])
            else:
                modin = cells[index + 1].modout
            if not cell.clock(modin, bits[index]):
                break
        # clock gate latch, open while the third cell's output is low
        if not cells[2].out:
            enable = bits[4]
    counts = [b - a for a, b in zip(edges, edges[1:])]
    return counts[warm:], loaded[warm:len(counts)]


@pytest.mark.parametrize("modulus", range(8, 32))
def test_fixed_modulus(modulus):
    counts, words = run([modulus] * 6)
    assert counts == words == [modulus] * 4


@pytest.mark.parametrize("pair", [(15, 16), (19, 20), (23, 24), (14, 17), (22, 26), (14, 26), (15, 31)])
def test_word_at_the_div_edge_sets_the_next_count(pair):
    first, second = pair
    counts, words = run([24, first, second, first, first, second, second, first] * 2)
    assert counts == words


def test_random_words_after_a_four_cell_start():
    rng = random.Random(5)
    for _ in range(100):
        words = [24] + [rng.randint(14, 26) for _ in range(30)]
        counts, loaded = run(words, warm=3)
        assert counts == loaded


def test_free_running_fourth_cell_miscounts_at_sixteen():
    # without the clock gate the fourth cell keeps dividing while out of the chain, and its phase at
    # the change from 15 to 16 is arbitrary
    counts, words = run([15, 16, 15, 16, 15, 15, 16, 16, 15, 15, 15, 16] * 2, gated=False)
    assert counts != words
    counts, words = run([15, 16, 15, 16, 15, 15, 16, 16, 15, 15, 15, 16] * 2, gated=True)
    assert counts == words


def test_four_cycles_of_sixteen_or_more_set_the_fourth_cell_after_power_up():
    # the fourth cell keeps its power-up state while the chain runs on three cells, so counting is exact
    # only after four cycles of a word of 16 or more
    rng = random.Random(7)
    early = 0
    for _ in range(200):
        start = [tuple(rng.randint(0, 1) for _ in range(3)) for _ in range(4)]
        prefix = [rng.choice([16, 17, 20, 24, 26])] * 5
        words = prefix + [rng.randint(14, 26) for _ in range(30)]
        counts, loaded = run(words, warm=0, start=start)
        wrong = [k for k, (c, w) in enumerate(zip(counts, loaded)) if c != w]
        assert all(k < len(prefix) - 1 for k in wrong)
        counts, loaded = run([14] * 6 + words[5:], warm=0, start=start)
        early += counts != loaded
    assert early > 0
