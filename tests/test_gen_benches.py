import re

import pytest

from fletsub import gen_benches
from fletsub.metrics import LSB


def source(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    values = re.findall(r"([-\d.]+)n", line)
    return [float(value) * 1e-9 for value in values]


def decks():
    return {name: gen_benches.deck(name, **settings) for name, settings in gen_benches.BENCHES.items()}


@pytest.mark.parametrize("name", ["convert", "ramp80", "ramp20"])
def test_clock_runs_at_twice_the_sample_rate_with_half_duty(name):
    period = gen_benches.BENCHES[name]["period"]
    delay, rise, fall, width, repeat = source(decks()[name], "vck")
    assert repeat == pytest.approx(period / 2)
    assert width + (rise + fall) / 2 == pytest.approx(period / 4)
    assert delay + rise / 2 == pytest.approx(gen_benches.FIRST_Q0)


@pytest.mark.parametrize("name", ["convert", "ramp20"])
def test_reset_ends_before_a_q2_and_sync_covers_q0_to_q2(name):
    period = gen_benches.BENCHES[name]["period"]
    text = decks()[name]
    release = source(text, "vrst")[0]
    q0 = gen_benches.FIRST_Q0
    phase = ((release - q0) % period) / period
    assert 0.25 < phase < 0.5
    sync = source(text, "vsync")
    start = (sync[0] + sync[1]) / 2
    stop = (sync[2] + sync[3]) / 2
    assert ((start - q0) % period) / period == pytest.approx(0, abs=0.02)
    assert stop - start == pytest.approx(period / 2, rel=0.02)


def test_staircase_holds_each_level_a_period_from_q0():
    points = gen_benches.staircase([0.1, -0.2], 12.5e-9, +1)
    pairs = [(float(t[:-1]) * 1e-9, float(v)) for t, v in zip(points.split()[0::2], points.split()[1::2])]
    assert pairs[1] == (pytest.approx(gen_benches.FIRST_Q0), pytest.approx(0.30))
    assert pairs[2] == (pytest.approx(gen_benches.FIRST_Q0 + 200e-12), pytest.approx(0.35))
    assert pairs[4] == (pytest.approx(gen_benches.FIRST_Q0 + 12.5e-9 + 200e-12), pytest.approx(0.20))
    negative = gen_benches.staircase([0.1], 12.5e-9, -1).split()
    assert float(negative[-1]) == pytest.approx(0.25)


def test_levels_lie_at_code_centres():
    assert gen_benches.level(0) == pytest.approx(-0.5 + LSB / 2)
    assert gen_benches.level(127) == pytest.approx(0.5 - LSB / 2)


def test_convert_levels_alternate_across_mid_scale_with_full_jumps():
    codes = gen_benches.CONVERT_CODES
    assert len(codes) == 16
    assert all((a < 64) != (b < 64) for a, b in zip(codes, codes[1:]))
    assert max(abs(a // 8 - b // 8) for a, b in zip(codes, codes[1:])) == 15


def test_meta_matches_the_record():
    text = decks()["ramp80"]
    assert "echo samples 128 >> meta.txt" in text
    assert "wrdata supply.txt" in text
    assert "wrdata supply.txt" not in decks()["convert"]


def test_sine_codes_known_answer():
    # a sine of one cycle in four samples: zero, the top, zero, the bottom
    assert gen_benches.sine_codes(1, 4, 4) == [64, 127, 64, 0]
    # an eighth of a cycle: 64 + 64 / sqrt(2) = 109.25, and the top clipped to 127
    assert gen_benches.sine_codes(1, 8, 3) == [64, 109, 127]


def test_sine20_changes_sub_range_at_every_sample_and_continues_its_warm_up():
    settings = gen_benches.BENCHES["sine20"]
    codes = settings["codes"]
    assert len(codes) == 16
    assert all(a // 8 != b // 8 for a, b in zip(codes, codes[1:]))
    assert settings["warmup"] + codes == gen_benches.sine_codes(29, 64, 20)
    assert min(codes) <= 4 and max(codes) == 127


def test_sine20_is_a_low_power_power_bench():
    text = decks()["sine20"]
    assert "vspeed speed 0 0" in text
    assert "echo samples 16 >> meta.txt" in text
    assert "wrdata supply.txt" in text


def _alters(deck, source):
    """Value lists of every `alter @SOURCE[pwl]` line, in deck order."""
    rows = []
    for line in deck.splitlines():
        text = line.strip()
        if text.startswith(f"alter @{source}[pwl] = ["):
            rows.append(text.split("[", 2)[2].rstrip(" ]").split())
    return rows


def _seconds(token):
    return float(token[:-1]) * 1e-9 if token.endswith("n") else float(token)


def test_subtha_select_stopped_clocks_end_with_the_q2_pulse_of_their_sample():
    deck = gen_benches.subtha_select()
    clocks = _alters(deck, "vck")
    assert len(clocks) == 4
    for sample, values in zip((3, 4, 5, 7), clocks):
        rises = [_seconds(values[i]) for i in range(0, len(values) - 2, 2)
                 if values[i + 1] == "0" and values[i + 3] == "$vd"]
        q2 = gen_benches.FIRST_Q0 + sample * 12.5e-9 + 12.5e-9 / 2
        assert abs(rises[-1] - (q2 - gen_benches.EDGE_CLOCK / 2)) < 1e-12
        assert values[-1] == "0"


def test_subtha_select_stopped_inputs_keep_their_sample_and_its_sign():
    deck = gen_benches.subtha_select()
    expected = {3: 0.05, 4: 0.55, 5: 0.05, 7: 0.55}
    for (sample, inp), values in zip(expected.items(), _alters(deck, "vinp")):
        assert abs(_seconds(values[-2]) - (gen_benches.FIRST_Q0 + sample * 12.5e-9
                                            + gen_benches.EDGE_IN)) < 1e-12
        assert float(values[-1]) == inp
    for (sample, inp), values in zip(expected.items(), _alters(deck, "vinn")):
        assert abs(float(values[-1]) - (0.6 - inp)) < 1e-9
