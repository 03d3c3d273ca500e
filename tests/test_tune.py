# ------------------------------------------------------------------
# test_tune.py : input match search of the extracted tune
# ------------------------------------------------------------------

import pytest

from scripts.tune_extracted import match_input


def coupled(calls, lg_root=9.0, ls_root=0.4):
    """Zin with the cross terms of the extracted core near its 50 ohm point."""
    def measure(lg_nh, ls_nh):
        calls.append((lg_nh, ls_nh))
        a, b = lg_nh - lg_root, ls_nh - ls_root
        real = 50 + 8.5 * a + 34 * b + 20 * b**2
        imag = 14 * a - 51 * b + 5 * a**2
        return [4e-3, real, imag, 12.0, -20.0]
    return measure


@pytest.mark.parametrize("start", [(8.998, 0.463), (8.0, 0.7), (10.0, 0.2)],
                         ids=["near", "low_lg_high_ls", "high_lg_low_ls"])
def test_known_root(start):
    calls = []
    lg_nh, ls_nh, history = match_input(coupled(calls), *start)
    assert lg_nh == pytest.approx(9.0, abs=0.03)
    assert ls_nh == pytest.approx(0.4, abs=0.01)
    _, real, imag, *_ = history[-1][2]
    assert abs(real - 50) < 0.3 and abs(imag) < 0.3
    assert len(calls) < 40


def test_steps_are_bounded():
    calls = []
    _, _, history = match_input(coupled(calls), 6.0, 0.4)
    moves = [abs(after[0] - before[0]) for before, after in zip(history, history[1:])]
    assert max(moves) <= 0.5 + 1e-9


def test_flat_zin_fails():
    def flat(lg_nh, ls_nh):
        return [4e-3, 40.0, 5.0, 12.0, -10.0]
    with pytest.raises(SystemExit, match=r"does not move with Lg and Ls"):
        match_input(flat, 9.0, 0.4)


def test_no_root_fails():
    # the resistance never reaches 50 ohm, so the search stops without a match
    def short(lg_nh, ls_nh):
        real = 30 + 5 * abs(ls_nh - 0.4)
        return [4e-3, real, 14 * (lg_nh - 9.0), 12.0, -10.0]
    with pytest.raises(SystemExit, match=r"tune: "):
        match_input(short, 9.0, 0.4)
