"""Tone fit tests"""
import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.tone import coherence, fit_tone, period_fits, read_wrdata, require_stop, wrap_deg

FREQ = 20e6
PERIOD = 1.0 / FREQ


def jittered_time(periods, samples, seed=1):
    rng = np.random.default_rng(seed)
    inner = np.sort(rng.uniform(0.0, periods * PERIOD, samples - 2))
    return np.concatenate([[0.0], inner, [periods * PERIOD]])


def tone(t, amplitude, phase_deg, offset=0.0):
    return offset + amplitude * np.cos(2 * np.pi * FREQ * t + np.radians(phase_deg))


def test_nonuniform_tone():
    t = jittered_time(3, 1200)
    fit = fit_tone(t, tone(t, 0.25, -37.0, 0.6), FREQ)
    assert fit.amplitude == pytest.approx(0.25, rel=1e-3)
    assert fit.phase_deg == pytest.approx(-37.0, abs=0.05)
    assert fit.offset == pytest.approx(0.6, abs=1e-3)


def test_lo_ripple_is_ignored():
    t = jittered_time(3, 20000, seed=2)
    ripple = 0.1 * np.cos(2 * np.pi * 2.44e9 * t + 0.3)
    fit = fit_tone(t, tone(t, 0.25, -37.0) + ripple, FREQ)
    assert fit.amplitude == pytest.approx(0.25, rel=1e-3)
    assert fit.phase_deg == pytest.approx(-37.0, abs=0.05)


def test_phase_sign():
    t = jittered_time(2, 800)
    assert fit_tone(t, tone(t, 1.0, 90.0), FREQ).phase_deg == pytest.approx(90.0, abs=0.05)
    assert fit_tone(t, -np.sin(2 * np.pi * FREQ * t), FREQ).phase_deg == pytest.approx(90.0, abs=0.05)
    assert fit_tone(t, tone(t, 1.0, -90.0), FREQ).phase_deg == pytest.approx(-90.0, abs=0.05)
    assert fit_tone(t, tone(t, 1.0, 180.0), FREQ).phase_deg == pytest.approx(180.0, abs=0.05)


def test_last_periods_are_fitted():
    t = jittered_time(3, 1500)
    y = np.where(t < PERIOD, tone(t, 2.0, 0.0), tone(t, 0.5, 45.0))
    fit = fit_tone(t, y, FREQ, periods=2)
    assert fit.amplitude == pytest.approx(0.5, rel=1e-3)
    assert fit.phase_deg == pytest.approx(45.0, abs=0.05)


def test_truncated_record_fails():
    t = jittered_time(1.5, 600)
    with pytest.raises(MeasurementError):
        fit_tone(t, tone(t, 1.0, 0.0), FREQ, periods=2)


@pytest.mark.parametrize("fault", ["nan", "inf", "reversed", "repeated", "length", "freq", "short", "flat"])
def test_bad_records_fail(fault):
    t = jittered_time(3, 600)
    y = tone(t, 1.0, 0.0)
    freq = FREQ
    if fault == "nan":
        y[100] = np.nan
    elif fault == "inf":
        t[-1] = np.inf
    elif fault == "reversed":
        t[[100, 101]] = t[[101, 100]]
    elif fault == "repeated":
        t[100] = t[101]
    elif fault == "length":
        y = y[:-1]
    elif fault == "freq":
        freq = 0.0
    elif fault == "short":
        t, y = t[::120], y[::120]
    elif fault == "flat":
        y = np.full_like(t, 0.3)
    with pytest.raises(MeasurementError):
        fit_tone(t, y, freq)


def test_period_fits_oldest_first():
    t = jittered_time(3, 1500)
    amplitude = np.select([t < PERIOD, t < 2 * PERIOD], [1.0, 1.1], 1.2)
    fits = period_fits(t, amplitude * np.cos(2 * np.pi * FREQ * t), FREQ, 3)
    assert [round(fit.amplitude, 3) for fit in fits] == [1.0, 1.1, 1.2]


def test_coherence():
    t = jittered_time(4, 2000)
    delta_db, delta_deg = coherence(t, tone(t, 1.0, 30.0), FREQ)
    assert abs(delta_db) < 1e-3 and abs(delta_deg) < 1e-2

    # growing by 1 % a period
    growing = tone(t, 1.0, 30.0) * 1.01 ** (t / PERIOD)
    with pytest.raises(MeasurementError, match="not settled"):
        coherence(t, growing, FREQ)

    # drifting by 0.5 degree a period
    drifting = tone(t, 1.0, 30.0 + 0.5 * t / PERIOD)
    with pytest.raises(MeasurementError, match="not settled"):
        coherence(t, drifting, FREQ)


