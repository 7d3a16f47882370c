import math
import pathlib

import pytest

import settle

CASES = pathlib.Path(__file__).parent / "cases"


def exponential(start, final, tau, t0=1e-6, end=11e-6, points=4000):
    times = [end * i / (points - 1) for i in range(points)]
    values = [start if t < t0 else final + (start - final) * math.exp(-(t - t0) / tau) for t in times]
    return times, values


def write(tmp_path, times, values, name="trace.dat"):
    path = tmp_path / name
    path.write_text("".join(f" {t:.9e}  {v:.9e}\n" for t, v in zip(times, values)))
    return path


def test_rising_exponential_known_answer():
    times, values = exponential(0.5, 2.5, 0.2e-6)
    band = 1.953125e-3
    expected = 0.2e-6 * math.log(2.0 / band)
    assert settle.settling_time(times, values, 1e-6, band) == pytest.approx(expected, rel=0.01)


def test_falling_exponential_known_answer():
    times, values = exponential(2.5, 0.5, 0.3e-6)
    band = 1.953125e-3
    expected = 0.3e-6 * math.log(2.0 / band)
    assert settle.settling_time(times, values, 1e-6, band) == pytest.approx(expected, rel=0.01)


def test_twice_the_time_constant_doubles_the_answer():
    band = 1e-3
    fast = settle.settling_time(*exponential(0.5, 2.5, 0.1e-6), 1e-6, band)
    slow = settle.settling_time(*exponential(0.5, 2.5, 0.2e-6), 1e-6, band)
    assert slow / fast == pytest.approx(2.0, rel=0.01)


def test_late_excursion_counts():
    times, values = exponential(0.5, 2.5, 0.1e-6)
    values = [v + (5e-3 if 3.0e-6 <= t <= 3.1e-6 else 0.0) for t, v in zip(times, values)]
    assert settle.settling_time(times, values, 1e-6, 2e-3) == pytest.approx(2.1e-6, abs=0.01e-6)


def test_ringing_trace_never_settles():
    times = [11e-6 * i / 3999 for i in range(4000)]
    values = [1.5 + (0.1 * math.sin(2 * math.pi * 1e6 * t) if t > 1e-6 else 0.0) for t in times]
    with pytest.raises(settle.TraceError, match="drifts"):
        settle.settling_time(times, values, 1e-6, 2e-3, final_time=10.9e-6)


def test_slow_ramp_never_settles():
    times, values = exponential(0.5, 2.5, 5e-6)
    with pytest.raises(settle.TraceError, match="drifts"):
        settle.settling_time(times, values, 1e-6, 2e-3, final_time=11e-6)


def test_cli_prints_figure(tmp_path, capsys):
    path = write(tmp_path, *exponential(0.5, 2.5, 0.2e-6))
    assert settle.main(["--t0", "1e-6", "--band", "1.953125e-3", str(path)]) == 0
    out = capsys.readouterr().out
    value = float(out.split("settle_us = ")[1].split()[0])
    assert value == pytest.approx(0.2 * math.log(2.0 / 1.953125e-3), rel=0.01)


