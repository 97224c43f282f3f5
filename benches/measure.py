# ==============================================================================
# measure.py  Figures from the channel benches' written data
# ==============================================================================
"""Reads the tables that a bench wrote with ngspice's wrdata and prints figures as 'name = number'.

Usage: python3 benches/measure.py BENCH [FOLDER]. FOLDER defaults to $SIGNOFF_DIR, else the current folder.
"""

import math
import os
import sys
from pathlib import Path

import numpy


class MeasureError(Exception):
    """A figure that cannot be taken from the data it was given."""


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def read_table(path):
    """{column name: array} from a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns of one name; they come back joined as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows of data")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: a row has not the {len(names)} columns of its header")
    try:
        data = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: a row is not numbers ({error})") from None
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")

    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name} among {', '.join(table)}")
    return table[name]


# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

def fourier_amplitude(time, signal, frequency, start):
    """Complex amplitude at one frequency, over the whole periods that follow start.

    The tone is fitted together with a straight line, because a slow drift of the
    output would otherwise leak into every harmonic.
    """
    period = 1.0 / frequency
    periods = math.floor((time[-1] - start) / period + 1e-9)
    if periods < 1:
        raise MeasureError(f"the record holds no whole period of {frequency:g} Hz after {start:g} s")
    stop = start + periods * period
    points = max(64 * periods, 4096)
    grid = numpy.linspace(start, stop, points, endpoint=False)
    values = numpy.interp(grid, time, signal)
    phase = 2 * math.pi * frequency * grid
    basis = numpy.column_stack([numpy.ones_like(grid), grid - start, numpy.cos(phase), numpy.sin(phase)])
    coefficients = numpy.linalg.lstsq(basis, values, rcond=None)[0]
    return coefficients[2] - 1j * coefficients[3]


def fourier_gain_db(time, output, source, frequency, start):
    """Gain from source to output at one frequency, in dB, by Fourier over whole periods."""
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time does not rise")
    reference = abs(fourier_amplitude(time, source, frequency, start))
    if reference == 0:
        raise MeasureError("the source has no component at the measured frequency")
    return 20 * math.log10(abs(fourier_amplitude(time, output, frequency, start)) / reference)


def period_means(time, signal, period, step):
    """Means of signal over one period, for windows that start every step; returns (window centres, means).

    Taking the mean over whole periods of the tone leaves the output's slow level,
    which is what the servo sets.
    """
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time does not rise")
    if time[-1] - time[0] < period:
        raise MeasureError(f"the record is shorter than one period of {period:g} s")
    starts = numpy.arange(time[0], time[-1] - period + 1e-12, step)
    offsets = (numpy.arange(64) + 0.5) * period / 64
    means = [numpy.interp(start + offsets, time, signal).mean() for start in starts]
    return starts + period / 2, numpy.array(means)


def settle_time(time, deviation, limit):
    """First time from which the deviation stays within +/- limit to the end of the record."""
    outside = numpy.flatnonzero(numpy.abs(deviation) > limit)
    if outside.size == 0:
        return time[0]
    if outside[-1] == len(deviation) - 1:
        raise MeasureError(f"the output is still {deviation[-1] * 1e3:+.1f} mV from the reference at the end of the record")
    return time[outside[-1] + 1]


def release_figures(time, deviation, release, period):
    """Step of the output's slow level across the release, and its largest departure after it.

    The step compares the period means that end at the release and start one
    period after it.
    """
    if not (time[0] <= release - period / 2 and release + 1.5 * period <= time[-1]):
        raise MeasureError(f"the record does not hold a whole period on both sides of the release at {release:g} s")
    before = numpy.interp(release - period / 2, time, deviation)
    after = numpy.interp(release + 1.5 * period, time, deviation)
    following = deviation[time >= release + 1.5 * period]
    return after - before, following[numpy.argmax(numpy.abs(following))]


def mean_power(time, current, voltage):
    """Mean power delivered by a supply source; ngspice counts current into the source's plus terminal."""
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time does not rise")
    return -numpy.trapezoid(current * voltage, time) / (time[-1] - time[0])


