import itertools

import pytest

from fletsub import gen_refladder as ladder


def test_each_window_meets_every_fine_comparator_once():
    for subrange in range(16):
        lines = sorted(ladder.line_of(index) for index in ladder.window(subrange))
        assert lines == list(range(1, 16))


def test_windows_span_taps_minus_3_to_131():
    assert ladder.selected_taps() == list(range(-3, 132))
    assert list(ladder.window(0)) == list(range(-3, 12))
    assert list(ladder.window(15)) == list(range(117, 132))


def filtered(word):
    therm = [1] + word + [0]
    return [1] + [int(therm[k - 1] + therm[k] + therm[k + 1] >= 2) for k in range(1, 16)] + [0, 0]


def enabled(word):
    """Taps that the decoder's equations switch on for a coarse word THC1..THC15."""
    t = filtered(word)
    on = set()
    for index in ladder.selected_taps():
        name = ladder.enable_of(index)
        c = int(name[3:])
        if name.startswith("one") and t[c] and not t[c + 1]:
            on.add(index)
        if name.startswith("two") and t[c] and not t[c + 2]:
            on.add(index)
    return on


@pytest.mark.parametrize("subrange", range(16))
def test_clean_thermometer_switches_its_window_alone(subrange):
    word = [1] * subrange + [0] * (15 - subrange)
    assert enabled(word) == set(ladder.window(subrange))


def test_single_bubbles_switch_exactly_one_window():
    for subrange, flip in itertools.product(range(16), range(15)):
        word = [1] * subrange + [0] * (15 - subrange)
        word[flip] ^= 1
        taps = enabled(word)
        assert any(taps == set(ladder.window(c)) for c in range(16)), (subrange, flip)


def test_review_bubbles_pick_the_merge_sub_range():
    # THC[7:1] = 0010111 and THC[8:1] = 01101111, listed from THC1 up
    assert enabled([1, 1, 1, 0, 1, 0, 0] + [0] * 8) == set(ladder.window(4))
    assert enabled([1, 1, 1, 1, 0, 1, 1, 0] + [0] * 7) == set(ladder.window(7))


def test_decoder_netlist_has_one_enable_pair_for_each_group():
    text = ladder.netlist()
    groups = {ladder.enable_of(index) for index in ladder.selected_taps()}
    assert len(groups) == 31
    for name in groups:
        assert f" en_{name} " in text and f" enb_{name} " in text
    gates = [line for line in text.splitlines() if line.startswith(("xmgn_RF", "xmgp_RF"))]
    assert len(gates) == 4 * 135
