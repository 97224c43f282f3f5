# ==============================================================================
# model_bench.py  Channel model fitted from block runs, against transistors
# ==============================================================================
"""Run by signoff from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_VDD set. Every figure besides gain_error_db names whether it comes from the model or the
transistors.
"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))

import fit  # noqa: E402
import measure  # noqa: E402

MODEL_SOURCE = ROOT / "models" / "channel_model.va"
TIME_LIMIT = 900
BAND = (10.0, 7500.0)
TONE_HZ = 1000.0
REFERENCE_LEVEL = 0.45


class BenchError(Exception):
    """A simulation that failed or gave no usable result."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def run_folder(base, name):
    """A fresh folder for one run, holding the corner's header and netlist under the decks' names."""
    folder = base / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(os.environ["SIGNOFF_HEADER"], folder / "header.spice")
    shutil.copyfile(os.environ["SIGNOFF_NETLIST"], folder / "cells.spice")
    return folder


def ngspice(base, deck, run, parameters=None, results=(), prepare=None):
    """Runs one deck of benches/model in its own folder and returns (folder, results).

    parameters override the deck's .param defaults; the last .param wins. Any
    problem anywhere in the log, a bisection's trial included, fails the run.
    """
    folder = run_folder(base, run)
    if prepare:
        prepare(folder)
    lines = (HERE / deck).read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise BenchError(f"{deck} does not end with .end")
    overrides = [f".param {name} = {value:.10g}" for name, value in (parameters or {}).items()]
    (folder / deck).write_text("\n".join(lines[:-1] + overrides + [".end"]) + "\n")

    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as output:
        try:
            # Line buffering keeps ngspice's notes and echoes in order in one log.
            status = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=TIME_LIMIT).returncode
        except subprocess.TimeoutExpired:
            raise BenchError(f"{run}: ngspice ran over {TIME_LIMIT} s") from None
    text = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"{run}: ngspice exited with {status}, see {log}")
    found = fit.problems(text)
    if found:
        raise BenchError(f"{run}: {found[0]} (and {len(found) - 1} more), see {log}")
    written = folder / "results.txt"
    try:
        values = fit.read_results(written.read_text() if written.is_file() else "", results)
    except fit.FitError as error:
        raise BenchError(f"{run}: {error}") from None
    return folder, values


def table(folder, name):
    return measure.read_table(folder / name)


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

PREAMP_RESULTS = ("vlp_level", "channel_input", "vlp_balance_current", "gate_current", "gate_conductance",
                  "gate_capacitance", "input_offset", "balance_current",
                  "input_real", "input_imag", "injection_real", "input_centre_real", "injection_centre_real",
                  "stage_conductance", "stage_capacitance", "feedback_ratio", "divider_resistance",
                  "input_capacitance", "input_bias_current", "reference_real", "supply_real", "supply_imag")
BALANCE_LIMIT = 1e-9

# A pair whose slope at the balance is within 2 % of its centre slope is nearly
# linear there; its limit is then taken at that bound, the least that fits.
SLOPE_CEILING = 0.98