# ------------------------------------------------------------------------------
# Frequency domain
# ------------------------------------------------------------------------------

def _rising(frequency):
    if numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("frequency does not rise")


def value_at(frequency, values, at):
    """Magnitude in dB at one frequency, interpolated on a log frequency axis."""
    _rising(frequency)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return numpy.interp(math.log10(at), numpy.log10(frequency), 20 * numpy.log10(numpy.abs(values)))


def _crossing(frequency, level, target, indices):
    """Frequency where level crosses target between neighbours in indices, interpolated on log frequency."""
    for index in indices:
        low, high = level[index], level[index + 1]
        if (low - target) * (high - target) <= 0 and low != high:
            share = (target - low) / (high - low)
            return 10 ** (math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index]))
    return None


def band_edges(frequency, gain):
    """Lower and upper -3 dB frequencies around the peak of a complex gain."""
    _rising(frequency)
    level = 20 * numpy.log10(numpy.abs(gain))
    peak = int(numpy.argmax(level))
    target = level[peak] - 3.0103
    lower = _crossing(frequency, level, target, range(peak - 1, -1, -1))
    upper = _crossing(frequency, level, target, range(peak, len(level) - 1))
    if lower is None:
        raise MeasureError("the gain does not fall 3 dB below its peak at the low end of the sweep")
    if upper is None:
        raise MeasureError("the gain does not fall 3 dB below its peak at the high end of the sweep")
    return lower, upper


def rejection_db(frequency, signal_gain, supply_gain, at):
    """Input-referred supply rejection: signal gain over supply gain, in dB."""
    for gain in (signal_gain, supply_gain):
        if numpy.any(numpy.abs(gain) == 0):
            raise MeasureError("a gain of zero leaves the rejection undefined")
    return value_at(frequency, signal_gain, at) - value_at(frequency, supply_gain, at)


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection ratios."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop):
    """Least phase margin over every unity crossing of the loop gain, and the first falling crossing."""
    _rising(frequency)
    level = 20 * numpy.log10(numpy.abs(loop))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    margins = []
    crossover = None
    for index in range(len(level) - 1):
        low, high = level[index], level[index + 1]
        if low == high or (low > 0) == (high > 0):
            continue
        share = -low / (high - low)
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        wrapped = (angle + 180) % 360 - 180
        margins.append(180 - abs(wrapped))
        if low > 0 and crossover is None:
            crossover = 10 ** (math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index]))
    if not margins:
        raise MeasureError("the loop gain never crosses unity in the sweep")
    return min(margins), crossover


def integrated_noise(frequency, density, start, stop):
    """RMS of a noise density in V/rtHz between two frequencies, trapezoidal in power.

    The density is interpolated on log axes at both band ends, so the sweep need not land on them.
    """
    _rising(frequency)
    if not frequency[0] <= start < stop <= frequency[-1]:
        raise MeasureError(f"the band {start:g} to {stop:g} Hz is not inside the sweep")
    if numpy.any(density <= 0):
        raise MeasureError("a noise density is not positive")
    inside = (frequency > start) & (frequency < stop)
    points = numpy.concatenate(([start], frequency[inside], [stop]))
    power = 10 ** numpy.interp(numpy.log10(points), numpy.log10(frequency), numpy.log10(density ** 2))
    return math.sqrt(numpy.trapezoid(power, points))


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def check_operating_point(folder):
    """Fails where ngspice found no operating point and fell back to a transient one."""
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    if "Transient op started" in log.read_text(errors="replace"):
        raise MeasureError("ngspice found no operating point and fell back to a transient one")


TONE_HZ = 1000.0
TONE_START = 2e-3


def tone(folder):
    table = read_table(folder / "tone.txt")
    time = column(table, "time")
    gain = fourier_gain_db(time, column(table, "v(out)"), column(table, "tissue"), TONE_HZ, time[0] + TONE_START)
    return {"gain_db": gain}


