import re
from pathlib import Path

import numpy as np
import pytest

from model import overload

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def modulator():
    return overload.Modulator()


def test_longest_run_counts_equal_bits():
    assert overload.longest_run([1, 1, -1, -1, -1, 1]) == 3
    assert overload.longest_run([-1]) == 1
    assert overload.longest_run([]) == 0


def test_garbled_input_fails(modulator):
    with pytest.raises(ValueError):
        overload.longest_run([1, 0, 1])
    with pytest.raises(ValueError):
        modulator.run([0.5, float("nan")])
    with pytest.raises(ValueError):
        modulator.run(np.zeros((2, 2)))
    with pytest.raises(ValueError):
        modulator.run([0.5], run_limit=1)


def test_dither_is_the_logic_prbs():
    # from all ones the register shifts in zeros, so its top bit stays high for 15 cycles
    signs = overload.dither_signs(2 * 32767)
    assert list(signs[:17]) == [1] * 15 + [-1] * 2
    assert np.array_equal(signs[:32767], signs[32767:])
    assert signs[:32767].sum() == 1


def test_bit_mean_follows_the_input_and_its_sign(modulator):
    for level in (0.35, -0.35, 0.7, -0.7):
        bits, resets = modulator.run(np.full(4000, level), overload.RUN_LIMIT)
        assert abs(np.mean(bits[overload.START:]) - level) < 0.005
        assert not resets.any()


def test_longest_run_at_the_stable_input(modulator):
    # half or twice the dither gives 10 or 15
    bits, _ = modulator.run(np.full(4000, overload.STABLE_INPUT))
    assert overload.longest_run(bits[overload.START:]) == 12
    assert overload.RUN_LIMIT >= overload.MARGIN * 12


def test_beyond_full_scale_trips_and_trips_again(modulator):
    assert overload.trip_cycles(modulator, 0.0, 1.25) == 31
    assert overload.trip_cycles(modulator, 0.0, -1.25) == 30
    _, resets = modulator.run(np.full(400, 1.25), overload.RUN_LIMIT)
    gaps = np.diff(np.flatnonzero(resets))
    assert gaps.size >= 10
    assert np.all(gaps >= overload.RUN_LIMIT)
    assert np.all(gaps <= overload.RUN_LIMIT + overload.TRIP_ALLOWANCE)


def test_resets_bound_the_windup_without_clamps():
    unclamped = overload.Modulator(clamped=False)
    assert overload.recovery_cycles(unclamped, 1.25, -0.5, None) is None
    assert overload.recovery_cycles(unclamped, 1.25, -0.5, overload.RUN_LIMIT) <= overload.RUN_LIMIT


def test_logic_uses_the_model_limit():
    text = (ROOT / "rtl" / "overload.sv").read_text()
    assert re.findall(r"parameter int RUN_LIMIT = (\d+)", text) == [str(overload.RUN_LIMIT)]