def preamp(base, lfp):
    folder, values = ngspice(base, "preamp_block.sp", f"preamp_lfp{lfp}", {"lfp": lfp}, PREAMP_RESULTS)
    if abs(values["balance_current"]) > BALANCE_LIMIT:
        raise BenchError(f"preamp lfp={lfp}: no balance within 0.2 V of the input with vlp on vref, "
                         f"{values['balance_current']:.3g} A into vo1 at the end of the search")
    if abs(values["vlp_balance_current"]) > BALANCE_LIMIT:
        raise BenchError(f"preamp lfp={lfp}: the injection pair cannot carry the electrode offset, "
                         f"{values['vlp_balance_current']:.3g} A into vo1 at the end of the vlp search")
    if values["stage_conductance"] <= 0 or values["stage_capacitance"] <= 0:
        raise BenchError(f"preamp lfp={lfp}: vo1 shows no positive conductance and capacitance")

    # Small-signal ratios at the channel's balance refer the supply, the reference
    # and the servo's noise to the input.
    noise = table(folder, "preamp_noise.txt")
    block = dict(values)
    block["input_current"] = complex(values["input_real"], values["input_imag"])
    block["injection_ratio"] = values["injection_real"] / values["input_real"]
    block["supply_current"] = complex(values["supply_real"], values["supply_imag"])
    block["noise_frequency"] = measure.column(noise, "frequency")
    block["noise_density"] = measure.column(noise, "inoise_spectrum")

    # Each pair's limit follows from how far its slope at the channel's balance
    # has fallen from the slope at its centre.
    input_slope = min(values["input_real"], SLOPE_CEILING * values["input_centre_real"])
    injection_slope = min(values["injection_real"], SLOPE_CEILING * values["injection_centre_real"])
    sweep = table(folder, "input_sweep.txt")
    try:
        block["pair_limit"] = fit.tanh_limit(values["input_centre_real"], input_slope,
                                             values["channel_input"] - values["input_offset"])
        block["injection_limit"] = fit.tanh_limit(values["injection_centre_real"], injection_slope,
                                                  values["vlp_level"] - REFERENCE_LEVEL)
        block["output_current"], block["output_knee"] = fit.saturation_curve(
            measure.column(sweep, "v-sweep") - values["input_offset"], measure.column(sweep, "i(vhold)"),
            values["input_centre_real"])
    except fit.FitError as error:
        raise BenchError(f"preamp lfp={lfp}: {error}") from None
    return block


def buffer(base, lfp, divider_resistance):
    folder, values = ngspice(base, "buffer_block.sp", f"buffer_lfp{lfp}",
                             {"lfp": lfp, "divider_resistance": divider_resistance},
                             ("output_resistance", "output_low", "output_high"))
    response = table(folder, "buffer_ac.txt")
    frequency, gain = measure.column(response, "frequency"), measure.column(response, "v(out)")
    block = dict(values)
    block["gain"] = 10 ** (measure.value_at(frequency, gain, TONE_HZ) / 20)
    block["bandwidth"] = fit.upper_edge(frequency, gain, TONE_HZ)
    return block


SERVO_LEVELS = ("vint_level", "out_settle", "reference_settle", "out_offset", "reference_level")


def servo(base, levels, full, lfp):
    """Servo stages in each mode and range, with the preamp's injection gate as the load on vlp.

    Returns, for each range, the fits of out to vint (the amplifier and stack)
    and of vint to vlp (the follower and low-pass), the supply path and noise.
    """
    block = {}
    for name, preamp_block in (("full", full), ("lfp", lfp)):
        if preamp_block["gate_capacitance"] < 0:
            raise BenchError(f"servo, {name} band: the injection gate shows a negative capacitance")
        parameters = {level: levels[name][level] for level in SERVO_LEVELS}
        parameters.update(lfp=int(name == "lfp"), gate_level=preamp_block["vlp_level"] - REFERENCE_LEVEL,
                          gate_current=preamp_block["gate_current"],
                          gate_conductance=preamp_block["gate_conductance"],
                          gate_capacitance=preamp_block["gate_capacitance"])
        folder, values = ngspice(base, "servo_block.sp", f"servo_{name}", parameters, ("supply_real", "supply_imag"))
        results = {"supply": complex(values["supply_real"], values["supply_imag"])}
        try:
            for mode in ("normal", "hold", "settle"):
                response = table(folder, f"servo_{mode}.txt")
                frequency = measure.column(response, "frequency")
                results[mode] = fit.pole_response(frequency, measure.column(response, "v(vint)"), -1)
                if mode == "normal":
                    results["lowpass"] = fit.pole_response(
                        frequency, measure.column(response, "v(vlp)") / measure.column(response, "v(vint)"), 1)
        except fit.FitError as error:
            raise BenchError(f"servo, {name} band: {error}") from None
        noise = table(folder, "servo_noise.txt")
        results["noise_frequency"] = measure.column(noise, "frequency")
        results["noise_density"] = measure.column(noise, "onoise_spectrum")
        block[name] = results
    return block


