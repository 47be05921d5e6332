#!/usr/bin/env python3
import bisect
import math
import os
import sys
from pathlib import Path

BAND = 0.005
PSRR_HZ = 1e3
SUPPLY_LOW = 3.0


# checks of the inputs

def _numbers(name, sequence):
    try:
        values = [float(value) for value in sequence]
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds something that is not a number") from None
    if not values:
        raise ValueError(f"{name} is empty")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{name} holds NaN or an infinite value")
    return values


def _curve(scale_name, scale, name, values, least=2):
    scale = _numbers(scale_name, scale)
    values = _numbers(name, values)
    if len(scale) != len(values):
        raise ValueError(f"{scale_name} has {len(scale)} points and {name} {len(values)}")
    if len(scale) < least:
        raise ValueError(f"{name} needs at least {least} points")
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise ValueError(f"{scale_name} is not strictly increasing")
    return scale, values


def _inside(name, point, scale):
    point = _numbers(name, [point])[0]
    if not scale[0] <= point <= scale[-1]:
        raise ValueError(f"{name} {point:g} is outside the data, {scale[0]:g} to {scale[-1]:g}")
    return point


# figures

def box_tempco_ppm(temperatures_c, values):
    temperatures, values = _curve("temperatures", temperatures_c, "values", values)
    mean = math.fsum(values) / len(values)
    if mean <= 0:
        raise ValueError("the mean of the values is not positive")
    return (max(values) - min(values)) / mean / (temperatures[-1] - temperatures[0]) * 1e6


# the final value is the record's last point, and the signal counts as settled
# from the point after the last one outside the band, on the grid and not
# interpolated. a record back in the band only at its last point holds no
# settled stretch, and raises ValueError as a signal that never settles
def settling_time(times, values, edge, band=BAND):
    times, values = _curve("times", times, "values", values)
    edge = _inside("edge", edge, times)
    if not band > 0:
        raise ValueError("the band must be positive")
    final = values[-1]
    outside = [index for index, value in enumerate(values) if abs(value - final) > band * abs(final)]
    if outside and outside[-1] >= len(values) - 2:
        raise ValueError("the signal never settles: it is outside the band up to the end of the record")
    settled = times[outside[-1] + 1] if outside else times[0]
    return max(settled - edge, 0.0)


def overshoot_pct(times, values, start=None):
    times, values = _curve("times", times, "values", values)
    final = values[-1]
    if final <= 0:
        raise ValueError("the final value is not positive")
    window = values
    if start is not None:
        start = _inside("start", start, times)
        window = [value for time, value in zip(times, values) if time >= start]
    return (max(window) / final - 1) * 100


# dB interpolated linearly against log frequency
def psrr_db(frequencies, magnitudes, at_hz):
    frequencies, magnitudes = _curve("frequencies", frequencies, "magnitudes", magnitudes, least=1)
    if frequencies[0] <= 0:
        raise ValueError("frequencies must be positive")
    if min(magnitudes) <= 0:
        raise ValueError("magnitudes must be positive")
    at = _inside("at_hz", at_hz, frequencies)
    high = bisect.bisect_left(frequencies, at)
    if frequencies[high] == at:
        return -20 * math.log10(magnitudes[high])
    low = high - 1
    weight = math.log10(at / frequencies[low]) / math.log10(frequencies[high] / frequencies[low])
    gain_low, gain_high = (20 * math.log10(magnitudes[index]) for index in (low, high))
    return -(gain_low + weight * (gain_high - gain_low))


# edges

# the first crossing in that direction, or with last the last one
def crossing(times, values, level, rising, last=False):
    times, values = _curve("times", times, "values", values)
    found = None
    for index in range(len(values) - 1):
        before, after = values[index], values[index + 1]
        if (before < level <= after) if rising else (before > level >= after):
            found = times[index] + (level - before) * (times[index + 1] - times[index]) / (after - before)
            if not last:
                return found
    if found is None:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    return found


def midpoint_crossing(times, values, rising, last=False):
    values = _numbers("values", values)
    return crossing(times, values, (max(values) + min(values)) / 2, rising, last)


