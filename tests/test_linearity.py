import math

import pytest

from coquina import linearity


def quantiser(gain, offset, bow=0.0, low=-0.4375, high=0.4375):
    """Codes of a converter with gain and offset errors and an optional parabolic bow, zero at the ends."""

    def convert(level):
        position = (2 * level - low - high) / (high - low)
        return max(0, min(1023, math.floor(512 + gain * 1024 * level + offset + bow * (1 - position ** 2))))

    return convert


def sweep(convert, full_scale=0.5):
    low, high = linearity.end_levels(full_scale)
    line = linearity.EndLine(low, convert(low), high, convert(high))
    levels = line.inner_levels()
    codes = [convert(level) for level in levels]
    return line, levels, codes


@pytest.mark.parametrize("gain, offset", [(1.0, 0.0), (0.97, 3.3), (1.04, -7.8), (0.9, 0.49)])
def test_ideal_quantiser_has_no_error_after_the_fit(gain, offset):
    line, levels, codes = sweep(quantiser(gain, offset))
    assert [line.error(level, code) for level, code in zip(levels, codes)] == pytest.approx([0] * 6, abs=1e-9)


@pytest.mark.parametrize("bow", [4.0, -4.0, 2.0])
def test_bowed_transfer_gives_its_bow(bow):
    # the ends sit exactly on code centres, so the middle levels show the bow rounded to whole codes
    line, levels, codes = sweep(quantiser(1.0, 0.5, bow))
    worst = linearity.worst_error(line, levels, codes)
    assert worst == pytest.approx(bow, abs=0.51)
    assert math.copysign(1, worst) == math.copysign(1, bow)


def test_inner_levels_lie_at_code_centres_of_the_end_line():
    line = linearity.EndLine(-0.5, 100, 0.5, 900)
    for code, level in zip(line.inner_codes(), line.inner_levels()):
        assert line.code(level) == pytest.approx(code + 0.5)
    assert line.inner_codes() == [214, 329, 443, 557, 671, 786]


def test_offset_sign_and_size():
    line, _, _ = sweep(quantiser(1.0, 3.5))
    assert line.offset() == pytest.approx(3.5, abs=0.5)
    line, _, _ = sweep(quantiser(1.0, -6.5))
    assert line.offset() == pytest.approx(-6.5, abs=0.5)


def test_worst_error_picks_the_largest_either_order():
    line = linearity.EndLine(-1.0, 0, 1.0, 1000)
    levels = [line.level(300.5), line.level(700.5)]
    assert linearity.worst_error(line, levels, [301, 698]) == pytest.approx(-2)
    assert linearity.worst_error(line, levels[::-1], [698, 301]) == pytest.approx(-2)
    assert linearity.worst_error(line, levels, [298, 701]) == pytest.approx(-2)


def test_swapped_end_codes_fail():
    with pytest.raises(ValueError):
        linearity.EndLine(-0.5, 900, 0.5, 100)


def test_missing_or_garbled_codes_fail():
    line = linearity.EndLine(-0.5, 100, 0.5, 900)
    with pytest.raises(ValueError):
        linearity.worst_error(line, [0.0, 0.1], [500])
    with pytest.raises(ValueError):
        line.error(0.0, 500.5)
    with pytest.raises(ValueError):
        linearity.EndLine(-0.5, 100.2, 0.5, 900)
