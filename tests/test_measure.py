# ==============================================================================
# test_measure.py  Known answers for the bench measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_table(path, names, columns):
    rows = numpy.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def band_pass(frequency, gain, low, high):
    """First-order high-pass at low times first-order low-pass at high."""
    s = 1j * frequency
    return gain * (s / low) / (1 + s / low) / (1 + s / high)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_complex_columns_join():
    table = measure.read_table(CASES / "ac_two_points.txt")
    assert table["v(out)"][1] == pytest.approx(3 - 4j)
    assert table["frequency"][0] == 10


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_table(tmp_path / "absent.txt")


def test_garbled_row_fails():
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.read_table(CASES / "garbled.txt")


def test_short_row_fails():
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_table(CASES / "short_row.txt")


def test_missing_column_fails():
    table = measure.read_table(CASES / "ac_two_points.txt")
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.column(table, "v(in)")


# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------

def tone_record(gain, square=0.0, steps=20000):
    time = numpy.linspace(0, 6e-3, steps)
    source = 100e-6 * numpy.sin(2 * math.pi * 1e3 * time)
    ripple = square * numpy.sign(numpy.sin(2 * math.pi * 5e3 * time))
    output = 0.45 + gain * numpy.sin(2 * math.pi * 1e3 * time + 0.3) * 100e-6 + ripple
    return time, output, source


def test_tone_gain_known():
    time, output, source = tone_record(158.5)
    gain = measure.fourier_gain_db(time, output, source, 1e3, 2e-3)
    assert gain == pytest.approx(20 * math.log10(158.5), abs=0.01)


def test_tone_ignores_supply_square_wave():
    time, output, source = tone_record(158.5, square=5e-3)
    gain = measure.fourier_gain_db(time, output, source, 1e3, 2e-3)
    assert gain == pytest.approx(20 * math.log10(158.5), abs=0.05)


def test_tone_ignores_output_drift():
    time, output, source = tone_record(158.5)
    drifting = output + 8.0 * time
    gain = measure.fourier_gain_db(time, drifting, source, 1e3, 2e-3)
    assert gain == pytest.approx(20 * math.log10(158.5), abs=0.02)


def test_tone_catches_factor_of_two():
    time, output, source = tone_record(79.25)
    gain = measure.fourier_gain_db(time, output, source, 1e3, 2e-3)
    assert gain == pytest.approx(20 * math.log10(158.5) - 6.02, abs=0.02)


def test_tone_swapped_signals_give_loss():
    time, output, source = tone_record(100)
    assert measure.fourier_gain_db(time, source, output, 1e3, 2e-3) == pytest.approx(-40, abs=0.01)


def test_tone_needs_a_whole_period():
    time, output, source = tone_record(100)
    with pytest.raises(measure.MeasureError, match="whole period"):
        measure.fourier_gain_db(time, output, source, 1e3, 5.5e-3)


def test_tone_bench_reads_its_table(tmp_path):
    time, output, source = tone_record(158.5)
    write_table(tmp_path / "tone.txt", ["time", "v(out)", "tissue"], [time, output, source])
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    assert measure.main(["tone", str(tmp_path)]) == 0
    assert measure.tone(tmp_path)["gain_db"] == pytest.approx(44.0, abs=0.01)


def test_tone_bench_fails_without_table(tmp_path):
    (tmp_path / "run.log").write_text("")
    assert measure.main(["tone", str(tmp_path)]) == 1


def test_transient_operating_point_fails(tmp_path):
    time, output, source = tone_record(158.5)
    write_table(tmp_path / "tone.txt", ["time", "v(out)", "tissue"], [time, output, source])
    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    assert measure.main(["tone", str(tmp_path)]) == 1


