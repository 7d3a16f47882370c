import math
import pathlib

import pytest

import dnl

CASES = pathlib.Path(__file__).parent / "cases"
LSB = 2.0 / 1024


def ideal(code):
    return 0.5 + code * LSB


def carry_points(shift=None):
    points = {0: ideal(0), 1023: ideal(1023)}
    for k in range(1, 64):
        for code in (16 * k - 1, 16 * k):
            points[code] = ideal(code)
    if shift:
        for code, lsb in shift.items():
            points[code] += lsb * LSB
    return points


def write(tmp_path, points, name="sweep.txt"):
    path = tmp_path / name
    path.write_text("".join(f"{code} {volts:.12f}\n" for code, volts in points.items()))
    return path


def test_ideal_carries_have_zero_dnl():
    values = dnl.carry_dnl(carry_points())
    assert len(values) == 63
    assert [carry for carry, _ in values] == [16 * k for k in range(1, 64)]
    assert max(abs(value) for _, value in values) < 1e-9


def test_raised_carry_code_gives_its_dnl():
    # code 512 raised by 0.3 LSB: +0.3 at 512, nothing at the other carries
    values = dict(dnl.carry_dnl(carry_points({512: 0.3})))
    assert values[512] == pytest.approx(0.3, abs=1e-6)
    assert values[528] == pytest.approx(0.0, abs=1e-6)


def test_lowered_code_below_carry_gives_positive_dnl_of_the_carry():
    values = dict(dnl.carry_dnl(carry_points({255: -0.4})))
    assert values[256] == pytest.approx(0.4, abs=1e-6)


def test_endpoint_lsb_scales_with_gain():
    points = {code: 0.5 + 2 * (volts - 0.5) for code, volts in carry_points().items()}
    assert dnl.endpoint_lsb(points) == pytest.approx(2 * LSB)
    assert max(abs(value) for _, value in dnl.carry_dnl(points)) < 1e-9


def test_non_monotonic_carry_is_reported_below_minus_one():
    values = dict(dnl.carry_dnl(carry_points({640: -1.5})))
    assert values[640] == pytest.approx(-1.5, abs=1e-6)


def test_falling_sweep_raises():
    points = {code: 3.0 - volts for code, volts in carry_points().items()}
    with pytest.raises(dnl.SweepError):
        dnl.carry_dnl(points)


def test_missing_carry_code_raises():
    points = carry_points()
    del points[16 * 40 - 1]
    with pytest.raises(dnl.SweepError, match="639"):
        dnl.carry_dnl(points)


def test_all_codes_worst_keeps_sign_in_both_orders():
    points = {code: ideal(code) for code in range(1024)}
    points[300] += 0.7 * LSB
    points[700] -= 0.4 * LSB
    dnl_values, inl_values = dnl.dnl_inl(points)
    assert dnl.worst(inl_values) == pytest.approx(0.7, abs=1e-6)
    assert dnl.worst(list(reversed(inl_values))) == pytest.approx(0.7, abs=1e-6)
    points[300] -= 1.4 * LSB
    dnl_values, inl_values = dnl.dnl_inl(points)
    assert dnl.worst(inl_values) == pytest.approx(-0.7, abs=1e-6)
    assert min(dnl_values) == pytest.approx(-0.7, abs=1e-6)
    assert max(dnl_values) == pytest.approx(0.7, abs=1e-6)


def test_all_codes_non_monotonic_prints_zero(tmp_path, capsys):
    points = {code: ideal(code) for code in range(1024)}
    points[100] -= 2.5 * LSB
    assert dnl.main(["--all", str(write(tmp_path, points))]) == 0
    out = capsys.readouterr().out
    assert "monotonic = 0" in out


def test_cli_prints_63_values(tmp_path, capsys):
    assert dnl.main(["--carry", str(write(tmp_path, carry_points({512: 0.25})))]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("dnl_lsb = ")]
    assert len(lines) == 63
    assert float(lines[31].split("=")[1]) == pytest.approx(0.25, abs=1e-5)


def test_cli_reads_run_folder(tmp_path, capsys, monkeypatch):
    write(tmp_path, carry_points(), "carry.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dnl.main(["--carry", "carry.txt"]) == 0


@pytest.mark.parametrize("case", ["empty.txt", "one_column.txt", "garbled.txt", "absent.txt"])
def test_bad_inputs_fail(case, capsys):
    assert dnl.main(["--carry", str(CASES / case)]) == 2
    assert "dnl_lsb" not in capsys.readouterr().out


def test_code_given_twice_with_two_values_raises(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text("0 0.5\n0 0.6\n1023 2.498\n")
    with pytest.raises(dnl.SweepError, match="twice"):
        dnl.read_points(str(path))


def test_nan_raises(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("0 nan\n")
    with pytest.raises(dnl.SweepError):
        dnl.read_points(str(path))


def midcode_points(shift=None):
    points = {code: ideal(code) for code in (0, 1023) + dnl.MIDCODES}
    for code, lsb in (shift or {}).items():
        points[code] += lsb * LSB
    return points


def test_midcodes_are_the_64_segment_middles():
    assert dnl.MIDCODES[:3] == (8, 24, 40)
    assert dnl.MIDCODES[-1] == 1016
    assert len(dnl.MIDCODES) == 64


def test_midcode_error_of_a_raised_model_code():
    rows, error = dnl.midcode_error(midcode_points(), midcode_points({24: 0.1}))
    assert error == pytest.approx(0.1, abs=1e-9)
    assert rows[1] == pytest.approx((24, 0.0, 0.1, 0.1), abs=1e-9)


def test_midcode_error_is_on_each_sweeps_own_endpoints():
    # a model with 1 % more gain and an offset has the transistors' endpoint INL
    model = {code: 0.3 + 1.01 * volts for code, volts in midcode_points({520: -0.2}).items()}
    rows, error = dnl.midcode_error(midcode_points({520: -0.2}), model)
    assert error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.05, -0.12), (-0.12, 0.05)])
def test_midcode_error_picks_the_larger_difference_in_both_orders(first, second):
    transistors = midcode_points({40: 0.02, 600: -0.03})
    model = midcode_points({40: 0.02 + first, 600: -0.03 + second})
    _, error = dnl.midcode_error(transistors, model)
    assert error == pytest.approx(0.12, abs=1e-9)
    _, error = dnl.midcode_error(model, transistors)
    assert error == pytest.approx(0.12, abs=1e-9)


@pytest.mark.parametrize("code", [0, 1023, 8, 1016])
def test_midcode_error_with_a_missing_code_fails(code):
    model = midcode_points()
    del model[code]
    with pytest.raises(dnl.SweepError, match="missing"):
        dnl.midcode_error(midcode_points(), model)
    with pytest.raises(dnl.SweepError, match="missing"):
        dnl.midcode_error(model, midcode_points())


@pytest.mark.parametrize("code", [0, 1023, 504])
def test_midcode_error_with_a_garbled_value_fails(code):
    model = midcode_points()
    model[code] = math.nan
    with pytest.raises(dnl.SweepError, match="not finite"):
        dnl.midcode_error(midcode_points(), model)


def test_midcode_error_on_a_falling_sweep_fails():
    model = {code: 3.0 - volts for code, volts in midcode_points().items()}
    with pytest.raises(dnl.SweepError, match="falls"):
        dnl.midcode_error(midcode_points(), model)
