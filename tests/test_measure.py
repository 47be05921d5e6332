import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
VECTORS = TESTS / "cases" / "vectors"
SCRIPT = ROOT / "model" / "measure.py"

sys.path.insert(0, str(SCRIPT.parent))
import measure

TEMPERATURES = list(range(-40, 90, 5))
MICRO = 1e-6

# known answers of the files in tests/cases/vectors
FILES = {
    "tempco": {"tc_ppm": 160.0},
    "tempco_rtc": {"tc_ppm": 160.0},
    "wakeup": {"t_wake_us": 4.5, "overshoot_pct": 2.5},
    "pdpulse": {"overshoot_pct": 2.0, "t_wake_us": 3.5},
    "startup": {"t_settle_us": 2.5, "overshoot_pct": 1.0},
    "psrr": {"psrr_db": 60.0},
}


# box tempco

# 0.02 V over a mean of 1 V and 125 C
@pytest.mark.parametrize("values", [[1.0, 1.01, 0.99], [0.99, 1.01, 1.0], [1.01, 0.99, 1.0], [1.0, 0.99, 1.01]],
                         ids=["max_middle", "min_first", "max_first", "min_middle"])
def test_box_tempco(values):
    assert measure.box_tempco_ppm([-40, 27, 85], values) == pytest.approx(160, rel=1e-9)


# the span comes from the data, not from -40 to 85 C
def test_box_tempco_span():
    assert measure.box_tempco_ppm([0, 25, 50], [0.99, 1.0, 1.01]) == pytest.approx(400, rel=1e-9)


# rising and falling lines give the same positive figure
@pytest.mark.parametrize("slope", [50e-6, -50e-6])
def test_box_tempco_slope(slope):
    values = [1.2 + slope * (celsius - 22.5) for celsius in TEMPERATURES]
    assert measure.box_tempco_ppm(TEMPERATURES, values) == pytest.approx(abs(slope) / 1.2 * 1e6, rel=1e-9)


BAD_CURVES = {
    "empty": ([], []),
    "one_point": ([27], [1.2]),
    "unequal": ([-40, 27, 85], [1.2, 1.21]),
    "unequal_other": ([-40, 27], [1.2, 1.21, 1.22]),
    "nan_value": ([-40, 27, 85], [1.2, math.nan, 1.22]),
    "nan_scale": ([-40, math.nan, 85], [1.2, 1.21, 1.22]),
    "infinite": ([-40, 27, 85], [1.2, math.inf, 1.22]),
    "repeated": ([-40, 27, 27], [1.2, 1.21, 1.22]),
    "falling": ([85, 27, -40], [1.2, 1.21, 1.22]),
    "text": ([-40, 27, 85], [1.2, "high", 1.22]),
    "none": ([-40, 27, 85], [1.2, None, 1.22]),
}


@pytest.mark.parametrize("case", BAD_CURVES)
def test_box_tempco_bad(case):
    with pytest.raises(ValueError):
        measure.box_tempco_ppm(*BAD_CURVES[case])


@pytest.mark.parametrize("values", [[0, 0, 0], [-1.2, -1.21, -1.19]], ids=["zero", "negative"])
def test_box_tempco_mean(values):
    with pytest.raises(ValueError):
        measure.box_tempco_ppm([-40, 27, 85], values)


# settling

# off until the edge at 2.5, then in the band from the point at 6
SETTLING_TIMES = list(range(11))
SETTLING = [0, 0, 0, 0.5, 0.9, 0.99, 1.003, 1.004, 1.0, 1.0, 1.0]


def test_settling_time():
    assert measure.settling_time(SETTLING_TIMES, SETTLING, 2.5) == pytest.approx(3.5, rel=1e-12)


# two excursions out of the band: the later one counts whichever is larger
@pytest.mark.parametrize("early, late", [(1.2, 1.006), (1.006, 1.2), (0.8, 0.994), (0.994, 0.8)],
                         ids=["larger_first", "larger_last", "below_larger_first", "below_larger_last"])
def test_settling_later_excursion(early, late):
    values = [0, 0.5, early, 1.0, 1.0, late, 1.0, 1.0, 1.0]
    assert measure.settling_time(range(9), values, 0.5) == pytest.approx(5.5, rel=1e-12)


