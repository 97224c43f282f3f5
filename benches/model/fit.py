# ==============================================================================
# fit.py  Channel model parameters from block simulation results
# ==============================================================================

import math
import re

import numpy

# The measurement helpers of the benches; callers put benches/ on the path.
import measure


class FitError(Exception):
    """A parameter that cannot be taken from the block results it was given."""


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

RESULT = re.compile(r"^result\s+(\w+)\s*(.*)$")

# A parse error stops ngspice; the others leave a run whose figures are wrong.
PROBLEMS = ("error", "transient op started", "timestep too small", "simulation(s) aborted",
            "unable to find definition", "singular matrix", "fatal")

# The extracted preamp's rhigh strings give a singular first Newton iteration on
# their inner nodes, which gmin stepping then solves. A point that stays
# unsolved still shows as "transient op started".
RECOVERED = ("warning: singular matrix",)


def read_results(text, names):
    """{name: value} from the 'result NAME VALUE' lines that a deck writes, for every name asked for.

    A name echoed more than once keeps its last value.
    """
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2).strip()
    values = {}
    for name in names:
        if name not in found:
            raise FitError(f"the log gives no result {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise FitError(f"result {name} is not a number: {found[name]!r}") from None
        if not math.isfinite(value):
            raise FitError(f"result {name} is not finite")
        values[name] = value
    return values


def problems(text):
    """Lines of an ngspice log that show an error, a failed operating point or a stalled run.

    OSDI warnings on resistor bias limits are the kit's and are passed over.
    """
    found = []
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("osdi(debug)") or lowered.startswith(RECOVERED):
            continue
        if any(word in lowered for word in PROBLEMS):
            found.append(line.strip())
    return found


# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

def _sweep(frequency, response):
    frequency = numpy.asarray(frequency, dtype=float)
    response = numpy.asarray(response, dtype=complex)
    if frequency.size < 3 or frequency.size != response.size:
        raise FitError("a sweep needs at least three points and one response a frequency")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise FitError("frequency does not rise")
    if numpy.any(response == 0) or not numpy.all(numpy.isfinite(response)):
        raise FitError("a response is zero or not finite")
    return frequency, response


def _leading_run(mask, start=0):
    """Indices of the first run of True in mask at or after start."""
    found = numpy.flatnonzero(mask[start:])
    if found.size == 0:
        return numpy.array([], dtype=int)
    first = start + int(found[0])
    gaps = numpy.flatnonzero(~mask[first:])
    last = first + int(gaps[0]) if gaps.size else mask.size
    return numpy.arange(first, last)


def pole_response(frequency, response, sign, tolerance_deg=5.0):
    """DC gain and corner of a one-pole low-pass, sign A / (1 + j f / f_c).

    The reciprocal of A / (1 + j f / f_c) is 1/A + j f / (A f_c). The DC gain is
    read over the run of points from the sweep's low end where the phase is
    within tolerance of its DC value, and the corner over the next run where the
    response is mostly integrator, 45 to 135 deg behind. Medians keep the
    sweep's ends, where a hold, a later pole or feedthrough acts, from moving
    either.
    """
    if sign not in (1, -1):
        raise FitError("the sign of a one-pole response is +1 or -1")
    frequency, response = _sweep(frequency, response)
    response = sign * response
    phase = numpy.degrees(numpy.angle(response))
    reciprocal = 1 / response

    flat = _leading_run(numpy.abs(phase) < tolerance_deg)
    if flat.size == 0 or flat[0] != 0:
        raise FitError("the response does not start flat with the sign given, so it has no DC gain in the sweep")
    gain = numpy.median(1 / reciprocal[flat].real)

    integrating = _leading_run((phase < -45) & (phase > -135), flat[-1] + 1)
    if integrating.size == 0:
        raise FitError("the response never acts as an integrator in the sweep")
    unity = numpy.median(frequency[integrating] / reciprocal[integrating].imag)
    if not (gain > 0 and unity > 0):
        raise FitError("the response is not that of a one-pole low-pass")
    return float(gain), float(unity / gain)


def upper_edge(frequency, response, reference):
    """Frequency above reference where the magnitude falls 3 dB under its value at reference."""
    frequency, response = _sweep(frequency, response)
    try:
        target = measure.value_at(frequency, response, reference) - 3.0103
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    level = 20 * numpy.log10(numpy.abs(response))
    start = int(numpy.searchsorted(frequency, reference))
    edge = measure._crossing(frequency, level, target, range(max(start - 1, 0), len(level) - 1))
    if edge is None:
        raise FitError(f"the magnitude does not fall 3 dB above {reference:g} Hz in the sweep")
    return float(edge)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise_terms(frequency, density, start, stop):
    """White and flicker terms of a noise power density S(f) = white + flicker / f, in V^2/Hz and V^2.

    The terms meet the density at stop, the floor, and give exactly the power
    integrated from start to stop, so the model's .noise gives the blocks' figure
    whatever the shape in between. Where the density falls faster than 1/f near
    stop, the white term would be negative and is set to zero, and the flicker
    term carries the whole power.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.size != density.size:
        raise FitError("the noise sweep has not one density a frequency")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise FitError("frequency does not rise")
    if numpy.any(density <= 0) or not numpy.all(numpy.isfinite(density)):
        raise FitError("a noise density is not positive")
    if not frequency[0] <= start < stop <= frequency[-1]:
        raise FitError(f"the band {start:g} to {stop:g} Hz is not inside the noise sweep")

    inside = (frequency > start) & (frequency < stop)
    points = numpy.concatenate(([start], frequency[inside], [stop]))
    power_density = 10 ** numpy.interp(numpy.log10(points), numpy.log10(frequency), numpy.log10(density ** 2))
    power = numpy.trapezoid(power_density, points)
    floor = power_density[-1]

    span, decades = stop - start, math.log(stop / start)
    flicker = (power - floor * span) / (decades - span / stop)
    white = floor - flicker / stop
    if white < 0:
        white, flicker = 0.0, power / decades
    elif flicker < 0:
        white, flicker = power / span, 0.0
    return float(white), float(flicker)


def input_noise(preamp_density, servo_density, injection_ratio):
    """Input-referred density of the preamp and of the servo's output at vlp through gm_inj/gm1."""
    preamp_density = numpy.asarray(preamp_density, dtype=float)
    servo_density = numpy.asarray(servo_density, dtype=float)
    if preamp_density.shape != servo_density.shape:
        raise FitError("the preamp and servo noise sweeps differ")
    return numpy.sqrt(preamp_density ** 2 + (injection_ratio * servo_density) ** 2)


# ------------------------------------------------------------------------------
# Preamp
# ------------------------------------------------------------------------------

def knee_shape(gate, scale, knee):
    """Saturating curve u / (1 + |u|^knee)^(1/knee) of u = gate / scale: slope 1 at zero, limit 1."""
    ratio = numpy.asarray(gate, dtype=float) / scale
    return ratio / (1 + numpy.abs(ratio) ** knee) ** (1 / knee)


KNEES = numpy.linspace(1.0, 8.0, 281)


def saturation_curve(level, current, slope):
    """Limit and knee of a current against its input, I = A u / (1 + |u|^n)^(1/n), u = level slope / A.

    level is the input from its centre, current the current into vo1 taken from
    its value at the centre, and slope the transconductance there. The limit A is
    the mean of the currents at both ends of the sweep, so the curve keeps the
    slope at the centre, and the knee n is the one that fits the sweep best.
    Returns (limit in A, knee).
    """
    level = numpy.asarray(level, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if level.size < 5 or level.size != current.size:
        raise FitError("a pair's sweep needs at least five points and one current a level")
    if numpy.any(numpy.diff(level) <= 0):
        raise FitError("a pair's sweep does not rise")
    if not level[0] < 0 < level[-1]:
        raise FitError("a pair's sweep does not cross its centre")
    if slope <= 0:
        raise FitError("a pair's transconductance is not positive")
    current = current - numpy.interp(0.0, level, current)
    if not current[0] < 0 < current[-1]:
        raise FitError("a pair's currents at the ends of its sweep do not straddle the centre")
    limit = 0.5 * (current[-1] - current[0])
    scale = limit / slope
    errors = [numpy.sum((limit * knee_shape(level, scale, knee) - current) ** 2) for knee in KNEES]
    return float(limit), float(KNEES[int(numpy.argmin(errors))])


def tanh_limit(centre_slope, slope, level):
    """Limit A of a pair's current A tanh(g v / A) whose slope falls from centre_slope to slope at level v.

    The slope of A tanh(g v / A) is g (1 - tanh^2), so tanh(g v / A) is
    sqrt(1 - slope / centre_slope).
    """
    if not 0 < slope < centre_slope:
        raise FitError(f"a pair's slope {slope:.3g} S lies outside zero to its centre slope {centre_slope:.3g} S")
    if level == 0:
        raise FitError("a pair's slope cannot give its limit at its own centre")
    return centre_slope * abs(level) / math.atanh(math.sqrt(1 - slope / centre_slope))


def rejection_db(input_current, supply_current, servo_supply, injection_ratio):
    """Input-referred supply rejection in dB, from the preamp's and the servo's supply paths.

    input_current and supply_current are the currents into vo1 per volt at the
    input and on the supply; servo_supply is vlp per volt on the supply.
    """
    if input_current == 0:
        raise FitError("the input transconductance is zero")
    referred = supply_current / input_current + injection_ratio * servo_supply
    if referred == 0:
        raise FitError("the supply path is zero, so the rejection is undefined")
    return -20 * math.log10(abs(referred))


def gain_error_db(model_db, transistor_db):
    """Magnitude of the model's gain error against the transistors, in dB."""
    for value in (model_db, transistor_db):
        if not math.isfinite(value):
            raise FitError("a gain is not finite")
    return abs(model_db - transistor_db)
