"""Channel filter response, chain noise and blocking tests"""
import math

import numpy as np
import pytest

from meas import MeasurementError, filter
from meas.noise import BOLTZMANN, chain_noise_factor, nf_db
from test_p1db_post import run_post
from test_tone import write_wrdata

LINEAR_GRID = np.arange(1e3, 10e6 + 1.0, 1e3)


def butterworth(freq, cutoff, order=5):
    """Low-pass Butterworth response from its pole product, 1 at 0 Hz."""
    s = 1j * np.asarray(freq) / cutoff
    k = np.arange(1, order + 1)
    poles = np.exp(1j * np.pi * (2 * k + order - 1) / (2 * order))
    return np.prod([-pole / (s - pole) for pole in poles], axis=0)


def write_runs(folder, grid=LINEAR_GRID, centre=2e6, bandwidth=1e6, swapped=False, image_grid=None):
    """Write the wanted and image runs of a band-pass at centre, as the AC testbench would."""
    image_grid = grid if image_grid is None else image_grid
    cutoff = bandwidth / 2
    wanted = butterworth(grid - centre, cutoff)
    image = butterworth(-image_grid - centre, cutoff)

    # Swap I and Q at the inputs, which turns each run into the other times a phase
    if swapped:
        wanted, image = 1j * butterworth(-grid - centre, cutoff), -1j * butterworth(image_grid - centre, cutoff)
    runs = {"filter_wanted.txt": (grid, wanted, 1j * wanted), "filter_image.txt": (image_grid, image, -1j * image)}
    for name, (freq, oi, oq) in runs.items():
        rows = np.column_stack([freq, oi.real, oi.imag, freq, oq.real, oq.imag])
        write_wrdata(folder / name, rows)
    return folder / "filter_wanted.txt", folder / "filter_image.txt"


def read_figures(folder, **arguments):
    result = filter.figures(filter.read_pair(*write_runs(folder, **arguments)))
    print(" ".join(f"{name} {value:.5g}" for name, value in result.items()))
    return result


def test_known_band_pass(tmp_path):
    result = read_figures(tmp_path)
    assert result["centre_mhz"] == pytest.approx(2.0, abs=1e-3)
    assert result["bw_mhz"] == pytest.approx(1.0, abs=1e-3)
    assert result["gain_db"] == pytest.approx(0.0, abs=0.01)
    assert result["rej_1m_db"] == pytest.approx(30.1, abs=0.1)
    assert result["rej_3m_db"] == pytest.approx(30.1, abs=0.1)
    assert result["rej_0m_db"] == pytest.approx(60.2, abs=0.1)
    assert result["rej_4m_db"] == pytest.approx(60.2, abs=0.1)

    # 8^10 below the pass band at -2 MHz
    assert result["image_db"] == pytest.approx(10 * math.log10(1 + 8 ** 10), abs=0.01)


def test_known_band_pass_on_a_log_grid(tmp_path):
    result = read_figures(tmp_path, grid=np.logspace(3, 7, 401))
    assert result["centre_mhz"] == pytest.approx(2.0, abs=1e-3)
    assert result["bw_mhz"] == pytest.approx(1.0, abs=1e-3)
    assert result["rej_3m_db"] == pytest.approx(30.1, abs=0.1)
    assert result["rej_4m_db"] == pytest.approx(60.2, abs=0.1)


def test_common_tuning_error(tmp_path):
    result = read_figures(tmp_path, centre=2.1e6, bandwidth=1.05e6)
    assert result["centre_mhz"] == pytest.approx(2.1, abs=1e-3)
    assert result["bw_mhz"] == pytest.approx(1.05, abs=1e-3)
    assert result["rej_3m_db"] == pytest.approx(23.4, abs=0.1)
    assert result["rej_1m_db"] == pytest.approx(10 * math.log10(1 + (1.1 / 0.525) ** 10), abs=0.1)


def test_swapped_inputs_read_the_image_side(tmp_path):
    result = read_figures(tmp_path, swapped=True)
    assert result["centre_mhz"] == pytest.approx(-2.0, abs=1e-3)
    assert result["bw_mhz"] == pytest.approx(1.0, abs=1e-3)
    assert result["image_db"] == pytest.approx(-10 * math.log10(1 + 8 ** 10), abs=0.01)


