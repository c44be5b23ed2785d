import pytest

from benches.calibrate import CalibrationError, majority, sar, walk


def threshold(flip):
    """Fake comparator that asks for a higher code below flip."""
    calls = []

    def must_rise(code):
        calls.append(code)
        return code < flip

    must_rise.calls = calls
    return must_rise


@pytest.mark.parametrize("flip", [1, 2, 17, 32, 33, 50, 63])
def test_sar_lands_below_the_flip(flip):
    code, trace = sar(threshold(flip))
    assert code == flip - 1
    assert len(trace) in (6, 7)


@pytest.mark.parametrize("flip", [1, 5, 8, 9, 15])
@pytest.mark.parametrize("start", [0, 7, 14])
def test_walk_finds_the_same_pair_from_either_side(flip, start):
    if start >= flip:
        expected_direction = -1
    else:
        expected_direction = 1
    (low, high), trace = walk(threshold(flip), start=start)
    assert (low, high) == (flip - 1, flip)
    codes = [code for code, _ in trace]
    assert codes[0] == start
    assert all(b - a == expected_direction for a, b in zip(codes, codes[1:]))


def test_walk_and_sar_pick_the_same_code():
    for flip in range(1, 16):
        (low, _), _ = walk(threshold(flip))
        code, _ = sar(threshold(flip), bits=4)
        assert low == code


@pytest.mark.parametrize("stuck", [True, False])
def test_sar_rejects_a_stuck_comparator(stuck):
    with pytest.raises(CalibrationError, match="railed"):
        sar(lambda code: stuck)


@pytest.mark.parametrize("stuck", [True, False])
def test_walk_rejects_a_stuck_comparator(stuck):
    with pytest.raises(CalibrationError, match="railed"):
        walk(lambda code: stuck)


def test_majority_votes():
    assert majority(lambda count: [1, 0, 1][:count], 3)
    assert not majority(lambda count: [0, 0, 1][:count], 3)
    with pytest.raises(ValueError):
        majority(lambda count: [1, 1], 2)