# the band is 0.5 % of the final value, on either side
@pytest.mark.parametrize("final", [1.0, 2.0])
@pytest.mark.parametrize("offset, settled", [(0.0049, 2), (0.0051, 4), (-0.0049, 2), (-0.0051, 4)],
                         ids=["under_above", "over_above", "under_below", "over_below"])
def test_settling_band(final, offset, settled):
    values = [0, final * 0.5, final, final * (1 + offset), final, final, final]
    assert measure.settling_time(range(7), values, 0.0) == pytest.approx(settled, rel=1e-12)


# already in the band at the edge
def test_settling_before_edge():
    values = [0, 1.0, 1.001, 1.0, 1.0, 1.0]
    assert measure.settling_time(range(6), values, 3.0) == 0


def test_settling_in_band_throughout():
    assert measure.settling_time(range(4), [1.0, 1.002, 0.998, 1.0], 1.0) == 0


@pytest.mark.parametrize("edge", [-0.1, 10.5, math.nan], ids=["before", "after", "nan"])
def test_settling_edge_outside(edge):
    with pytest.raises(ValueError):
        measure.settling_time(SETTLING_TIMES, SETTLING, edge)


# back in the band only at the last point of the record
def test_settling_never():
    with pytest.raises(ValueError, match="never settles"):
        measure.settling_time(range(6), [0, 0.2, 0.4, 0.6, 0.8, 1.0], 0.5)


@pytest.mark.parametrize("case", BAD_CURVES)
def test_settling_bad(case):
    times, values = BAD_CURVES[case]
    with pytest.raises(ValueError):
        measure.settling_time(times, values, 27)


def test_settling_bad_band():
    with pytest.raises(ValueError):
        measure.settling_time(SETTLING_TIMES, SETTLING, 2.5, band=0)


# overshoot

def test_overshoot():
    assert measure.overshoot_pct(range(6), [0, 0.5, 1.02, 1.01, 1.0, 1.0]) == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.03, 1.01), (1.01, 1.03)], ids=["larger_first", "larger_last"])
def test_overshoot_two_peaks(first, second):
    values = [0, first, 1.0, second, 1.0, 1.0]
    assert measure.overshoot_pct(range(6), values) == pytest.approx(3.0, rel=1e-9)


# approached from below, the peak is the final value itself
def test_overshoot_from_below():
    assert measure.overshoot_pct(range(5), [0, 0.9, 0.99, 0.998, 1.0]) == 0


# a window from 3 leaves out the larger peak at 1, and takes a point on its start
@pytest.mark.parametrize("start, expected", [(None, 5.0), (0, 5.0), (2.5, 2.0), (3, 2.0), (3.5, 1.0)])
def test_overshoot_window(start, expected):
    values = [0, 1.05, 0.5, 1.02, 1.01, 1.0]
    assert measure.overshoot_pct(range(6), values, start) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("start", [-1, 6, math.inf], ids=["before", "after", "infinite"])
def test_overshoot_window_outside(start):
    with pytest.raises(ValueError):
        measure.overshoot_pct(range(6), [0, 1.05, 0.5, 1.02, 1.01, 1.0], start)


@pytest.mark.parametrize("final", [0, -1.0])
def test_overshoot_final(final):
    with pytest.raises(ValueError):
        measure.overshoot_pct(range(3), [0.5, 0.2, final])


@pytest.mark.parametrize("case", BAD_CURVES)
def test_overshoot_bad(case):
    with pytest.raises(ValueError):
        measure.overshoot_pct(*BAD_CURVES[case])


# psrr

def test_psrr_on_point():
    assert measure.psrr_db([100, 1e3, 1e4], [0.1, 0.01, 0.001], 1e3) == pytest.approx(40, rel=1e-12)


# halfway between 100 Hz and 10 kHz on a log axis, where a linear axis would give 21.8 dB
@pytest.mark.parametrize("frequencies, magnitudes", [([100, 1e4], [0.1, 0.001]), ([100, 1e4], [0.001, 0.1])],
                         ids=["falling", "rising"])
def test_psrr_interpolated(frequencies, magnitudes):
    assert measure.psrr_db(frequencies, magnitudes, 1e3) == pytest.approx(40, rel=1e-12)


def test_psrr_between_points():
    gains = [0.01, 0.001]
    expected = -(-40 + math.log10(2) * -20)
    assert measure.psrr_db([100, 1000], gains, 200) == pytest.approx(expected, rel=1e-12)