def test_cli_reads_run_folder(tmp_path, capsys, monkeypatch):
    write(tmp_path, *exponential(0.5, 2.5, 0.2e-6), name="step.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["--t0", "1e-6", "--band", "2e-3", "--name", "down_us", "step.dat"]) == 0
    assert "down_us = " in capsys.readouterr().out


@pytest.mark.parametrize("case", ["empty.txt", "trace_one_column.dat", "garbled.txt", "absent.dat"])
def test_bad_inputs_fail(case, capsys):
    assert settle.main(["--t0", "0", "--band", "1e-3", str(CASES / case)]) == 2
    assert "settle_us" not in capsys.readouterr().out


def test_time_running_backwards_raises(tmp_path):
    path = tmp_path / "back.dat"
    path.write_text("0 1\n2e-6 1\n1e-6 1\n3e-6 1\n")
    with pytest.raises(settle.TraceError, match="backwards"):
        settle.read_trace(str(path))


def test_edge_outside_record_raises():
    times, values = exponential(0.5, 2.5, 0.2e-6)
    with pytest.raises(settle.TraceError, match="outside"):
        settle.settling_time(times, values, 20e-6, 1e-3)


def write_with_edge(tmp_path, times, values, t_edge, name="trace.dat"):
    """A wrdata file of two vectors: the trace, and a 1 ns source edge at t_edge."""
    edge = [0.0 if t <= t_edge else min(1.2, 1.2 * (t - t_edge) / 1e-9) for t in times]
    path = tmp_path / name
    path.write_text("".join(f" {t:.9e}  {v:.9e}  {t:.9e}  {e:.9e}\n" for t, v, e in zip(times, values, edge)))
    return path


def test_edge_time_from_source_trace():
    times = [i * 1e-10 for i in range(100)]
    edge = [0.0 if t <= 5e-9 else min(1.0, (t - 5e-9) / 1e-9) for t in times]
    assert settle.edge_time(times, edge) == pytest.approx(5.01e-9, abs=1e-12)


def test_flat_source_trace_has_no_edge():
    with pytest.raises(settle.TraceError, match="no edge"):
        settle.edge_time([0.0, 1.0, 2.0], [1.2, 1.2, 1.2])


def test_cli_takes_edge_from_file(tmp_path, capsys):
    times, values = exponential(0.5, 2.5, 0.2e-6)
    path = write_with_edge(tmp_path, times, values, 1e-6)
    assert settle.main(["--edge", "--band", "1.953125e-3", str(path)]) == 0
    out = capsys.readouterr().out
    value = float(out.split("settle_us = ")[1].split()[0])
    assert value == pytest.approx(0.2 * math.log(2.0 / 1.953125e-3), rel=0.01)


def test_cli_edge_needs_second_vector(capsys, tmp_path):
    path = write(tmp_path, *exponential(0.5, 2.5, 0.2e-6))
    assert settle.main(["--edge", "--band", "1e-3", str(path)]) == 2


def two_exponentials(slow_volts, slow_tau, end, t0=1e-6, points=8000):
    """A fast 0.5 to 2.5 V edge (tau 0.2 us) plus a slow tail that decays to 0 (the quiet loop's)."""
    times = [end * i / (points - 1) for i in range(points)]
    values = [0.5 if t < t0 else 2.5 - 2.0 * math.exp(-(t - t0) / 0.2e-6)
              + slow_volts * math.exp(-(t - t0) / slow_tau) for t in times]
    return times, values


def test_drifting_tail_inside_the_old_hold_window_fails():
    # 4 mV decaying with tau 6.7 us, a 4 us record: the last 20 % stays inside 1 LSB of the
    # record's end, but the tail still moves 0.68 mV over its last 2 us
    times, values = two_exponentials(4e-3, 6.7e-6, end=5e-6)
    band = 1.953125e-3
    tail = [v for t, v in zip(times, values) if t >= 4.2e-6]
    assert max(tail) - min(tail) < band
    with pytest.raises(settle.TraceError, match="tail still drifts"):
        settle.settling_time(times, values, 1e-6, band)


@pytest.mark.parametrize("start, final", [(0.5, 2.5), (2.5, 0.5)])
def test_flat_tail_gives_the_known_answer_both_edges(start, final):
    times, values = exponential(start, final, 0.3e-6, end=8e-6)
    band = 1.953125e-3
    expected = 0.3e-6 * math.log(2.0 / band)
    assert settle.settling_time(times, values, 1e-6, band) == pytest.approx(expected, rel=0.01)


def test_flat_band_is_a_quarter_of_the_band_by_default():
    band = 2e-3
    times = [10e-6 * i / 999 for i in range(1000)]
    for drift, settles in ((0.2 * band, True), (0.3 * band, False)):
        values = [1.0 if t < 1e-6 else 1.5 + drift * (10e-6 - t) / 2e-6 * (t > 8e-6) for t in times]
        if settles:
            assert settle.settling_time(times, values, 1e-6, band) == pytest.approx(0.0, abs=0.02e-6)
        else:
            with pytest.raises(settle.TraceError, match="drifts"):
                settle.settling_time(times, values, 1e-6, band)


def test_record_shorter_than_the_flat_tail_fails():
    times, values = exponential(0.5, 2.5, 0.1e-6, end=2.5e-6)
    with pytest.raises(settle.TraceError, match="shorter"):
        settle.settling_time(times, values, 1e-6, 2e-3)


@pytest.mark.parametrize("start, final", [(0.5, 2.5), (2.5, 0.5)])
def test_final_value_from_operating_point(start, final):
    # the record ends 1 mV short of the operating point, inside the 1.953 mV band: the band is
    # then entered where the trace comes within 1.953 mV of the operating point's value
    tau, band = 0.3e-6, 1.953125e-3
    times, values = exponential(start, final - math.copysign(1e-3, final - start), tau, end=8e-6)
    seconds = settle.settling_time(times, values, 1e-6, band, final=final)
    assert seconds == pytest.approx(tau * math.log(abs(final - start) / (band - 1e-3)), rel=0.01)


def test_operating_point_outside_the_tail_never_settles():
    times, values = exponential(0.5, 2.5, 0.2e-6, end=8e-6)
    with pytest.raises(settle.TraceError, match="never settles"):
        settle.settling_time(times, values, 1e-6, 1.953125e-3, final=2.51)


def test_cli_final_from_file(tmp_path, capsys):
    write_with_edge(tmp_path, *exponential(0.5, 2.5, 0.2e-6), 1e-6, name="mc.dat")
    (tmp_path / "mc_final.txt").write_text("2.5\n")
    assert settle.main(["--edge", "--band", "1.953125e-3", "--final-from", str(tmp_path / "mc_final.txt"),
                        str(tmp_path / "mc.dat")]) == 0
    out = capsys.readouterr().out
    assert "final value 2.500000000 V" in out
    value = float(out.split("settle_us = ")[1].split()[0])
    assert value == pytest.approx(0.2 * math.log(2.0 / 1.953125e-3), rel=0.01)


@pytest.mark.parametrize("text", ["", "2.5 2.6\n", "volts\n", "nan\n"])
def test_cli_bad_final_file_fails(tmp_path, capsys, text):
    write_with_edge(tmp_path, *exponential(0.5, 2.5, 0.2e-6), 1e-6, name="mc.dat")
    (tmp_path / "final.txt").write_text(text)
    assert settle.main(["--edge", "--band", "1e-3", "--final-from", str(tmp_path / "final.txt"),
                        str(tmp_path / "mc.dat")]) == 2
    assert "settle_us" not in capsys.readouterr().out


def test_cli_missing_final_file_fails(tmp_path, capsys):
    write_with_edge(tmp_path, *exponential(0.5, 2.5, 0.2e-6), 1e-6, name="mc.dat")
    assert settle.main(["--edge", "--band", "1e-3", "--final-from", str(tmp_path / "absent.txt"),
                        str(tmp_path / "mc.dat")]) == 2
    assert "settle_us" not in capsys.readouterr().out


def test_cli_drifting_tail_prints_no_figure(tmp_path, capsys):
    write_with_edge(tmp_path, *two_exponentials(4e-3, 6.7e-6, end=5e-6), 1e-6)
    assert settle.main(["--edge", "--band", "1.953125e-3", str(tmp_path / "trace.dat")]) == 2
    captured = capsys.readouterr()
    assert "settle_us" not in captured.out
    assert "tail still drifts" in captured.err


def test_residue_is_the_largest_distance_after_its_start():
    # a kick of 0.7 mV at 3 us on a settled trace: from 2 us after the edge at 1 us it counts,
    # from 2.5 us after it only its decayed tail does
    times = [i * 1e-8 for i in range(501)]
    values = [1.0 + (7e-4 * math.exp(-(t - 3e-6) / 5e-6) if t >= 3e-6 else 0.0) for t in times]
    assert settle.residue(times, values, 1e-6, 2e-6, 1.0) == pytest.approx(7e-4, rel=1e-6)
    late = settle.residue(times, values, 1e-6, 2.5e-6, 1.0)
    assert late == pytest.approx(7e-4 * math.exp(-0.5e-6 / 5e-6), rel=1e-3)
    # a value below the final counts as much as one above it
    assert settle.residue(times, [2.0 - v for v in values], 1e-6, 2e-6, 1.0) == pytest.approx(7e-4, rel=1e-6)


def test_residue_start_outside_the_record_fails():
    times, values = exponential(0.5, 2.5, 0.2e-6, end=4e-6)
    with pytest.raises(settle.TraceError, match="outside the record"):
        settle.residue(times, values, 1e-6, 3e-6, 2.5)


def test_cli_prints_residue_in_lsb(tmp_path, capsys):
    write_with_edge(tmp_path, *exponential(0.5, 2.5, 0.2e-6, end=6e-6), 1e-6, name="mc.dat")
    (tmp_path / "mc_final.txt").write_text("2.4995\n")
    assert settle.main(["--edge", "--band", "1.953125e-3", "--final-from", str(tmp_path / "mc_final.txt"),
                        "--residue-after", "2e-6", "--lsb", "1.953125e-3", str(tmp_path / "mc.dat")]) == 0
    out = capsys.readouterr().out
    assert float(out.split("residue_lsb = ")[1].split()[0]) == pytest.approx(0.5e-3 / 1.953125e-3, rel=1e-3)


def test_cli_residue_needs_a_final_value(tmp_path, capsys):
    write_with_edge(tmp_path, *exponential(0.5, 2.5, 0.2e-6), 1e-6, name="mc.dat")
    with pytest.raises(SystemExit):
        settle.main(["--edge", "--band", "1e-3", "--residue-after", "2e-6", "--lsb", "1e-3",
                     str(tmp_path / "mc.dat")])
