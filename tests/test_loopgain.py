import numpy as np
import pytest

from kraalhold.loopgain import LoopError, crossover, middlebrook, phase_margin_deg

FREQUENCY = np.logspace(3, 10, 701)


def two_pole_loop(a0, p1, p2, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def exact_two_pole_margin(a0, p1, p2):
    # |T| = 1 solved numerically on a fine grid, then the phase there
    fine = np.logspace(3, 11, 400001)
    loop = two_pole_loop(a0, p1, p2, fine)
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[k])), fine[k]


@pytest.mark.parametrize("p2", [150e6, 300e6, 1e9])
def test_two_pole_margin(p2):
    loop = two_pole_loop(1000, 100e3, p2)
    margin, unity = phase_margin_deg(FREQUENCY, loop)
    expected, expected_unity = exact_two_pole_margin(1000, 100e3, p2)
    assert margin == pytest.approx(expected, abs=0.2)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_single_pole_margin_is_ninety():
    loop = two_pole_loop(1000, 100e3, 1e15)
    margin, unity = phase_margin_deg(FREQUENCY, loop)
    assert margin == pytest.approx(90, abs=0.2)
    assert unity == pytest.approx(100e6, rel=0.01)


def test_lower_margin_for_closer_pole():
    close, _ = phase_margin_deg(FREQUENCY, two_pole_loop(1000, 100e3, 100e6))
    far, _ = phase_margin_deg(FREQUENCY, two_pole_loop(1000, 100e3, 1e9))
    assert close < far
    assert close == pytest.approx(exact_two_pole_margin(1000, 100e3, 100e6)[0], abs=0.2)


def test_swapped_sign_is_refused():
    with pytest.raises(LoopError, match="not negative"):
        phase_margin_deg(FREQUENCY, -two_pole_loop(1000, 100e3, 1e9))


def test_open_loop_and_no_crossover_fail():
    with pytest.raises(LoopError, match="not closed"):
        crossover(FREQUENCY, np.full(FREQUENCY.size, 0.5))
    with pytest.raises(LoopError, match="stays above"):
        crossover(FREQUENCY, np.full(FREQUENCY.size, 5.0))
    with pytest.raises(LoopError, match="NaN"):
        crossover(FREQUENCY, np.full(FREQUENCY.size, np.nan))


def test_middlebrook_recovers_loaded_loop():
    # driver with open-circuit gain -A and output impedance zd into a load impedance zl;
    # the loaded loop gain is A zl / (zl + zd)
    s = 2j * np.pi * FREQUENCY
    gain = 2000 / (1 + s / (2 * np.pi * 50e3))
    driver = 150 + 1 / (s * 1e-12)
    load = 1 / (s * 2.5e-12) + 40
    tv = gain + driver / load
    ti = (gain + 1) * load / driver
    expected = gain * load / (load + driver)
    assert np.allclose(middlebrook(tv, ti), expected, rtol=1e-9)

    # either injection alone is off where the impedances are comparable
    assert not np.allclose(tv, expected, rtol=0.01)
    assert not np.allclose(ti, expected, rtol=0.01)