# the grid seldom holds the ramp's last point, so its end is where the line
# through the last two points of the ramp meets the final supply
def ramp_end(times, supply):
    times, supply = _curve("times", times, "supply", supply)
    final = supply[-1]
    end = next(index for index, value in enumerate(supply) if value >= final)
    if end < 2 or supply[end - 1] <= supply[end - 2]:
        raise ValueError("the supply has no rising ramp to its final value")
    slope = (supply[end - 1] - supply[end - 2]) / (times[end - 1] - times[end - 2])
    return times[end - 1] + (final - supply[end - 1]) / slope


# vector files

def _number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_vectors(path, columns):
    lines = Path(path).read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path} is empty")
    names = lines[0].split()
    if len(names) != columns:
        raise ValueError(f"{path} has {len(names)} columns, not {columns}")
    if all(_number(name) for name in names):
        raise ValueError(f"{path} has no line of column names")
    if len(lines) < 2:
        raise ValueError(f"{path} holds no data")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != columns:
            raise ValueError(f"{path}, line {number}: {len(words)} values, not {columns}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}, line {number}: NaN or infinite: {line.strip()}")
        rows.append(row)
    return [list(column) for column in zip(*rows)]


# benches

def _tempco(temperatures, vref):
    return {"tc_ppm": box_tempco_ppm(temperatures, vref)}


def _wakeup(times, vref, pd):
    edge = midpoint_crossing(times, pd, rising=False)
    return {"t_wake_us": settling_time(times, vref, edge) * 1e6, "overshoot_pct": overshoot_pct(times, vref)}


# the pulse is PD's first rise and its last fall
def _pdpulse(times, vref, pd):
    rise = midpoint_crossing(times, pd, rising=True)
    fall = midpoint_crossing(times, pd, rising=False, last=True)
    if fall <= rise:
        raise ValueError("PD does not fall after the pulse")
    return {"overshoot_pct": overshoot_pct(times, vref, start=rise), "t_wake_us": settling_time(times, vref, fall) * 1e6}


def _startup(times, vref, vdd):
    low = crossing(times, vdd, SUPPLY_LOW, rising=True)
    return {"t_settle_us": settling_time(times, vref, ramp_end(times, vdd)) * 1e6,
            "overshoot_pct": overshoot_pct(times, vref, start=low)}


def _psrr(frequencies, gain):
    return {"psrr_db": psrr_db(frequencies, gain, PSRR_HZ)}


# vector file, its columns, and the figures from them
BENCHES = {
    "tempco": ("tempco.dat", 2, _tempco),
    "tempco_rtc": ("tempco_rtc.dat", 2, _tempco),
    "wakeup": ("wakeup.dat", 3, _wakeup),
    "pdpulse": ("pdpulse.dat", 3, _pdpulse),
    "startup": ("startup.dat", 3, _startup),
    "psrr": ("psrr.dat", 2, _psrr),
}


# a deck that refuses a figure at its own gate prints a gate: line in run.log
# and writes no vector file. that is the circuit failing, not this script, so
# nothing is printed, the exit code is 0, and the row fails for want of its
# figure. a missing file without that line, or both together, is an error
def measure(bench, folder):
    if bench not in BENCHES:
        raise ValueError(f"no bench {bench}")
    name, columns, figures = BENCHES[bench]
    path, log = Path(folder) / name, Path(folder) / "run.log"
    gated = log.exists() and any(line.startswith("gate:") for line in log.read_text(errors="replace").splitlines())
    if gated and not path.exists():
        return {}
    if gated:
        raise ValueError(f"{path} was written although run.log holds a gate line")
    return figures(*read_vectors(path, columns))


def report(bench, folder):
    try:
        figures = measure(bench, folder)
    except (OSError, ValueError) as error:
        print(f"error: {bench}: {error}", file=sys.stderr)
        return 1

    # six significant digits, as the decks' echo prints them
    for name, value in figures.items():
        print(f"{name} = {value:G}")
    return 0


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)} [folder, else $SIGNOFF_DIR]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    return report(argv[1], folder)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
