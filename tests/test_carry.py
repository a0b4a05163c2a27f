# ------------------------------------------------------------------------------
# test_carry.py    Carry step excess from mid-rail frequencies
# ------------------------------------------------------------------------------

import pytest

from manor.carry import carry_codes, carry_excess_pct

LSB = 50e6


def ladder(excess):
    """Mid-rail frequencies with an LSB step and the given extra step at each carry."""
    frequency, value = {}, 9e9
    for code in range(64):
        if code:
            value += LSB * (1 + excess.get(code, 0.0))
        frequency[code] = value
    return frequency


def test_codes_around_the_carries():
    assert carry_codes() == [15, 16, 31, 32, 47, 48]


def test_one_neighbouring_step_is_enough():
    # Codes 30 to 32 only, as the lower tune half holds them: the step into
    # 32 is compared with the step into 31 alone
    frequency = {code: value for code, value in ladder({31: 0.1, 32: 0.05}).items() if 30 <= code <= 32}
    assert carry_excess_pct(frequency, carries=(32,)) == pytest.approx(100 * (1.05 / 1.1 - 1), abs=1e-6)


def test_no_neighbouring_step_fails():
    frequency = {code: value for code, value in ladder({}).items() if code in (31, 32)}
    with pytest.raises(ValueError):
        carry_excess_pct(frequency, carries=(32,))


def test_known_excess():
    assert carry_excess_pct(ladder({32: 0.03})) == pytest.approx(3.0, abs=1e-6)


def test_short_carry_is_negative():
    assert carry_excess_pct(ladder({16: -0.02, 32: -0.05, 48: -0.04})) == pytest.approx(-2.0, abs=1e-6)


def test_worst_carry_in_either_order():
    assert carry_excess_pct(ladder({16: 0.01, 48: 0.04})) == pytest.approx(4.0, abs=1e-6)
    assert carry_excess_pct(ladder({16: 0.04, 48: 0.01})) == pytest.approx(4.0, abs=1e-6)


def test_missing_code_fails():
    frequency = ladder({})
    del frequency[31]
    with pytest.raises(ValueError):
        carry_excess_pct(frequency)


def test_falling_frequency_fails():
    frequency = ladder({})
    frequency[32] = frequency[31] - 1e6
    with pytest.raises(ValueError):
        carry_excess_pct(frequency)