def ac(folder):
    table = read_table(folder / "ac.txt")
    frequency, gain = column(table, "frequency"), column(table, "v(out)")
    low, high = band_edges(frequency, gain)
    return {"gain_1k_db": value_at(frequency, gain, TONE_HZ), "f_low_hz": low, "f_high_hz": high}


def noise(folder):
    table = read_table(folder / "noise.txt")
    density = column(table, "inoise_spectrum")
    figures = {"noise_uv": 1e6 * integrated_noise(column(table, "frequency"), density, 10.0, 7500.0)}
    for group, power in noise_groups(read_noise_summary(folder / "noise_summary.txt")).items():
        figures[f"share_{group}_uv2"] = 1e12 * power
    return figures


SUMMARY_PREFIX = "inoise_total_"
CHANNEL_LEVELS = ("n", "xchannel", "xloops")


def read_noise_summary(path):
    """{device: integrated input-referred noise power in V^2} from 'print all' after a noise run with sqrnoise.

    ngspice lists each device's total and then one entry per noise generator, whose
    name is the device's followed by an underscore and the generator's; only totals
    are kept.
    """
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    entries = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split("=")
        if len(words) != 2 or not words[0].strip().startswith(SUMMARY_PREFIX):
            continue
        name = words[0].strip()[len(SUMMARY_PREFIX):]
        try:
            entries[name] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {line!r}") from None
    devices = {name: value for name, value in entries.items()
               if not any(name.startswith(other + "_") for other in entries if other != name)}
    if not devices:
        raise MeasureError(f"{path} lists no device")
    return devices


def noise_groups(devices):
    """Noise power summed by block, from device paths such as n.xchannel.xpreamp.xm18.nsg13_lv_pmos."""
    groups = {}
    for name, power in devices.items():
        parts = [part for part in name.split(".") if part not in CHANNEL_LEVELS]
        block = parts[0].removeprefix("x") if len(parts) > 1 and parts[0].startswith("x") else "channel"
        groups[block] = groups.get(block, 0.0) + power
    return groups


def paired_sweeps(folder, first, second):
    """Two tables of one bench that must share their frequency sweep."""
    tables = read_table(folder / first), read_table(folder / second)
    frequency = column(tables[0], "frequency")
    if not numpy.array_equal(frequency, column(tables[1], "frequency")):
        raise MeasureError(f"the sweeps of {first} and {second} differ")
    return frequency, *tables


def psrr(folder):
    frequency, signal, supply = paired_sweeps(folder, "psrr_input.txt", "psrr_supply.txt")
    return {"psrr_1k_db": rejection_db(frequency, column(signal, "v(out)"), column(supply, "v(out)"), TONE_HZ)}


def psrr_square(folder):
    """Tone gain less the output's share of the rail's square wave, both at 1 kHz, from two transients."""
    supply = read_table(folder / "psrr_square_supply.txt")
    signal = read_table(folder / "psrr_square_tone.txt")
    time = column(supply, "time")
    rail = abs(fourier_amplitude(time, column(supply, "v(vdd)"), TONE_HZ, time[0]))
    if rail < 1e-9:
        raise MeasureError("the rail carries no 1 kHz part above a nanovolt")
    ripple = abs(fourier_amplitude(time, column(supply, "v(out)"), TONE_HZ, time[0]))
    time = column(signal, "time")
    gain = fourier_gain_db(time, column(signal, "v(out)"), column(signal, "tissue"), TONE_HZ, time[0])
    return {"psrr_1k_db": gain - 20 * math.log10(ripple / rail), "gain_db": gain}


def power(folder):
    table = read_table(folder / "power.txt")
    watts = mean_power(column(table, "time"), column(table, "i(vsupply)"), column(table, "v(vdd)"))
    return {"power_uw": 1e6 * watts}


