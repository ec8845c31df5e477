import pytest

from coquina import strike


def test_worst_move_either_order():
    small, large = strike.Move("a", 515, 516), strike.Move("b", 515, 511)
    assert strike.worst_move([small, large]) is large
    assert strike.worst_move([large, small]) is large
    assert large.lsb == -4


def test_move_sign():
    assert strike.Move("up", 508, 530).lsb == 22


def test_no_moves_or_bad_codes_fail():
    with pytest.raises(ValueError):
        strike.worst_move([])
    with pytest.raises(ValueError):
        strike.Move("garbled", 512, None)
    with pytest.raises(ValueError):
        strike.Move("out of range", 512, 1024)
