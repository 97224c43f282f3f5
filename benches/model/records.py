# ==============================================================================
# records.py  Long records on the channel model, outside CI
# ==============================================================================
"""Usage: python3 benches/model/records.py [--parameters CARD] [--vdd V] [--out FOLDER], from the
project's root. CARD is a model_parameters.spice written by the model bench; without it the
model's own defaults serve. Every figure printed comes from the Verilog-A model.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))

import fit  # noqa: E402
import measure  # noqa: E402

MODEL_SOURCE = ROOT / "models" / "channel_model.va"
FIELD_PERIODS = (80e-3, 100e-3, 120e-3)
FIELD_SETTLED = 100e-3
TIME_LIMIT = 1800


class RecordError(Exception):
    """A record that failed or gave no figure."""


def prepare(base, parameters, vdd):
    """Compiles the model and writes the header, start-up file and parameter card shared by every record."""
    if base.exists():
        shutil.rmtree(base)
    base.mkdir(parents=True)
    status = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(base / "channel_model.osdi")],
                            capture_output=True, text=True, timeout=TIME_LIMIT)
    if status.returncode != 0:
        raise RecordError(f"openvaf failed on {MODEL_SOURCE}: {status.stdout}{status.stderr}")
    (base / "header.spice").write_text(f"* model records\n.param vdd = {vdd}\n")
    (base / ".spiceinit").write_text(f"set num_threads=1\nset numdgt=15\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    if parameters is None:
        (base / "model_parameters.spice").write_text(".model channel_fit channel_model\n")
    else:
        if not parameters.is_file():
            raise RecordError(f"{parameters} is missing")
        shutil.copyfile(parameters, base / "model_parameters.spice")


def run(base, deck, name, overrides=None):
    """Runs one record deck in its own folder under base and returns that folder."""
    folder = base / name
    folder.mkdir()
    for shared in ("channel_model.osdi", "header.spice", "model_parameters.spice"):
        shutil.copyfile(base / shared, folder / shared)
    lines = (HERE / deck).read_text().splitlines()
    extra = [f".param {key} = {value:.10g}" for key, value in (overrides or {}).items()]
    (folder / deck).write_text("\n".join(lines[:-1] + extra + [lines[-1]]) + "\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(base))
    log = folder / "record.log"
    with open(log, "w") as output:
        status = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck], cwd=folder, env=environment,
                                stdout=output, stderr=subprocess.STDOUT, timeout=TIME_LIMIT).returncode
    found = fit.problems(log.read_text(errors="replace"))
    if status != 0 or found:
        raise RecordError(f"{name}: {found[0] if found else f'ngspice exited with {status}'}, see {log}")
    return folder


def field(base, period):
    folder = run(base, "field_record.sp", f"field_{round(period * 1e3)}ms", {"field_period": period})
    table = measure.read_table(folder / "field.txt")
    time, output, source = (measure.column(table, name) for name in ("time", "v(out)", "tissue"))
    gain = measure.fourier_gain_db(time, output, source, 1 / period, FIELD_SETTLED)
    amplitude = abs(measure.fourier_amplitude(time, output, 1 / period, FIELD_SETTLED))
    return gain, amplitude


def overload(base, amplitude):
    folder = run(base, "overload_record.sp", f"overload_{'plus' if amplitude > 0 else 'minus'}",
                 {"overload_amplitude": amplitude})
    return measure.overload(folder)["recovery_ms"]


def startup(base):
    figures = measure.startup(run(base, "startup_record.sp", "startup"))
    return figures["settle_ms"], figures["step_mv"], figures["drift_mv"]


def range_change(base):
    return measure.range_change(run(base, "range_record.sp", "range"))["recovery_ms"]


def main(arguments):
    parser = argparse.ArgumentParser(description="Long records on the channel model")
    parser.add_argument("--parameters", type=Path, help="model card from the model bench")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model_records")
    options = parser.parse_args(arguments)

    # ngspice runs in each record's folder, so a relative start-up folder would not be found.
    options.out = options.out.resolve()
    try:
        prepare(options.out, options.parameters, options.vdd)
    except RecordError as problem:
        print(f"model records failed: {problem}", file=sys.stderr)
        return 1

    records = [(f"field_{round(period * 1e3)}ms", lambda period=period: field(options.out, period))
               for period in FIELD_PERIODS]
    records += [("startup", lambda: startup(options.out)),
                ("overload_plus", lambda: overload(options.out, 0.2)),
                ("overload_minus", lambda: overload(options.out, -0.2)),
                ("range", lambda: range_change(options.out))]

    source = options.parameters or "the model's defaults"
    print(f"Records on the Verilog-A channel model at {options.vdd} V, parameters from {source}")
    failures = 0
    for name, record in records:
        try:
            result = record()
        except (RecordError, measure.MeasureError, subprocess.TimeoutExpired) as problem:
            print(f"model_{name}: no figure, {problem}")
            failures += 1
            continue
        if name.startswith("field"):
            print(f"model_{name}_gain_db = {result[0]:.6g}")
            print(f"model_{name}_out_mv = {1e3 * result[1]:.6g}")
        elif name == "startup":
            print(f"model_startup_settle_ms = {result[0]:.6g}")
            print(f"model_startup_step_mv = {result[1]:.6g}")
            print(f"model_startup_drift_mv = {result[2]:.6g}")
        else:
            print(f"model_{name}_recovery_ms = {result:.6g}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