def test_offsets_name_their_figures(tmp_path):
    response = filter.read_pair(*write_runs(tmp_path))
    result = filter.figures(response, adjacent_hz=(1.5e6,), alternate_hz=(6e6,))
    assert list(result) == ["centre_mhz", "bw_mhz", "gain_db", "rej_1p5m_db", "rej_6m_db", "image_db"]
    assert result["rej_1p5m_db"] == pytest.approx(10 * math.log10(2), abs=0.01)


def garble(path):
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def shift_second_column(path):
    rows = [line.split() for line in path.read_text().splitlines()]
    rows[50][3] = f"{float(rows[50][3]) * 1.001:.8e}"
    path.write_text("".join(" ".join(row) + "\n" for row in rows))


def swap_rows(path):
    lines = path.read_text().splitlines()
    lines[60], lines[61] = lines[61], lines[60]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("fault", ["stops_early", "starts_late", "garbled", "missing", "unequal_grids",
                                   "columns_differ", "not_increasing", "few_points", "edge_outside"])
def test_bad_runs_fail(tmp_path, fault):
    arguments = {
        "stops_early": {"grid": np.arange(1e3, 3.9e6 + 1.0, 1e3)},
        "starts_late": {"grid": np.arange(10e3, 10e6 + 1.0, 1e3)},
        "unequal_grids": {"image_grid": np.arange(1e3, 10e6 + 1.0, 2e3)},
        "few_points": {"grid": np.array([1e3, 1e6, 2e6, 4e6])},
        "edge_outside": {"centre": 9.8e6},
    }.get(fault, {})
    wanted, image = write_runs(tmp_path, **arguments)
    if fault == "garbled":
        garble(image)
    elif fault == "missing":
        image.unlink()
    elif fault == "columns_differ":
        shift_second_column(wanted)
    elif fault == "not_increasing":
        swap_rows(wanted)
    with pytest.raises(MeasurementError) as error:
        filter.figures(filter.read_pair(wanted, image))
    print(f"{fault}: {error.value}")


