"""LO divider measurement tests"""
import math

import numpy as np
import pytest

from meas import MeasurementError, lo
from test_p1db_post import run_post
from test_tone import write_wrdata

VDD = 1.2
LO_HZ = 2.44e9
PERIOD = 1.0 / LO_HZ
STEP = 0.5e-12


def trapezoid(time, duty=0.5, rise=40e-12, fall=40e-12, delay=0.0, period=PERIOD, vdd=VDD):
    """0 to vdd square wave whose 0 to 100 % edges take rise and fall, high for duty of a period
    measured at half the swing."""
    phase = np.mod(time - delay, period)
    fall_start = duty * period + 0.5 * (rise - fall)
    rising = np.clip(phase / rise, 0.0, 1.0)
    falling = np.clip((phase - fall_start) / fall, 0.0, 1.0)
    return vdd * (rising - falling)


def record(stop=12 * PERIOD):
    return np.arange(0.0, stop, STEP)


@pytest.mark.parametrize("duty", [0.45, 0.5, 0.53])
def test_duty_cycle_of_a_known_square(duty):
    time = record()
    found = lo.duty_cycle(time, trapezoid(time, duty, 30e-12, 60e-12), VDD / 2, 2 * PERIOD)
    print(f"duty {duty * 100:.1f} %: read {found:.3f} %")
    assert found == pytest.approx(100 * duty, abs=0.05)


def test_edges_in_their_order():
    time = record()
    rise, fall = lo.edge_times(time, trapezoid(time, 0.5, 30e-12, 60e-12), 0.1 * VDD, 0.9 * VDD,
                               2 * PERIOD)
    print(f"10 to 90 %: rise {rise * 1e12:.2f} ps, fall {fall * 1e12:.2f} ps")
    assert rise == pytest.approx(24e-12, abs=0.2e-12)
    assert fall == pytest.approx(48e-12, abs=0.2e-12)


def test_edges_fail_without_full_swing():
    time = record()
    with pytest.raises(MeasurementError):
        lo.edge_times(time, 0.2 + 0.6 * trapezoid(time), 0.1 * VDD, 0.9 * VDD, 2 * PERIOD)


def quadrature_pair(time, lag_deg):
    delay = lag_deg / 360.0 * PERIOD
    in_phase = trapezoid(time) - trapezoid(time, delay=PERIOD / 2)
    quadrature = trapezoid(time, delay=delay) - trapezoid(time, delay=delay + PERIOD / 2)
    return in_phase, quadrature


@pytest.mark.parametrize("lag_deg", [88.0, 90.0, 90.5, 92.0])
def test_quadrature_error_of_a_known_lag(lag_deg):
    time = record()
    in_phase, quadrature = quadrature_pair(time, lag_deg)
    error = lo.quadrature_error_deg(time, in_phase, quadrature, LO_HZ, 8)
    print(f"Q lags I by {lag_deg} deg: error {error:+.4f} deg")
    assert error == pytest.approx(lag_deg - 90.0, abs=0.01)


def test_swapped_phases_fail():
    time = record()
    in_phase, quadrature = quadrature_pair(time, 90.0)
    with pytest.raises(MeasurementError, match="lags"):
        lo.quadrature_error_deg(time, quadrature, in_phase, LO_HZ, 8)


def test_short_record_fails():
    time = record(3 * PERIOD)
    with pytest.raises(MeasurementError):
        lo.duty_cycle(time, trapezoid(time), VDD / 2, 0.0)
    with pytest.raises(MeasurementError):
        lo.quadrature_error_deg(time, *quadrature_pair(time, 90.0), LO_HZ, 8)