def overload(base):
    _, values = ngspice(base, "overload_block.sp", "overload", None,
                        ("overload_set", "overload_clear", "under_set", "under_clear"))
    if not (values["overload_set"] > values["overload_clear"] > 0 > values["under_clear"] > values["under_set"]):
        raise BenchError("overload: the thresholds are not a window with hysteresis around vref")
    return values


STATE_LEVELS = ("vint_level", "out_settle", "reference_settle", "vlp_settle")
OFFSET_LIMIT = 0.1


def channel(base):
    """The transistor channel's 1 kHz gain, and its servo states in both ranges.

    Full band gives the settle state and the normal state held from it. The
    field-potential band gives its settle state alone, which stands for both.
    """
    names = ("gain_1k_db", "out_offset", "reference_level") + STATE_LEVELS \
        + tuple(f"{name}_lfp" for name in STATE_LEVELS)
    _, values = ngspice(base, "channel_gain.sp", "channel", None, names)
    levels = {"full": {name: values[name] for name in STATE_LEVELS + ("out_offset", "reference_level")},
              "lfp": {name: values[f"{name}_lfp"] for name in STATE_LEVELS}}
    levels["lfp"]["out_offset"] = levels["lfp"]["out_settle"]
    levels["lfp"]["reference_level"] = levels["lfp"]["reference_settle"]
    for name, state in levels.items():
        for offset in ("out_settle", "out_offset"):
            if abs(state[offset]) > OFFSET_LIMIT:
                raise BenchError(f"channel, {name} band: out rests {state[offset]:+.3f} V from vref ({offset}), "
                                 "so no balanced state was found")
    return values["gain_1k_db"], levels


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

# name, unit, in the order of the model's parameter list
PARAMETERS = (
    ("feedback_ratio", "V/V"), ("divider_resistance", "Ohm"),
    ("transconductance_full", "S"), ("transconductance_lfp", "S"),
    ("pair_limit_full", "A"), ("pair_limit_lfp", "A"),
    ("output_current_full", "A"), ("output_current_lfp", "A"), ("output_knee_full", "1"), ("output_knee_lfp", "1"),
    ("input_offset_full", "V"), ("input_offset_lfp", "V"), ("input_bias_full", "A"), ("input_bias_lfp", "A"),
    ("input_capacitance", "F"),
    ("output_conductance_full", "S"), ("output_conductance_lfp", "S"),
    ("capacitance_band", "F"), ("capacitance_lfp", "F"),
    ("buffer_gain", "V/V"), ("buffer_bandwidth_full", "Hz"), ("buffer_bandwidth_lfp", "Hz"),
    ("output_low", "V"), ("output_high", "V"), ("output_resistance", "Ohm"),
    ("injection_transconductance_full", "S"), ("injection_transconductance_lfp", "S"),
    ("injection_limit_full", "A"), ("injection_limit_lfp", "A"),
    ("servo_gain_full", "V/V"), ("servo_gain_lfp", "V/V"), ("servo_corner_full", "Hz"), ("servo_corner_lfp", "Hz"),
    ("hold_gain_full", "V/V"), ("hold_gain_lfp", "V/V"), ("hold_corner_full", "Hz"), ("hold_corner_lfp", "Hz"),
    ("settle_gain_full", "V/V"), ("settle_gain_lfp", "V/V"), ("settle_corner_full", "Hz"), ("settle_corner_lfp", "Hz"),
    ("follower_gain_full", "V/V"), ("follower_gain_lfp", "V/V"),
    ("lowpass_corner_full", "Hz"), ("lowpass_corner_lfp", "Hz"),
    ("servo_offset_full", "V"), ("servo_offset_lfp", "V"), ("servo_level_full", "V"), ("servo_level_lfp", "V"),
    ("overload_set", "V"), ("overload_clear", "V"), ("under_set", "V"), ("under_clear", "V"),
    ("noise_white_full", "V^2/Hz"), ("noise_flicker_full", "V^2"),
    ("noise_white_lfp", "V^2/Hz"), ("noise_flicker_lfp", "V^2"),
    ("rejection_db", "dB"), ("supply_nominal", "V"), ("reference_gain", "V/V"), ("reference_nominal", "V"),
)