def test_post_prints_the_figures(tmp_path):
    write_runs(tmp_path)
    code, figures = run_post(tmp_path, "filter_post.py")
    assert code == 0
    assert list(figures) == ["centre_mhz", "bw_mhz", "gain_db", "rej_1m_db", "rej_3m_db", "rej_0m_db",
                             "rej_4m_db", "image_db", "gmc_error_pct"]
    assert figures["centre_mhz"] == pytest.approx(2.0, abs=1e-3)
    assert figures["gmc_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["rej_3m_db"] == pytest.approx(30.1, abs=0.1)


def test_post_fails_on_a_missing_run(tmp_path):
    wanted, _ = write_runs(tmp_path)
    wanted.unlink()
    code, figures = run_post(tmp_path, "filter_post.py")
    assert code != 0 and not figures


# Front end at 4.7 dB and 25 dB
FRONT_END = 10 ** 0.47
CG_DB = 25.0
KTR = 10 ** (CG_DB / 10) * BOLTZMANN * 290.0 * 50.0


def test_ideal_complex_filter_keeps_the_front_end_figure():
    factor = chain_noise_factor(FRONT_END, CG_DB, 2.0, 0.0, 0.0)
    print(f"ideal complex filter: NF {nf_db(factor):.4f} dB")
    assert nf_db(factor) == pytest.approx(4.7, abs=1e-9)


def test_real_filter_adds_the_image_noise():
    factor = chain_noise_factor(FRONT_END, CG_DB, 2.0, 2.0, 0.0)
    print(f"real filter: NF {nf_db(factor):.4f} dB")
    assert nf_db(factor) == pytest.approx(4.7 + 10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("wanted_gain", [0.5, 1.0, 3.0])
def test_filter_noise_adds_to_the_factor(wanted_gain):
    factor = chain_noise_factor(FRONT_END, CG_DB, wanted_gain, 0.0, wanted_gain ** 2 * KTR)
    assert factor == pytest.approx(FRONT_END + 1.0, rel=1e-12)
    leaky = chain_noise_factor(FRONT_END, CG_DB, wanted_gain, 0.1 * wanted_gain, wanted_gain ** 2 * KTR)
    assert leaky == pytest.approx(1.01 * FRONT_END + 1.0, rel=1e-12)


@pytest.mark.parametrize("arguments", [
    (0.9, CG_DB, 1.0, 0.0, 0.0),
    (float("nan"), CG_DB, 1.0, 0.0, 0.0),
    (FRONT_END, float("inf"), 1.0, 0.0, 0.0),
    (FRONT_END, CG_DB, 0.0, 0.0, 0.0),
    (FRONT_END, CG_DB, -1.0, 0.0, 0.0),
    (FRONT_END, CG_DB, 1.0, -0.1, 0.0),
    (FRONT_END, CG_DB, 1.0, float("nan"), 0.0),
    (FRONT_END, CG_DB, 1.0, 0.0, -1e-15),
    (FRONT_END, CG_DB, 1.0, 0.0, float("inf")),
])
def test_bad_noise_inputs_fail(arguments):
    with pytest.raises(MeasurementError):
        chain_noise_factor(*arguments)


# Blocking records, 6 us at 2 ns
STOP = 6e-6
WANTED = 0.02


def write_blocking(folder, name, amplitude, blocker_hz=None, stop=STOP):
    time = np.arange(0.0, stop + 1e-12, 2e-9)
    angle = 2 * np.pi * 2e6 * time + 0.3
    in_phase = amplitude * np.cos(angle) + 0.05 * np.exp(-time / 0.2e-6)
    quadrature = -amplitude * np.sin(angle)

    # Add the blocker, Q leading I above 0 Hz
    if blocker_hz is not None:
        blocker = 2 * np.pi * abs(blocker_hz) * time
        in_phase = in_phase + 0.4 * np.cos(blocker)
        quadrature = quadrature - math.copysign(0.4, blocker_hz) * np.sin(blocker)
    pins = [0.6 + in_phase / 2, 0.6 - in_phase / 2, 0.6 + quadrature / 2, 0.6 - quadrature / 2]
    rows = np.column_stack([column for pin in pins for column in (time, pin)])
    write_wrdata(folder / f"blocking_{name}.txt", rows)


def write_blocking_runs(folder, drop_hi_db, drop_lo_db, stop=STOP):
    (folder / "blocking_stop.txt").write_text(f"tstop {STOP!r}\n")
    write_blocking(folder, "ref", WANTED, stop=stop)
    write_blocking(folder, "hi", WANTED * 10 ** (-drop_hi_db / 20), 5e6, stop=stop)
    write_blocking(folder, "lo", WANTED * 10 ** (-drop_lo_db / 20), -1e6, stop=stop)


@pytest.mark.parametrize("drop_hi_db, drop_lo_db", [(1.0, 0.4), (0.4, 1.0)])
def test_blocking_worst_in_both_orders(tmp_path, drop_hi_db, drop_lo_db):
    write_blocking_runs(tmp_path, drop_hi_db, drop_lo_db)
    code, figures = run_post(tmp_path, "blocking_post.py")
    assert code == 0
    assert figures["comp_hi_db"] == pytest.approx(drop_hi_db, abs=0.01)
    assert figures["comp_lo_db"] == pytest.approx(drop_lo_db, abs=0.01)
    assert figures["comp_db"] == pytest.approx(1.0, abs=0.01)


def test_blocking_record_short_of_the_stop_time_fails(tmp_path):
    write_blocking_runs(tmp_path, 1.0, 0.4)
    write_blocking(tmp_path, "lo", WANTED, -1e6, stop=5.5e-6)
    code, figures = run_post(tmp_path, "blocking_post.py")
    assert code != 0 and "comp_db" not in figures


@pytest.mark.parametrize("missing", ["blocking_ref.txt", "blocking_hi.txt", "blocking_stop.txt"])
def test_blocking_missing_record_fails(tmp_path, missing):
    write_blocking_runs(tmp_path, 1.0, 0.4)
    (tmp_path / missing).unlink()
    code, figures = run_post(tmp_path, "blocking_post.py")
    assert code != 0 and "comp_db" not in figures


def test_blocking_window_must_hold_whole_periods():
    time = np.arange(0.0, STOP + 1e-12, 2e-9)
    signal = np.cos(2 * np.pi * 2e6 * time)
    assert filter.tone_amplitude(time, signal) == pytest.approx(1.0, rel=1e-4)
    with pytest.raises(MeasurementError):
        filter.tone_amplitude(time, signal, window_s=1.9e-6)
    with pytest.raises(MeasurementError):
        filter.compression(0.0, {"hi": 0.01})
    with pytest.raises(MeasurementError):
        filter.compression(0.01, {})
