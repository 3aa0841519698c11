import math

import numpy as np
import pytest

from kraalhold import split
from kraalhold.modelbench import BenchError


def record(hd3_db, hd3_deg, samples=64, cycles=29):
    n = np.arange(samples)
    phase = 2 * np.pi * cycles * n / samples + 0.4
    return 0.6 * np.cos(phase) + 0.6 * 10 ** (hd3_db / 20) * np.cos(3 * phase + math.radians(hd3_deg))


def log(**columns):
    names = ("held", "sp", "sn", "ip", "in", "ap", "an", "xp", "xn")
    values = {name: np.zeros(64) for name in names}
    values.update(columns)
    return "\n".join("split " + " ".join(f"{value:.12g}" for value in [k] + [values[name][k] for name in names])
                     for k in range(64))


def test_a_known_third_harmonic_and_its_phase():
    phasor = split.third_harmonic(record(-80, 90))
    assert 20 * math.log10(abs(phasor)) == pytest.approx(-80, abs=1e-6)
    assert math.degrees(math.atan2(phasor.imag, phasor.real)) == pytest.approx(90, abs=1e-6)


def test_steps_add_up_to_the_held_harmonic():
    clean = record(-200, 0)
    pins = record(-90, 90)
    held = record(-80, 120)
    text = log(held=held, sp=clean / 2, sn=-clean / 2, ip=pins / 2, **{"in": -pins / 2},
               ap=pins / 2, an=-pins / 2)
    figures = split.figures(split.split_rows(text))
    shares = sum(figures[f"step_{name}_share_pct"] for name, _, _ in split.STEPS)
    assert shares == pytest.approx(100, abs=1e-3)
    assert figures["hd3_held_dbc"] == pytest.approx(-80, abs=1e-6)
    assert figures["step_input_switch_dbc"] < -150


def test_a_missing_sample_is_an_error():
    text = log(held=record(-80, 0))
    with pytest.raises(BenchError, match="expected 0 to 63"):
        split.split_rows("\n".join(text.splitlines()[:-1]))