def test_garbled_record_fails():
    time = record()
    value = trapezoid(time)
    value[len(value) // 2] = math.nan
    with pytest.raises(MeasurementError):
        lo.duty_cycle(time, value, VDD / 2, 0.0)


@pytest.mark.parametrize("values", [[1.9985, 2.0004, 2.0], [2.0, 2.0004, 1.9985]])
def test_worst_in_both_orders(values):
    assert lo.worst(values, 2.0) == 1.9985
    assert lo.worst([51.0, 47.5], 50.0) == 47.5
    assert lo.worst([47.5, 51.0], 50.0) == 47.5


def write_run(folder, lag_deg=90.0, duty=0.5, stop=16 * PERIOD, stop_file=None):
    time = record(stop)
    lo2 = 0.2 * np.sin(2 * math.pi * 2 * LO_HZ * time + 0.3)
    delay = lag_deg / 360.0 * PERIOD
    pins = [trapezoid(time, duty), trapezoid(time, duty, delay=PERIOD / 2),
            trapezoid(time, duty, delay=delay), trapezoid(time, duty, delay=delay + PERIOD / 2)]
    rows = []
    for index, moment in enumerate(time):
        values = [lo2[index], -lo2[index]] + [pin[index] for pin in pins]
        rows.append([item for value in values for item in (moment, value)])
    write_wrdata(folder / "divider_lo.txt", rows)
    (folder / "divider_stop.txt").write_text(f"tstop {float(time[-1] if stop_file is None else stop_file)!r}\n")
    (folder / "divider_dc.txt").write_text(f"power_mw 5.5\nvdd {VDD}\n")


def test_post_reads_a_known_run(tmp_path):
    write_run(tmp_path, lag_deg=91.0, duty=0.49)
    code, figures = run_post(tmp_path, "divider_post.py")
    assert code == 0
    assert figures["lo_per_lo2"] == 0.5
    assert figures["iq_error_deg"] == pytest.approx(1.0, abs=0.02)
    assert figures["duty_min_pct"] == pytest.approx(49.0, abs=0.1)
    assert figures["edge_max_ps"] == pytest.approx(32.0, abs=0.5)
    assert figures["power_mw"] == pytest.approx(5.5)


def test_post_fails_on_a_cut_record(tmp_path):
    write_run(tmp_path, stop_file=20 * PERIOD)
    code, figures = run_post(tmp_path, "divider_post.py")
    assert code != 0
    assert "iq_error_deg" not in figures


def test_post_fails_on_a_missing_level(tmp_path):
    write_run(tmp_path)
    (tmp_path / "divider_dc.txt").write_text("power_mw 5.5\n")
    code, _ = run_post(tmp_path, "divider_post.py")
    assert code != 0


@pytest.mark.parametrize("divide, expected", [(2, 0.5), (1, 1.0), (4, 0.25), (0, 0.0)])
def test_cycles_per_input_cycle(divide, expected):
    time = record(24 * PERIOD)
    lo2 = 0.2 * np.sin(2 * math.pi * 2 * LO_HZ * time + 0.3)
    if divide:
        output = trapezoid(time, period=divide / (2 * LO_HZ)) - VDD / 2
    else:
        output = np.full_like(time, 0.4)
    assert lo.cycles_per_input_cycle(time, lo2, output, 16) == expected


def test_post_reads_a_dead_pin(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "divider_lo.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    for row in rows:
        row[5] = "1.20000000e+00"
    path.write_text("".join(" ".join(row) + "\n" for row in rows))
    code, figures = run_post(tmp_path, "divider_post.py")
    assert code == 0
    assert figures["lo_per_lo2"] == 0.0
    assert "iq_error_deg" not in figures


# A divider that holds its division and then slips, for the windows of dividerhold_post.py
HOLD_STEP = 2e-12
LO2_HZ = 2 * LO_HZ


def slipping_pins(time, slip_s=None, ratio_after=0.5):
    """Four 0 to VDD LO pins, Q lagging I by 90 degrees, at half LO2 until slip_s and then at
    ratio_after of LO2."""
    frequency = np.full_like(time, 0.5 * LO2_HZ)
    if slip_s is not None:
        frequency[time >= slip_s] = ratio_after * LO2_HZ
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(time))])
    return [0.5 * VDD * (1 + np.tanh(8 * np.sin(phase - offset)))
            for offset in (0.0, math.pi, 0.5 * math.pi, 1.5 * math.pi)]


def write_hold_run(folder, slip_s=None, ratio_after=0.5, stop=80e-9, stop_file=None, q_slip_s=None):
    """A dividerhold record whose Q pins slip at q_slip_s, when given, and the I pins at slip_s."""
    time = np.arange(0.0, stop + 0.5 * HOLD_STEP, HOLD_STEP)
    lo2 = 0.2 * np.sin(2 * math.pi * LO2_HZ * time + 0.3)
    pins = slipping_pins(time, slip_s, ratio_after)
    if q_slip_s is not None:
        pins[2:] = slipping_pins(time, q_slip_s, ratio_after)[2:]
    columns = [lo2, -lo2] + pins
    data = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(folder / "divider_lo.txt", data, fmt="% .10e")
    (folder / "divider_stop.txt").write_text(f"tstop {float(time[-1] if stop_file is None else stop_file)!r}\n")
    (folder / "divider_dc.txt").write_text(f"vdd {VDD}\n")


@pytest.mark.parametrize("slip_s, ratio_after", [(6e-9, 0.4), (12e-9, 0.6)])
def test_cycles_per_window_of_a_slip(slip_s, ratio_after):
    time = np.arange(0.0, 20e-9, HOLD_STEP)
    lo2 = 0.2 * np.sin(2 * math.pi * LO2_HZ * time + 0.3)
    pin = slipping_pins(time, slip_s, ratio_after)[0] - 0.5 * VDD
    windows, figures = lo.cycles_per_window(time, lo2, pin, 16, 1e-9)
    starts = [first for first, _ in windows]
    window = 16 / LO2_HZ
    print(" ".join(f"{start * 1e9:.2f}:{figure:.4f}" for start, figure in zip(starts, figures)))
    assert len(starts) == len(figures) >= int((20e-9 - 1e-9) // window) - 1
    for first, last in windows:
        assert last - first == pytest.approx(window, rel=1e-3)
    assert starts[0] == pytest.approx(1e-9, abs=1 / LO2_HZ)
    for start, figure in zip(starts, figures):
        if start + window < slip_s:
            assert figure == 0.5
        elif start > slip_s + 1 / LO2_HZ:
            assert abs(figure - ratio_after) <= 1 / 16


def test_cycles_per_window_fails_without_a_whole_window():
    time = np.arange(0.0, 4e-9, HOLD_STEP)
    lo2 = 0.2 * np.sin(2 * math.pi * LO2_HZ * time)
    with pytest.raises(MeasurementError):
        lo.cycles_per_window(time, lo2, slipping_pins(time)[0] - 0.5 * VDD, 16, 1e-9)


def test_hold_post_reads_a_held_run(tmp_path):
    write_hold_run(tmp_path)
    code, figures = run_post(tmp_path, "dividerhold_post.py")
    assert code == 0
    assert figures["lo_per_lo2"] == 0.5
    assert 80 - 16e9 / LO2_HZ < figures["held_ns"] <= 80


@pytest.mark.parametrize("slip_s, ratio_after", [(30e-9, 0.4), (60e-9, 0.6)])
def test_hold_post_reads_a_slip(tmp_path, slip_s, ratio_after):
    write_hold_run(tmp_path, slip_s, ratio_after)
    code, figures = run_post(tmp_path, "dividerhold_post.py")
    assert code == 0
    assert abs(figures["lo_per_lo2"] - ratio_after) <= 1 / 16
    assert abs(figures["lo_per_lo2"] - 0.5) >= 1 / 16
    assert (slip_s - 16 / LO2_HZ) * 1e9 < figures["held_ns"] <= slip_s * 1e9


def test_hold_post_fails_on_a_cut_record(tmp_path):
    write_hold_run(tmp_path, stop=60e-9, stop_file=80e-9)
    code, figures = run_post(tmp_path, "dividerhold_post.py")
    assert code != 0
    assert "lo_per_lo2" not in figures


def test_hold_post_fails_on_a_short_run(tmp_path):
    write_hold_run(tmp_path, stop=40e-9)
    code, figures = run_post(tmp_path, "dividerhold_post.py")
    assert code != 0
    assert "lo_per_lo2" not in figures


def test_hold_post_fails_on_a_garbled_record(tmp_path):
    write_hold_run(tmp_path)
    path = tmp_path / "divider_lo.txt"
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, _ = run_post(tmp_path, "dividerhold_post.py")
    assert code != 0


def test_hold_post_fails_without_its_level(tmp_path):
    write_hold_run(tmp_path)
    (tmp_path / "divider_dc.txt").unlink()
    code, _ = run_post(tmp_path, "dividerhold_post.py")
    assert code != 0


def test_hold_post_reads_a_dead_pin(tmp_path):
    write_hold_run(tmp_path)
    data = np.loadtxt(tmp_path / "divider_lo.txt")
    data[:, 9] = VDD
    np.savetxt(tmp_path / "divider_lo.txt", data, fmt="% .10e")
    code, figures = run_post(tmp_path, "dividerhold_post.py")
    assert code == 0
    assert figures["lo_per_lo2"] == 0.0
    assert figures["held_ns"] < 6


@pytest.mark.parametrize("phase", [0.0, 0.5, 1.0, 1.5])
def test_cycles_per_window_with_edges_drifting_through_lo2_edges(phase):
    """A divider by two whose rising edges drift from 2 ps before to 2 ps after an LO2 rising or
    falling zero crossing reads 0.5 in every window."""
    time = np.arange(0.0, 40e-9, 0.5e-12)
    lo2 = 0.2 * np.sin(2 * math.pi * LO2_HZ * time)
    drift = -2e-12 + 4e-12 * time / time[-1]
    output = np.sin(math.pi * LO2_HZ * (time - drift) - 2 * math.pi * phase / 2 + 1e-3)
    _, figures = lo.cycles_per_window(time, lo2, output, 16, 1e-9)
    assert figures == [0.5] * len(figures)
    assert len(figures) >= 10


@pytest.mark.parametrize("i_slip_s, q_slip_s", [(30e-9, 50e-9), (50e-9, 30e-9)])
def test_hold_post_reads_the_first_pin_to_slip(tmp_path, i_slip_s, q_slip_s):
    write_hold_run(tmp_path, i_slip_s, 0.4, q_slip_s=q_slip_s)
    code, figures = run_post(tmp_path, "dividerhold_post.py")
    assert code == 0
    assert (30e-9 - 16 / LO2_HZ) * 1e9 < figures["held_ns"] <= 30
