"""p1db post script and step schedule tests"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import p1db_post
from meas import MeasurementError
from meas.gain import dbm_to_emf_amplitude

ROOT = Path(__file__).resolve().parent.parent
IF_HZ = 20e6


def deck_schedule():
    deck = (ROOT / "benches" / "p1db.sp").read_text()
    pwl = re.search(r"^vemf emf 0 pwl\(([^)]*)\)", deck, re.MULTILINE).group(1).split()
    stop = re.search(r"^tran \S+ (\S+)n ", deck, re.MULTILINE).group(1)
    written = re.search(r'^echo "tstop (\S+)" > p1db_stop.txt$', deck, re.MULTILINE).group(1)
    points = [(float(pwl[k].rstrip("n")) * (1e-9 if pwl[k].endswith("n") else 1), float(pwl[k + 1]))
              for k in range(0, len(pwl), 2)]
    return points, float(stop) * 1e-9, float(written)


def write_record(path, gains_i, gains_q, stop=None):
    # Write the deck's stop time beside the record
    path.with_name("p1db_stop.txt").write_text(f"tstop {p1db_post.STEP_ENDS[-1]:.6g}\n")

    # Build the four IF outputs with a known gain in every step
    time = np.arange(0.0, (stop or p1db_post.STEP_ENDS[-1]) + 1e-12, 20e-12)
    amplitude = {"i": np.zeros_like(time), "q": np.zeros_like(time)}
    start = 0.0
    for level, end, gain_i, gain_q in zip(p1db_post.LEVELS_DBM, p1db_post.STEP_ENDS, gains_i, gains_q):
        inside = (time > start) & (time <= end) if start else time <= end
        source = dbm_to_emf_amplitude(level) / 2
        amplitude["i"][inside] = source * 10 ** (gain_i / 20)
        amplitude["q"][inside] = source * 10 ** (gain_q / 20)
        start = end
    angle = 2 * np.pi * IF_HZ * time
    columns = [0.8 + amplitude["i"] / 2 * np.cos(angle), 0.8 - amplitude["i"] / 2 * np.cos(angle),
               0.8 + amplitude["q"] / 2 * np.sin(angle), 0.8 - amplitude["q"] / 2 * np.sin(angle)]
    with open(path, "w") as handle:
        for row in range(time.size):
            handle.write(" ".join(f"{time[row]:.6e} {column[row]:.9e}" for column in columns) + "\n")


def run_post(folder, script="p1db_post.py", arguments=()):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: float(value) for name, value in figures.items()}


GAINS_EARLY = [26.0, 25.5, 24.0, 21.0, 15.0, 9.0]
GAINS_LATE = [26.0, 25.8, 24.8, 21.0, 15.0, 9.0]


def test_deck_steps_match_post():
    points, stop, written = deck_schedule()
    print(f"p1db deck: {len(points)} PWL points, stop {stop * 1e9:.0f} ns, writes {written * 1e9:.0f} ns")
    levels, ends = p1db_post.LEVELS_DBM, p1db_post.STEP_ENDS
    assert points[0] == (0.0, pytest.approx(dbm_to_emf_amplitude(levels[0]), rel=1e-5))
    for step in range(len(levels) - 1):
        hold, ramp = points[1 + 2 * step], points[2 + 2 * step]
        assert hold[0] == pytest.approx(ends[step])
        assert hold[1] == pytest.approx(dbm_to_emf_amplitude(levels[step]), rel=1e-5)
        assert ramp[0] == pytest.approx(ends[step] + 1e-9)
        assert ramp[1] == pytest.approx(dbm_to_emf_amplitude(levels[step + 1]), rel=1e-5)
    assert len(points) == 2 * len(levels) - 1
    assert stop == pytest.approx(ends[-1])
    assert written == pytest.approx(stop, rel=1e-12)


def test_steps_leave_a_settled_period():
    starts = [0.0] + [end + 1e-9 for end in p1db_post.STEP_ENDS[:-1]]
    for start, end in zip(starts, p1db_post.STEP_ENDS):
        assert end - start >= 1 / IF_HZ + 5e-9


@pytest.mark.parametrize("gains_i, gains_q", [(GAINS_EARLY, GAINS_LATE), (GAINS_LATE, GAINS_EARLY)])
def test_known_compression_both_orders(tmp_path, gains_i, gains_q):
    write_record(tmp_path / "p1db_if.txt", gains_i, gains_q)
    code, figures = run_post(tmp_path)
    print(f"p1db post: exit {code}, {figures}")
    assert code == 0
    assert figures["ip1db_dbm"] == pytest.approx(-25 + 5 * 0.5 / 1.5, abs=0.01)
    assert figures["last_step_compression_db"] == pytest.approx(17.0, abs=0.01)
    early, late = -25 + 5 * 0.5 / 1.5, -25 + 5 * 0.8 / 1.0
    expected = (early, late) if gains_i is GAINS_EARLY else (late, early)
    assert figures["ip1db_i_dbm"] == pytest.approx(expected[0], abs=0.01)
    assert figures["ip1db_q_dbm"] == pytest.approx(expected[1], abs=0.01)


def test_short_record_fails(tmp_path):
    write_record(tmp_path / "p1db_if.txt", GAINS_EARLY, GAINS_LATE, stop=p1db_post.STEP_ENDS[-2])
    code, figures = run_post(tmp_path)
    assert code != 0 and "ip1db_dbm" not in figures


def test_record_short_of_the_stop_time_fails(tmp_path):
    # 0.1 ns short passes the step schedule's own check but not the deck's stop time
    write_record(tmp_path / "p1db_if.txt", GAINS_EARLY, GAINS_LATE, stop=p1db_post.STEP_ENDS[-1] - 0.1e-9)
    code, figures = run_post(tmp_path)
    assert code != 0 and "ip1db_dbm" not in figures
    with pytest.raises(MeasurementError, match="ends at 414.9000 ns, the transient stops at 415.0000 ns"):
        p1db_post.step_gains(tmp_path / "p1db_if.txt")


@pytest.mark.parametrize("text", [None, "tstop 415n\n", "tstop\n", "tstop 4.15e-07 4.15e-07\n",
                                  "tstop 3.7e-07\n"])
def test_missing_garbled_or_other_stop_time_fails(tmp_path, text):
    write_record(tmp_path / "p1db_if.txt", GAINS_EARLY, GAINS_LATE)
    stop = tmp_path / "p1db_stop.txt"
    if text is None:
        stop.unlink()
    else:
        stop.write_text(text)
    code, figures = run_post(tmp_path)
    assert code != 0 and "ip1db_dbm" not in figures
    with pytest.raises(MeasurementError, match="p1db_stop.txt|370.0000 ns"):
        p1db_post.step_gains(tmp_path / "p1db_if.txt")


def test_no_compression_fails(tmp_path):
    write_record(tmp_path / "p1db_if.txt", [26.0] * 6, [26.0] * 6)
    code, figures = run_post(tmp_path)
    assert code != 0 and "ip1db_dbm" not in figures


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / "p1db_if.txt", GAINS_EARLY, GAINS_LATE)
    path = tmp_path / "p1db_if.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_post(tmp_path)
    assert code != 0 and "ip1db_dbm" not in figures


def test_missing_record_fails(tmp_path):
    code, figures = run_post(tmp_path)
    assert code != 0 and "ip1db_dbm" not in figures


def test_step_gains_known_answer(tmp_path):
    write_record(tmp_path / "p1db_if.txt", GAINS_EARLY, GAINS_LATE)
    gains = p1db_post.step_gains(tmp_path / "p1db_if.txt")
    print(f"p1db step gains: I {gains['i']}, Q {gains['q']}")
    assert gains["i"] == pytest.approx(GAINS_EARLY, abs=0.01)
    assert gains["q"] == pytest.approx(GAINS_LATE, abs=0.01)


def test_step_gains_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        p1db_post.step_gains(tmp_path / "p1db_if.txt")