# a gain above one is negative rejection
def test_psrr_sign():
    assert measure.psrr_db([1e3], [10.0], 1e3) == pytest.approx(-20, rel=1e-12)


@pytest.mark.parametrize("at", [100, 1e4])
def test_psrr_ends(at):
    assert measure.psrr_db([100, 1e3, 1e4], [0.1, 0.01, 0.001], at) == pytest.approx(20 * math.log10(at) - 20, rel=1e-12)


PSRR_BAD = {
    "below": ([100, 1e4], [0.1, 0.001], 99),
    "above": ([100, 1e4], [0.1, 0.001], 1.01e4),
    "zero_magnitude": ([100, 1e3, 1e4], [0.1, 0, 0.001], 1e3),
    "negative_magnitude": ([100, 1e3, 1e4], [0.1, -0.01, 0.001], 1e3),
    "zero_frequency": ([0, 1e3, 1e4], [0.1, 0.01, 0.001], 1e3),
    "nan": ([100, 1e3, 1e4], [0.1, math.nan, 0.001], 1e3),
    "nan_at": ([100, 1e3, 1e4], [0.1, 0.01, 0.001], math.nan),
    "unequal": ([100, 1e3, 1e4], [0.1, 0.01], 1e3),
    "unsorted": ([1e3, 100, 1e4], [0.1, 0.01, 0.001], 1e3),
    "empty": ([], [], 1e3),
}


@pytest.mark.parametrize("case", PSRR_BAD)
def test_psrr_bad(case):
    with pytest.raises(ValueError):
        measure.psrr_db(*PSRR_BAD[case])


# edges

@pytest.mark.parametrize("rising, expected", [(True, 1.25), (False, 2.75)])
def test_crossing(rising, expected):
    assert measure.crossing(range(6), [0, 2, 4, 2, 0, 0], 2.5, rising) == pytest.approx(expected, rel=1e-12)


# the first of two crossings in that direction
def test_crossing_first():
    assert measure.crossing(range(7), [0, 4, 0, 0, 4, 0, 0], 2, True) == pytest.approx(0.5, rel=1e-12)


def test_crossing_last():
    assert measure.crossing(range(7), [0, 4, 0, 0, 4, 0, 0], 2, True, last=True) == pytest.approx(3.5, rel=1e-12)
    assert measure.crossing(range(7), [0, 4, 0, 0, 4, 0, 0], 2, False, last=True) == pytest.approx(4.5, rel=1e-12)


def test_crossing_none():
    with pytest.raises(ValueError):
        measure.crossing(range(4), [3.3, 3.3, 0, 0], 1.65, True)


def test_midpoint_crossing():
    assert measure.midpoint_crossing(range(5), [3.3, 3.3, 0.0, 0.0, 0.0], False) == pytest.approx(1.5, rel=1e-12)


# a ramp to 3.3 V ending between two points of the grid
@pytest.mark.parametrize("end", [4.5, 4.0, 4.9])
def test_ramp_end(end):
    supply = [min(3.3, 3.3 * time / end) for time in range(10)]
    assert measure.ramp_end(range(10), supply) == pytest.approx(end, rel=1e-12)


@pytest.mark.parametrize("supply", [[3.3] * 5, [0, 3.3, 3.3, 3.3, 3.3]], ids=["flat", "one_step"])
def test_ramp_end_none(supply):
    with pytest.raises(ValueError):
        measure.ramp_end(range(5), supply)


# vector files and the command line

def run_script(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment, capture_output=True,
                          text=True, timeout=60, cwd=ROOT)


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in figures
        figures[name] = float(value)
    return figures


def case_folder(tmp_path, bench, log="tran done\n"):
    name = measure.BENCHES[bench][0]
    shutil.copy(VECTORS / name, tmp_path / name)
    (tmp_path / "run.log").write_text(log)
    return tmp_path / name