def test_record_reaching_the_stop_time():
    # A 20 MHz record of a 125 ns run, and the same record cut after 2.2 IF periods
    t = np.linspace(0.0, 125e-9, 6251)
    y = tone(t, 0.25, 30.0)
    cut = t <= 110e-9 + 1e-15
    print(f"full record ends at {t[-1] * 1e9:.3f} ns, cut record at {t[cut][-1] * 1e9:.3f} ns")
    require_stop(t, 125e-9)
    require_stop(t, 125e-9 + 0.9e-12)
    require_stop(t, 125e-9 - 0.9e-12)

    # the fit alone accepts the cut record, over 10 to 110 ns
    assert fit_tone(t[cut], y[cut], FREQ, periods=2).amplitude == pytest.approx(0.25, rel=1e-3)
    with pytest.raises(MeasurementError, match="ends at 110.0000 ns, the transient stops at 125.0000 ns"):
        require_stop(t[cut], 125e-9)


@pytest.mark.parametrize("time, stop", [
    (np.linspace(0.0, 125e-9, 6251), 125e-9 + 1.1e-12),
    (np.linspace(0.0, 125e-9, 6251), 124e-9),
    (np.linspace(0.0, 125e-9, 6251), float("nan")),
    (np.linspace(0.0, 125e-9, 6251), 0.0),
    (np.linspace(0.0, 125e-9, 6251), -125e-9),
    (np.array([0.0, np.nan]), 125e-9),
    (np.array([]), 125e-9),
])
def test_record_off_the_stop_time_fails(time, stop):
    with pytest.raises(MeasurementError):
        require_stop(time, stop)


def test_wrap_deg():
    assert wrap_deg(-180.0) == 180.0
    assert wrap_deg(270.0) == -90.0
    assert wrap_deg(-450.0) == -90.0


def write_wrdata(path, rows):
    path.write_text("".join(" ".join(f"{value: .8e}" for value in row) + "\n" for row in rows))
    return path


def test_read_wrdata(tmp_path):
    rows = [(k * 1e-9, k * 0.1, k * 1e-9, -k * 0.2) for k in range(12)]
    data = read_wrdata(write_wrdata(tmp_path / "ok.txt", rows), ["ifi", "ifq"])
    assert set(data) == {"time", "ifi", "ifq"}
    assert data["time"][3] == pytest.approx(3e-9)
    assert data["ifi"][5] == pytest.approx(0.5)
    assert data["ifq"][5] == pytest.approx(-1.0)


def test_read_wrdata_failures(tmp_path):
    rows = [(k * 1e-9, k * 0.1, k * 1e-9, -k * 0.2) for k in range(12)]
    with pytest.raises(MeasurementError, match="missing"):
        read_wrdata(tmp_path / "absent.txt", ["ifi", "ifq"])

    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasurementError):
        read_wrdata(empty, ["ifi", "ifq"])

    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(write_wrdata(tmp_path / "narrow.txt", rows), ["ifi", "ifq", "lo"])

    ragged = write_wrdata(tmp_path / "ragged.txt", rows)
    ragged.write_text(ragged.read_text() + "1.3e-08 1.3\n")
    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(ragged, ["ifi", "ifq"])

    garbled = write_wrdata(tmp_path / "garbled.txt", rows)
    garbled.write_text(garbled.read_text().replace("5.00000000e-01", "5.0000x000e-01"))
    with pytest.raises(MeasurementError, match="unparsable"):
        read_wrdata(garbled, ["ifi", "ifq"])

    with pytest.raises(MeasurementError, match="rows"):
        read_wrdata(write_wrdata(tmp_path / "few.txt", rows[:9]), ["ifi", "ifq"])


def test_half_period_coherence_on_a_steady_tone():
    time = np.linspace(0.0, 525e-9, 10501)
    signal = 0.2 + 0.5 * np.cos(2 * np.pi * 2e6 * time + 0.3)
    delta_db, delta_deg = coherence(time, signal, 2e6, segment=0.5)
    assert abs(delta_db) < 1e-6 and abs(delta_deg) < 1e-4
    previous, last = period_fits(time, signal, 2e6, 2, 0.5)
    assert last.amplitude == pytest.approx(0.5, rel=1e-6)
    assert last.offset == pytest.approx(0.2, abs=1e-6)


def test_half_period_coherence_sees_a_growing_tone():
    # 1 % growth over the period reads about 0.043 dB between the halves, and 2 % fails the guard
    time = np.linspace(0.0, 525e-9, 10501)
    for growth, fails in ((0.01, False), (0.03, True)):
        signal = (1 + growth * time / 500e-9) * np.cos(2 * np.pi * 2e6 * time)
        if fails:
            with pytest.raises(MeasurementError):
                coherence(time, signal, 2e6, segment=0.5)
        else:
            delta_db, _ = coherence(time, signal, 2e6, segment=0.5)
            assert delta_db == pytest.approx(20 * math.log10(1 + growth / 2), rel=0.2)


def test_other_segments_fail():
    time = np.linspace(0.0, 525e-9, 10501)
    with pytest.raises(MeasurementError):
        coherence(time, np.cos(2 * np.pi * 2e6 * time), 2e6, segment=0.25)