def parameters(supply, full, lfp, buffer_full, buffer_lfp, servo_block, window, levels):
    """Model parameters from the block results, with the transistor blocks' own noise figure."""
    for name, block in (("full", full), ("lfp", lfp)):
        if not numpy.array_equal(block["noise_frequency"], servo_block[name]["noise_frequency"]):
            raise BenchError("the preamp and servo noise sweeps differ")

    values = {
        "feedback_ratio": full["feedback_ratio"],
        "divider_resistance": full["divider_resistance"],
        "input_capacitance": full["input_capacitance"],
        "capacitance_band": full["stage_capacitance"],
        "capacitance_lfp": lfp["stage_capacitance"] - full["stage_capacitance"],
        "buffer_gain": buffer_full["gain"],
        "buffer_bandwidth_full": buffer_full["bandwidth"],
        "buffer_bandwidth_lfp": buffer_lfp["bandwidth"],
        "output_low": buffer_full["output_low"],
        "output_high": buffer_full["output_high"],
        "output_resistance": buffer_full["output_resistance"],
        "overload_set": window["overload_set"],
        "overload_clear": window["overload_clear"],
        "under_set": -window["under_set"],
        "under_clear": -window["under_clear"],
        "rejection_db": fit.rejection_db(full["input_current"], full["supply_current"], servo_block["full"]["supply"],
                                         full["injection_ratio"]),
        "supply_nominal": supply,
        "reference_gain": full["reference_real"] / full["input_real"],
        "reference_nominal": REFERENCE_LEVEL,
    }
    for name, block in (("full", full), ("lfp", lfp)):
        values[f"transconductance_{name}"] = block["input_centre_real"]
        values[f"pair_limit_{name}"] = block["pair_limit"]
        values[f"output_current_{name}"] = block["output_current"]
        values[f"output_knee_{name}"] = block["output_knee"]
        values[f"input_offset_{name}"] = block["input_offset"]
        values[f"input_bias_{name}"] = block["input_bias_current"]
        values[f"output_conductance_{name}"] = block["stage_conductance"]
        values[f"injection_transconductance_{name}"] = block["injection_centre_real"]
        values[f"injection_limit_{name}"] = block["injection_limit"]
    for name in ("full", "lfp"):
        for mode, prefix in (("normal", "servo"), ("hold", "hold"), ("settle", "settle")):
            values[f"{prefix}_gain_{name}"], values[f"{prefix}_corner_{name}"] = servo_block[name][mode]
        values[f"follower_gain_{name}"], values[f"lowpass_corner_{name}"] = servo_block[name]["lowpass"]

        # The follower works from vss, so vlp less vref at rest is taken back to the nominal reference.
        state = levels[name]
        values[f"servo_offset_{name}"] = state["out_settle"]
        values[f"servo_level_{name}"] = state["vlp_settle"] - state["reference_settle"] \
            + (1 - values[f"follower_gain_{name}"]) * (state["reference_settle"] - REFERENCE_LEVEL)
    if values["capacitance_lfp"] <= 0:
        raise BenchError("the field-potential range adds no capacitance at vo1")
    if full["injection_ratio"] <= 0 or lfp["injection_ratio"] <= 0:
        raise BenchError("the injection pair does not push vo1 the way the input does")

    block_noise = {}
    for name, block in (("full", full), ("lfp", lfp)):
        density = fit.input_noise(block["noise_density"], servo_block[name]["noise_density"],
                                  block["injection_ratio"])
        values[f"noise_white_{name}"], values[f"noise_flicker_{name}"] = \
            fit.noise_terms(block["noise_frequency"], density, *BAND)
        block_noise[name] = measure.integrated_noise(block["noise_frequency"], density, *BAND)

    for name, _ in PARAMETERS:
        if not math.isfinite(values[name]):
            raise BenchError(f"parameter {name} is not finite")
    return values, block_noise


def model_card(values):
    lines = [".model channel_fit channel_model"]
    lines += [f"+ {name} = {values[name]:.8g}" for name, _ in PARAMETERS]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model(base, values):
    def prepare(folder):
        (folder / "model_parameters.spice").write_text(model_card(values))
        compiled = folder / "channel_model.osdi"
        status = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(compiled)],
                                capture_output=True, text=True, timeout=TIME_LIMIT)
        if status.returncode != 0 or not compiled.is_file():
            raise BenchError(f"openvaf failed on {MODEL_SOURCE}: {status.stdout}{status.stderr}")

    folder, results = ngspice(base, "model_run.sp", "model", None,
                              ("balance", "gain_1k_db", "supply_gain_1k_db"), prepare=prepare)
    if abs(results["balance"]) > 0.1:
        raise BenchError(f"model: out rests {results['balance']:+.3f} V from vref at its operating point")
    full = table(folder, "model_ac_full.txt")
    lfp = table(folder, "model_ac_lfp.txt")
    noise = table(folder, "model_noise.txt")
    low, high_full = measure.band_edges(measure.column(full, "frequency"), measure.column(full, "v(out)"))
    low_lfp, high_lfp = measure.band_edges(measure.column(lfp, "frequency"), measure.column(lfp, "v(out)"))
    return {
        "gain_1k_db": results["gain_1k_db"],
        "offset_mv": 1e3 * results["balance"],
        "f_low_hz": low,
        "f_low_lfp_hz": low_lfp,
        "f_high_full_hz": high_full,
        "f_high_lfp_hz": high_lfp,
        "noise_uv": 1e6 * measure.integrated_noise(measure.column(noise, "frequency"),
                                                  measure.column(noise, "inoise_spectrum"), *BAND),
        "psrr_1k_db": results["gain_1k_db"] - results["supply_gain_1k_db"],
    }


def main():
    try:
        base, supply = environment()
        full = preamp(base, 0)
        lfp = preamp(base, 1)
        buffer_full = buffer(base, 0, full["divider_resistance"])
        buffer_lfp = buffer(base, 1, full["divider_resistance"])
        transistor_gain, levels = channel(base)
        servo_block = servo(base, levels, full, lfp)
        window = overload(base)
        values, block_noise = parameters(supply, full, lfp, buffer_full, buffer_lfp, servo_block, window, levels)
        figures = model(base, values)
        error = fit.gain_error_db(figures["gain_1k_db"], transistor_gain)
    except (BenchError, fit.FitError, measure.MeasureError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        return 1

    print("Fitted parameters of channel_model, from block runs on transistors")
    for name, unit in PARAMETERS:
        print(f"  parameter  {name:<24} {values[name]:>14.6g}  {unit}")
    (base / "model_parameters.spice").write_text(model_card(values))

    print(f"gain_error_db = {error:.6g}")
    print(f"transistor_gain_1k_db = {transistor_gain:.6g}")
    print(f"transistor_block_noise_full_uv = {1e6 * block_noise['full']:.6g}")
    print(f"transistor_block_noise_lfp_uv = {1e6 * block_noise['lfp']:.6g}")
    for name, value in figures.items():
        print(f"model_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