@pytest.mark.parametrize("bench", FILES)
def test_script(tmp_path, bench):
    case_folder(tmp_path, bench)
    done = run_script(bench, folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == pytest.approx(FILES[bench], rel=1e-9)


@pytest.mark.parametrize("bench", FILES)
def test_measure_files(bench):
    assert measure.measure(bench, VECTORS) == pytest.approx(FILES[bench], rel=1e-9)


# a folder on the command line goes before SIGNOFF_DIR
def test_script_folder_argument(tmp_path):
    case_folder(tmp_path, "psrr")
    done = run_script("psrr", str(tmp_path), folder=tmp_path / "elsewhere")
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == pytest.approx(FILES["psrr"], rel=1e-9)


GATE = "vref_v = 1.3\ngate: vref, bias current or start-up leg out of band, no figure\n"


@pytest.mark.parametrize("bench", FILES)
def test_script_gated(tmp_path, bench):
    (tmp_path / "run.log").write_text(GATE)
    done = run_script(bench, folder=tmp_path)
    assert done.returncode == 0 and done.stdout == "" and done.stderr == ""


# a vector file beside a gate line is not the deck's
def test_script_gated_with_file(tmp_path):
    case_folder(tmp_path, "tempco", GATE)
    done = run_script("tempco", folder=tmp_path)
    assert done.returncode != 0 and done.stdout == ""


@pytest.mark.parametrize("log", [True, False], ids=["log", "no_log"])
def test_script_missing_file(tmp_path, log):
    if log:
        (tmp_path / "run.log").write_text("vref_v = 1.2\n")
    done = run_script("wakeup", folder=tmp_path)
    assert done.returncode != 0 and done.stdout == "" and "wakeup.dat" in done.stderr


def test_script_no_log(tmp_path):
    case_folder(tmp_path, "psrr")
    (tmp_path / "run.log").unlink()
    done = run_script("psrr", folder=tmp_path)
    assert done.returncode == 0 and printed(done.stdout) == pytest.approx(FILES["psrr"], rel=1e-9)


# each damages one line of a file, or its header
def short_line(lines):
    lines[2] = " ".join(lines[2].split()[:-1])


def long_line(lines):
    lines[2] += " 1.0"


def garbled_number(lines):
    lines[2] = lines[2].replace("e", "x", 1)


def nan_value(lines):
    words = lines[2].split()
    lines[2] = " ".join(words[:-1] + ["nan"])


def blank_line(lines):
    lines[2] = ""


def missing_column(lines):
    lines[:] = [" ".join(line.split()[:-1]) for line in lines]


def no_header(lines):
    del lines[0]


def header_only(lines):
    del lines[1:]


def empty(lines):
    lines.clear()


DAMAGE = [short_line, long_line, garbled_number, nan_value, blank_line, missing_column, no_header, header_only, empty]


@pytest.mark.parametrize("damage", DAMAGE, ids=[damage.__name__ for damage in DAMAGE])
@pytest.mark.parametrize("bench", ["tempco", "wakeup", "pdpulse", "startup", "psrr"])
def test_script_damaged_file(tmp_path, bench, damage):
    path = case_folder(tmp_path, bench)
    lines = path.read_text().splitlines()
    damage(lines)
    path.write_text("\n".join(lines) + "\n")
    done = run_script(bench, folder=tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.startswith("error:")
    with pytest.raises(ValueError):
        measure.measure(bench, tmp_path)


# a wake-up that is still moving at the end of the record
def test_script_never_settles(tmp_path):
    path = case_folder(tmp_path, "wakeup")
    lines = path.read_text().splitlines()
    words = lines[-2].split()
    lines[-2] = " ".join([words[0], "1.1", words[2]])
    path.write_text("\n".join(lines) + "\n")
    done = run_script("wakeup", folder=tmp_path)
    assert done.returncode != 0 and "never settles" in done.stderr and done.stdout == ""


# PD rises for the pulse and stays high: no falling edge after it
def test_pdpulse_no_fall(tmp_path):
    path = case_folder(tmp_path, "pdpulse")
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines[1:], 1):
        words = line.split()
        if float(words[0]) >= 10e-6:
            lines[number] = " ".join(words[:2] + ["3.3"])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="does not fall"):
        measure.measure("pdpulse", tmp_path)


@pytest.mark.parametrize("arguments", [[], ["noise"], ["tempco", "a", "b"]], ids=["none", "unknown", "too_many"])
def test_script_usage(tmp_path, arguments):
    done = run_script(*arguments, folder=tmp_path)
    assert done.returncode != 0 and done.stdout == ""


def test_script_no_folder():
    done = run_script("tempco")
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr
