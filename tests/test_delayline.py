# Delay-line figure tests

import pytest

from latskew.delayline import figures


def delays_from(steps, first=50e-12):
    delays = [first]
    for step in steps:
        delays.append(delays[-1] - step)
    return delays


# One short and one long step, placed so that code order matters
STEPS = [100e-15] * 63
STEPS[10], STEPS[40] = 50e-15, 250e-15


def test_figures_of_unequal_steps():
    for steps in (STEPS, STEPS[::-1]):
        result = figures(delays_from(steps))
        assert result["range_ps"] == pytest.approx(sum(steps) * 1e12)
        assert result["range_below_ps"] == pytest.approx(sum(steps[:32]) * 1e12)
        assert result["range_above_ps"] == pytest.approx(sum(steps[32:]) * 1e12)
        assert result["step_min_fs"] == pytest.approx(50)
        assert result["step_max_fs"] == pytest.approx(250)


def test_figures_show_reversed_and_non_monotonic_codes():
    result = figures(delays_from(STEPS)[::-1])
    assert result["range_ps"] == pytest.approx(-sum(STEPS) * 1e12)
    assert result["step_min_fs"] == pytest.approx(-250)
    assert result["step_max_fs"] == pytest.approx(-50)

    steps = list(STEPS)
    steps[20] = -30e-15
    assert figures(delays_from(steps))["step_min_fs"] == pytest.approx(-30)


@pytest.mark.parametrize(
    "delays",
    [delays_from(STEPS)[:63], delays_from(STEPS) + [0.0], delays_from(STEPS)[:63] + [float("nan")]],
    ids=["63 codes", "65 codes", "nan"],
)
def test_figures_rejects_bad_input(delays):
    with pytest.raises(ValueError):
        figures(delays)
