import math

import pytest

from quotabias.trim import TrimError, search


def table(gains):
    return lambda code: gains[code]


def test_exact_hit_on_a_rising_table():
    gains = [9.0 + 0.5 * code for code in range(16)]  # 13 dB at code 8
    code, gain, steps = search(table(gains))
    assert (code, gain) == (8, 13.0)
    assert [c for c, _ in steps[:4]] == [8, 12, 10, 9]


def test_next_code_up_taken_when_nearer():
    gains = [10.0 + 0.4 * code for code in range(16)]
    gains[8] = 13.1  # 12.8 at code 7
    code, gain, _ = search(table(gains))
    assert (code, gain) == (8, 13.1)


def test_found_code_kept_when_nearer():
    gains = [10.0 + 0.4 * code for code in range(16)]
    gains[7] = 12.95
    code, gain, _ = search(table(gains))
    assert (code, gain) == (7, 12.95)


def test_target_below_every_code_gives_zero():
    gains = [14.0 + 0.3 * code for code in range(16)]
    assert search(table(gains))[0] == 0


def test_target_above_every_code_gives_fifteen():
    gains = [5.0 + 0.3 * code for code in range(16)]
    assert search(table(gains))[0] == 15


def test_falling_gain_is_not_mistaken_for_rising():
    # No bit is kept, and code 1 is nearer 13 dB than code 0. A sign error in the keep
    # rule would land near code 15.
    gains = [20.0 - 0.5 * code for code in range(16)]
    code, _, _ = search(table(gains))
    assert code == 1


def test_slow_and_fast_parts_land_within_1_db_on_different_codes():
    # Gain against stack current for a cold part and a hot part, 0.85 mA + code x 133 uA.
    def part(offset_db):
        return lambda code: offset_db + 20 * math.log10(0.85 + 0.133 * code)

    cold_code, cold_gain, _ = search(part(14.0))
    hot_code, hot_gain, _ = search(part(6.0))
    assert abs(cold_gain - 13) <= 1 and abs(hot_gain - 13) <= 1
    assert hot_code > cold_code + 5


def test_non_finite_gain_fails():
    gains = [9.0 + 0.5 * code for code in range(16)]
    gains[12] = float("nan")
    with pytest.raises(TrimError):
        search(table(gains))


def test_failed_measurement_is_not_a_gain():
    def broken(code):
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError):
        search(broken)