def test_missing_log_fails(tmp_path):
    assert measure.main(["offset", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Band edges and rejection
# ------------------------------------------------------------------------------

FREQUENCY = numpy.logspace(-4, 7, 221)


def test_band_edges_known():
    low, high = measure.band_edges(FREQUENCY, band_pass(FREQUENCY, 160, 0.02, 11e3))
    assert low == pytest.approx(0.02, rel=0.02)
    assert high == pytest.approx(11e3, rel=0.02)


def test_band_edges_not_swapped():
    low, high = measure.band_edges(FREQUENCY, band_pass(FREQUENCY, 160, 2.0, 3e3))
    assert low < high
    assert low == pytest.approx(2.0, rel=0.02)
    assert high == pytest.approx(3e3, rel=0.02)


def test_band_edges_catch_factor_of_two():
    low, high = measure.band_edges(FREQUENCY, band_pass(FREQUENCY, 160, 0.04, 5.5e3))
    assert low == pytest.approx(0.04, rel=0.02)
    assert high == pytest.approx(5.5e3, rel=0.02)


def test_band_edge_outside_sweep_fails():
    narrow = numpy.logspace(0, 3, 31)
    with pytest.raises(measure.MeasureError, match="low end"):
        measure.band_edges(narrow, band_pass(narrow, 160, 0.01, 1e5))


def test_gain_at_one_kilohertz():
    gain = band_pass(FREQUENCY, 160, 0.02, 11e3)
    expected = 20 * math.log10(abs(band_pass(numpy.array([1e3]), 160, 0.02, 11e3)[0]))
    assert measure.value_at(FREQUENCY, gain, 1e3) == pytest.approx(expected, abs=0.01)


def test_rejection_in_both_orders():
    signal = numpy.full(FREQUENCY.shape, 160.0 + 0j)
    supply = numpy.full(FREQUENCY.shape, 0.16 + 0j)
    assert measure.rejection_db(FREQUENCY, signal, supply, 1e3) == pytest.approx(60, abs=0.01)
    assert measure.rejection_db(FREQUENCY, supply, signal, 1e3) == pytest.approx(-60, abs=0.01)


def test_rejection_with_silent_supply_fails():
    signal = numpy.full(FREQUENCY.shape, 160.0 + 0j)
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.rejection_db(FREQUENCY, signal, numpy.zeros(FREQUENCY.shape, complex), 1e3)


def square_rejection_tables(folder, gain, share, rail_amplitude=25e-3):
    """Tables of the square-wave rejection bench: out carries share of the rail's square wave."""
    time = numpy.linspace(41e-3, 61e-3, 40001)
    square = rail_amplitude * numpy.sign(numpy.sin(2 * math.pi * 1e3 * (time - 41e-3) + 1e-9))
    write_table(folder / "psrr_square_supply.txt", ["time", "v(out)", "v(vdd)"],
                [time, 0.45 + share * square + 2.0 * (time - 41e-3), 1.08 + square])
    source = 100e-6 * numpy.sin(2 * math.pi * 1e3 * time)
    write_table(folder / "psrr_square_tone.txt", ["time", "v(out)", "tissue"],
                [time, 0.45 + gain * numpy.sin(2 * math.pi * 1e3 * time + 0.4) * 100e-6, source])
    (folder / "run.log").write_text("Note: Dynamic gmin stepping completed\n")


def test_square_rejection_known(tmp_path):
    square_rejection_tables(tmp_path, 158.5, 0.5)
    figures = measure.psrr_square(tmp_path)
    assert figures["gain_db"] == pytest.approx(44.0, abs=0.01)
    assert figures["psrr_1k_db"] == pytest.approx(44.0 + 6.02, abs=0.05)


def test_square_rejection_rises_as_the_share_falls(tmp_path):
    square_rejection_tables(tmp_path, 158.5, 0.05)
    assert measure.psrr_square(tmp_path)["psrr_1k_db"] == pytest.approx(44.0 + 26.02, abs=0.05)


def test_square_rejection_with_silent_rail_fails(tmp_path):
    square_rejection_tables(tmp_path, 158.5, 0.5, rail_amplitude=0.0)
    assert measure.main(["psrr_square", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def two_pole_loop(frequency, unity, second_pole):
    s = 1j * frequency
    return unity / s / (1 + s / second_pole)


def injection_ratios(loop, load_share):
    """Voltage and current ratios that a break with the given impedance split would show."""
    # With T = -G ZL / (ZL + ZS) and k = ZS / ZL: Tv = -G + k and Ti = (1 - G) / k.
    gain = -loop * (1 + load_share)
    return -gain + load_share, (1 - gain) / load_share


def test_loop_gain_recombines_injections():
    loop = two_pole_loop(FREQUENCY, 1e4, 3e4)
    voltage, current = injection_ratios(loop, 0.3)
    assert numpy.allclose(measure.loop_gain(voltage, current), loop)


def test_phase_margin_known():
    # Unity crossing of a 1e4 Hz integrator with a pole at 1e4 Hz lies near 7.86 kHz, margin 51.8 deg.
    margin, crossover = measure.phase_margin(FREQUENCY, two_pole_loop(FREQUENCY, 1e4, 1e4))
    expected_crossover = 1e4 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected_crossover / 1e4)), abs=0.5)


def test_phase_margin_takes_the_worst_crossing():
    # A high-pass crossing at low frequency beside a poorer one at high frequency.
    s = 1j * FREQUENCY
    loop = (s / 1.0) / (1 + s / 1.0) * 1e3 / (1 + s / 10) / (1 + s / 1e3)
    margin, _ = measure.phase_margin(FREQUENCY, loop)
    high_only, _ = measure.phase_margin(FREQUENCY, 1e3 / (1 + s / 10) / (1 + s / 1e3))
    assert margin == pytest.approx(high_only, abs=1)
    assert margin < 45


def test_loop_without_crossing_fails():
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.phase_margin(FREQUENCY, numpy.full(FREQUENCY.shape, 0.5 + 0j))


# ------------------------------------------------------------------------------
# Noise and power
# ------------------------------------------------------------------------------

def test_white_noise_integrates_known():
    frequency = numpy.logspace(0, 5, 251)
    density = numpy.full(frequency.shape, 20e-9)
    assert measure.integrated_noise(frequency, density, 10, 7500) == pytest.approx(20e-9 * math.sqrt(7490), rel=1e-3)


def test_flicker_noise_integrates_known():
    frequency = numpy.logspace(0, 5, 251)
    density = 1e-6 / numpy.sqrt(frequency)
    assert measure.integrated_noise(frequency, density, 10, 7500) == pytest.approx(1e-6 * math.sqrt(math.log(750)), rel=0.01)


def test_noise_band_outside_sweep_fails():
    frequency = numpy.logspace(2, 5, 31)
    with pytest.raises(measure.MeasureError, match="not inside"):
        measure.integrated_noise(frequency, numpy.full(frequency.shape, 1e-8), 10, 7500)


def test_mean_power_known():
    time = numpy.linspace(0, 1e-3, 1001)
    current = numpy.where(time < 0.5e-3, -30e-6, -10e-6)
    assert measure.mean_power(time, current, numpy.full(time.shape, 1.2)) == pytest.approx(24e-6, rel=0.01)


def test_loop_bench_from_injection_tables(tmp_path):
    loop = two_pole_loop(FREQUENCY, 1e4, 1e4)
    voltage, current = injection_ratios(loop, 0.3)
    # With v(return) of 1 the voltage run gives v(out) = -voltage; the current run gives i(vprobe) = -1 / (1 + Ti).
    write_table(tmp_path / "loop_voltage.txt", ["frequency", "v(out)", "v(out)", "v(return)", "v(return)"],
                [FREQUENCY, (-voltage).real, (-voltage).imag, numpy.ones(FREQUENCY.shape), numpy.zeros(FREQUENCY.shape)])
    probe = -1 / (1 + current)
    write_table(tmp_path / "loop_current.txt", ["frequency", "i(vprobe)", "i(vprobe)"], [FREQUENCY, probe.real, probe.imag])
    expected, _ = measure.phase_margin(FREQUENCY, loop)
    assert measure.loop(tmp_path)["pm_deg"] == pytest.approx(expected, abs=0.1)


def test_loop_bench_with_unequal_sweeps_fails(tmp_path):
    write_table(tmp_path / "loop_voltage.txt", ["frequency", "v(out)", "v(return)"], [FREQUENCY, FREQUENCY, FREQUENCY])
    write_table(tmp_path / "loop_current.txt", ["frequency", "i(vprobe)"], [FREQUENCY * 2, FREQUENCY])
    with pytest.raises(measure.MeasureError, match="differ"):
        measure.loop(tmp_path)


def test_unknown_bench_is_refused():
    assert measure.main(["nobench"]) == 2


# ------------------------------------------------------------------------------
# Noise by block
# ------------------------------------------------------------------------------

def test_noise_summary_keeps_device_totals():
    devices = measure.read_noise_summary(CASES / "noise_summary.txt")
    assert len(devices) == 4
    assert devices["n.xchannel.xloops.xpreamp.xm18.nsg13_lv_pmos"] == pytest.approx(6e-12)


def test_noise_groups_add_powers_by_block():
    groups = measure.noise_groups(measure.read_noise_summary(CASES / "noise_summary.txt"))
    assert groups["preamp"] == pytest.approx(12.5e-12)
    assert groups["servo"] == pytest.approx(1e-12)


def test_noise_groups_without_the_loops_level():
    groups = measure.noise_groups({"n.xchannel.xservo.xmin.nsg13_lv_nmos": 3e-12,
                                   "n.xchannel.xbias.xm1.nsg13_lv_nmos": 1e-12})
    assert groups == pytest.approx({"servo": 3e-12, "bias": 1e-12})


def test_noise_groups_in_either_order():
    devices = measure.read_noise_summary(CASES / "noise_summary.txt")
    reversed_devices = dict(reversed(list(devices.items())))
    assert measure.noise_groups(reversed_devices) == pytest.approx(measure.noise_groups(devices))


def test_noise_summary_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_noise_summary(tmp_path / "absent.txt")
    (tmp_path / "summary.txt").write_text("inoise_total_n.xchannel.xloops.xpreamp.xm1.n = lots\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_noise_summary(tmp_path / "summary.txt")
    (tmp_path / "summary.txt").write_text("no noise here\n")
    with pytest.raises(measure.MeasureError, match="no device"):
        measure.read_noise_summary(tmp_path / "summary.txt")


# ------------------------------------------------------------------------------
# Start-up and release
# ------------------------------------------------------------------------------

def test_period_means_remove_the_tone():
    time = numpy.linspace(0, 10e-3, 20001)
    signal = 0.02 + 0.016 * numpy.sin(2 * math.pi * 1e3 * time)
    centres, means = measure.period_means(time, signal, 1e-3, 0.5e-3)
    assert numpy.allclose(means, 0.02, atol=2e-5)
    assert centres[0] == pytest.approx(0.5e-3)


def test_period_means_follow_a_ramp():
    time = numpy.linspace(0, 4e-3, 8001)
    _, means = measure.period_means(time, 10 * time, 1e-3, 1e-3)
    assert means == pytest.approx([5e-3, 15e-3, 25e-3, 35e-3], rel=1e-3)


def test_period_means_need_a_whole_period():
    time = numpy.linspace(0, 0.5e-3, 101)
    with pytest.raises(measure.MeasureError):
        measure.period_means(time, time, 1e-3, 1e-4)


def test_settle_time_known():
    time = numpy.linspace(0, 30e-3, 301)
    deviation = 0.4 * numpy.exp(-time / 2e-3)
    expected = 2e-3 * math.log(0.4 / 0.05)
    assert measure.settle_time(time, deviation, 0.05) == pytest.approx(expected, abs=1e-4)


def test_settle_time_counts_a_late_excursion_of_either_sign():
    time = numpy.linspace(0, 30e-3, 301)
    for sign in (1, -1):
        deviation = numpy.zeros_like(time)
        deviation[200] = sign * 0.06
        assert measure.settle_time(time, deviation, 0.05) == pytest.approx(time[201])


def test_settle_time_outside_at_the_end_fails():
    time = numpy.linspace(0, 30e-3, 301)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 0.2 - 0 * time, 0.05)


def test_release_step_and_drift_signs():
    time = numpy.linspace(0, 30e-3, 3001)
    for sign in (1, -1):
        deviation = numpy.where(time < 20e-3, 0.002, 0.002 + sign * (0.01 + 2.0 * (time - 20e-3)))
        step, drift = measure.release_figures(time, deviation, 20e-3, 1e-3)
        assert step == pytest.approx(sign * 0.013, abs=2e-4)
        assert drift == pytest.approx(0.002 + sign * 0.03, abs=2e-4)


def test_release_without_room_fails():
    time = numpy.linspace(0, 20.5e-3, 2051)
    with pytest.raises(measure.MeasureError):
        measure.release_figures(time, 0 * time, 20e-3, 1e-3)


def settle_table(path, name, out_level, release, stop):
    time = numpy.linspace(0, stop, int(stop / 5e-6) + 1)
    settle = numpy.where(time < release, 1.2, 0.0)
    vref = numpy.full_like(time, 0.45)
    out = vref + out_level(time) + 0.016 * numpy.sin(2 * math.pi * 1e3 * time)
    write_table(path / name, ["time", "v(out)", "v(vref)", "v(settle)"], [time, out, vref, settle])
    (path / "run.log").write_text("Doing analysis at TEMP = 27\n")


def test_startup_bench_known(tmp_path):
    settle_table(tmp_path, "startup.txt", lambda time: 0.3 * numpy.exp(-time / 3e-3), 1.0, 60e-3)
    start = 3 * math.log(0.9 * (1 - math.exp(-1 / 3)) / 0.05)
    assert measure.startup(tmp_path)["settle_ms"] == pytest.approx(start + 0.5, abs=0.15)


def test_startup_bench_with_settle_falling_fails(tmp_path):
    settle_table(tmp_path, "startup.txt", lambda time: 0 * time, 40e-3, 60e-3)
    with pytest.raises(measure.MeasureError):
        measure.startup(tmp_path)


def test_startup_bench_outside_window_at_end_fails(tmp_path):
    settle_table(tmp_path, "startup.txt", lambda time: 0.08 + 0 * time, 1.0, 60e-3)
    with pytest.raises(measure.MeasureError):
        measure.startup(tmp_path)


def test_release_bench_known_both_signs(tmp_path):
    for sign in (1, -1):
        settle_table(tmp_path, "release.txt", lambda time: sign * numpy.where(time < 2e-3, 0.0, 0.012 + 0.5 * (time - 2e-3)), 2e-3, 53e-3)
        figures = measure.release(tmp_path)
        assert figures["step_mv"] == pytest.approx(sign * 12.5, abs=0.3)
        assert figures["drift_mv"] == pytest.approx(sign * 37.25, abs=0.3)


def test_release_bench_with_short_record_fails(tmp_path):
    settle_table(tmp_path, "release.txt", lambda time: 0 * time, 2e-3, 40e-3)
    with pytest.raises(measure.MeasureError):
        measure.release(tmp_path)


# ------------------------------------------------------------------------------
# Overload and range change
# ------------------------------------------------------------------------------

def test_edges_in_order():
    time = numpy.linspace(0, 10, 11)
    signal = numpy.array([0, 0, 1.2, 1.2, 0, 0, 0, 1.2, 1.2, 1.2, 0])
    assert list(measure.edges(time, signal)) == [2, 4, 7, 10]


def test_recovery_time_counts_from_its_start():
    time = numpy.linspace(0, 40e-3, 401)
    deviation = numpy.where(time < 27e-3, 0.0, 0.4 * numpy.exp(-(time - 27e-3) / 1e-3))
    expected = 1e-3 * math.log(0.4 / 0.05)
    assert measure.recovery_time(time, deviation, 27e-3, 0.05) == pytest.approx(expected, abs=1.5e-4)


def test_recovery_time_after_the_record_fails():
    time = numpy.linspace(0, 10e-3, 101)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(time, 0 * time, 20e-3, 0.05)


def overload_table(path, amplitude, out_level, release=20e-3):
    time = numpy.linspace(0, 40e-3, 8001)
    settle = numpy.where(time < release, 1.2, 0.0)
    drive = numpy.where((time >= 25e-3) & (time < 27e-3), amplitude, 0.0)
    vref = numpy.full_like(time, 0.45)
    out = vref + out_level(time) + 0.016 * numpy.sin(2 * math.pi * 1e3 * time)
    write_table(path / "overload.txt", ["time", "v(out)", "v(vref)", "v(settle)", "overload"], [time, out, vref, settle, drive])
    (path / "run.log").write_text("Doing analysis at TEMP = 27\n")


def test_overload_bench_both_signs(tmp_path):
    for sign in (1, -1):
        def level(time):
            return numpy.where(time < 25e-3, 0.0, sign * 0.5 * numpy.exp(-numpy.clip(time - 27e-3, 0, None) / 2e-3))
        overload_table(tmp_path, sign * 0.2, level)
        recovery = measure.overload(tmp_path)["recovery_ms"]
        start = 2 * math.log(0.5 * 2 * (1 - math.exp(-1 / 2)) / 0.05)
        assert recovery == pytest.approx(start + 0.5, abs=0.2)


def test_overload_bench_catches_a_slower_recovery(tmp_path):
    overload_table(tmp_path, 0.2, lambda time: numpy.where(time < 25e-3, 0.0, 0.5 * numpy.exp(-numpy.clip(time - 27e-3, 0, None) / 1e-3)))
    fast = measure.overload(tmp_path)["recovery_ms"]
    overload_table(tmp_path, 0.2, lambda time: numpy.where(time < 25e-3, 0.0, 0.5 * numpy.exp(-numpy.clip(time - 27e-3, 0, None) / 2e-3)))
    assert measure.overload(tmp_path)["recovery_ms"] > 1.8 * fast


def test_overload_bench_on_an_unsettled_channel_fails(tmp_path):
    overload_table(tmp_path, 0.2, lambda time: numpy.where(time < 27e-3, -0.3, 0.0))
    with pytest.raises(measure.MeasureError):
        measure.overload(tmp_path)


def test_overload_bench_before_the_release_fails(tmp_path):
    overload_table(tmp_path, 0.2, lambda time: 0 * time, release=30e-3)
    with pytest.raises(measure.MeasureError):
        measure.overload(tmp_path)


def range_table(path, changes, out_level):
    time = numpy.linspace(0, 40e-3, 8001)
    lfp = numpy.zeros_like(time)
    for index, change in enumerate(changes):
        lfp = numpy.where(time >= change, 1.2 * ((index + 1) % 2), lfp)
    vref = numpy.full_like(time, 0.45)
    out = vref + out_level(time) + 0.016 * numpy.sin(2 * math.pi * 1e3 * time)
    write_table(path / "range.txt", ["time", "v(out)", "v(vref)", "v(lfp)"], [time, out, vref, lfp])
    (path / "run.log").write_text("Doing analysis at TEMP = 27\n")


def test_range_bench_known(tmp_path):
    range_table(tmp_path, [25e-3], lambda time: numpy.where(time < 25e-3, 0.0, -0.2 * numpy.exp(-(time - 25e-3) / 2e-3)))
    start = 2 * math.log(0.2 * 2 * (1 - math.exp(-1 / 2)) / 0.05)
    assert measure.range_change(tmp_path)["recovery_ms"] == pytest.approx(start + 0.5, abs=0.2)


def test_range_bench_needs_exactly_one_change(tmp_path):
    for changes in ([], [25e-3, 30e-3]):
        range_table(tmp_path, changes, lambda time: 0 * time)
        with pytest.raises(measure.MeasureError):
            measure.range_change(tmp_path)