def loop(folder):
    frequency, voltage, current = paired_sweeps(folder, "loop_voltage.txt", "loop_current.txt")
    voltage_ratio = -column(voltage, "v(out)") / column(voltage, "v(return)")
    current_ratio = 1 / -column(current, "i(vprobe)") - 1
    margin, crossover = phase_margin(frequency, loop_gain(voltage_ratio, current_ratio))
    figures = {"pm_deg": margin}
    if crossover is not None:
        figures["crossover_hz"] = crossover
    return figures


WINDOW = 0.05
RELEASE_RECORD = 50e-3


def slow_deviation(table):
    """Period means of out less vref, the output's slow level, every tenth of a tone period."""
    period = 1.0 / TONE_HZ
    return period_means(column(table, "time"), column(table, "v(out)") - column(table, "v(vref)"), period, period / 10)


def startup(folder):
    table = read_table(folder / "startup.txt")
    time = column(table, "time")
    if edges(time, column(table, "v(settle)")).size:
        raise MeasureError("settle changes in the record, where it must stay high")
    centres, deviation = slow_deviation(table)
    return {"settle_ms": 1e3 * settle_time(centres, deviation, WINDOW)}


def release(folder):
    table = read_table(folder / "release.txt")
    time = column(table, "time")
    falls = edges(time, column(table, "v(settle)"))
    if falls.size != 1:
        raise MeasureError(f"settle changes {falls.size} times in the record, not once")
    if time[-1] - falls[0] < RELEASE_RECORD:
        raise MeasureError(f"the record ends {1e3 * (time[-1] - falls[0]):.1f} ms after the release, under {1e3 * RELEASE_RECORD:g} ms")
    centres, deviation = slow_deviation(table)
    step, drift = release_figures(centres, deviation, falls[0], 1.0 / TONE_HZ)
    return {"step_mv": 1e3 * step, "drift_mv": 1e3 * drift}


def edges(time, signal):
    """Times at which a logic-level signal crosses half of its largest value, in order."""
    high = signal > signal.max() / 2
    return time[numpy.flatnonzero(high[1:] != high[:-1]) + 1]


def recovery_time(time, deviation, start, limit):
    """Time from start until the deviation stays within +/- limit to the end of the record."""
    after = time >= start
    if not after.any():
        raise MeasureError(f"the record ends before {start:g} s")
    return settle_time(time[after], deviation[after], limit) - start


def overload(folder):
    table = read_table(folder / "overload.txt")
    time, drive = column(table, "time"), column(table, "overload")
    drive = drive - drive[0]
    active = numpy.abs(drive) > numpy.abs(drive).max() / 2
    if not active.any() or active[-1]:
        raise MeasureError("the overload does not end within the record")
    start, end = time[numpy.flatnonzero(active)[0]], time[numpy.flatnonzero(active)[-1] + 1]
    # settle falls once before the overload, and may rise again with it as the control logic raises it
    released = edges(time, column(table, "v(settle)"))
    if released.size == 0 or released[0] > start:
        raise MeasureError("settle does not fall before the overload")
    centres, deviation = slow_deviation(table)
    before = deviation[(centres > released[0]) & (centres < start - 0.5 / TONE_HZ)]
    if before.size == 0 or numpy.abs(before).max() > WINDOW:
        raise MeasureError("the output is not within its window between the release and the overload")
    return {"recovery_ms": 1e3 * recovery_time(centres, deviation, end, WINDOW)}


def range_change(folder):
    table = read_table(folder / "range.txt")
    changes = edges(column(table, "time"), column(table, "v(lfp)"))
    if changes.size != 1:
        raise MeasureError(f"the range changes {changes.size} times in the record, not once")
    centres, deviation = slow_deviation(table)
    return {"recovery_ms": 1e3 * recovery_time(centres, deviation, changes[0], WINDOW)}


def offset(folder):
    return {}


BENCHES = {"offset": offset, "startup": startup, "release": release, "overload": overload, "range": range_change,
           "tone": tone, "ac": ac, "noise": noise, "psrr": psrr, "psrr_square": psrr_square, "power": power, "loop": loop}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_operating_point(folder)
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
