import pytest

import inl

LSB = 2.0 / 1024


def line(gain=1.0, offset=0.0):
    return [0.5 + offset + gain * code * LSB for code in range(1024)]


def test_straight_line_has_no_inl_or_dnl():
    values, steps = inl.inl_dnl(line(gain=1.01, offset=3e-3))
    assert max(abs(value) for value in values) < 1e-9
    assert max(abs(value) for value in steps) < 1e-9


def test_raised_code_gives_its_inl_and_two_dnl_steps():
    sweep = line()
    sweep[300] += 0.4 * LSB
    values, steps = inl.inl_dnl(sweep)
    assert values[300] == pytest.approx(0.4, abs=1e-6)
    assert values[299] == pytest.approx(0.0, abs=1e-6)
    assert steps[300] == pytest.approx(0.4, abs=1e-6)
    assert steps[301] == pytest.approx(-0.4, abs=1e-6)


def test_bow_is_measured_against_the_endpoints():
    # a parabola of 0.8 LSB at mid-scale above the line through the ends
    sweep = [0.5 + code * LSB + 0.8 * LSB * 4 * code * (1023 - code) / 1023 ** 2 for code in range(1024)]
    values, _ = inl.inl_dnl(sweep)
    assert inl.worst(values) == pytest.approx(0.8, abs=1e-3)
    assert values[0] == pytest.approx(0.0, abs=1e-9)
    assert values[1023] == pytest.approx(0.0, abs=1e-9)


def test_lowered_code_keeps_its_sign():
    sweep = line()
    sweep[700] -= 0.7 * LSB
    values, _ = inl.inl_dnl(sweep)
    assert inl.worst(values) == pytest.approx(-0.7, abs=1e-6)


def test_worst_picks_largest_magnitude_in_both_orders():
    assert inl.worst([0.2, -0.5, 0.4]) == -0.5
    assert inl.worst([0.4, -0.5, 0.2]) == -0.5
    assert inl.worst([-0.3, 0.6]) == 0.6
    assert inl.worst([0.6, -0.3]) == 0.6


def test_percentile_interpolates_and_ignores_order():
    values = list(range(101))
    assert inl.percentile(values, 99) == pytest.approx(99.0)
    assert inl.percentile(list(reversed(values)), 1) == pytest.approx(1.0)
    assert inl.percentile([1.0, 3.0], 50) == pytest.approx(2.0)
    assert inl.percentile([3.0, 1.0], 50) == pytest.approx(2.0)


def test_statistics_rows_and_worst_per_seed():
    seeds = {}
    for seed in range(1, 101):
        sweep = line()
        sweep[512] += 0.01 * seed * LSB
        seeds[seed] = sweep
    rows, worst = inl.statistics(line(), seeds)
    assert len(rows) == 1024
    assert rows[512][2] == pytest.approx(0.0, abs=1e-9)
    assert rows[512][5] == pytest.approx(0.9901, abs=1e-3)
    assert rows[512][4] == pytest.approx(0.0199, abs=1e-3)
    assert rows[513][6] == pytest.approx(-0.9901, abs=1e-3)
    assert worst[100] == pytest.approx(1.0, abs=1e-6)
    assert worst[1] == pytest.approx(0.01, abs=1e-6)


def test_short_sweep_fails():
    with pytest.raises(inl.InlError):
        inl.inl_dnl(line()[:1000])


def test_garbled_value_fails():
    sweep = line()
    sweep[10] = "0.51x"
    with pytest.raises(inl.InlError):
        inl.inl_dnl(sweep)


def test_missing_value_fails():
    sweep = line()
    sweep[10] = float("nan")
    with pytest.raises(inl.InlError):
        inl.inl_dnl(sweep)


def test_falling_sweep_fails():
    with pytest.raises(inl.InlError):
        inl.inl_dnl(list(reversed(line())))


def test_no_seeds_fails():
    with pytest.raises(inl.InlError):
        inl.statistics(line(), {})
