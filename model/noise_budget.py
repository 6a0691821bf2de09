#-----------------------------------------------------------------------
# noise_budget.py    Phase noise and jitter estimate of the loop
#-----------------------------------------------------------------------
"""ngspice devices are silent in transient, so every figure here is an
estimate built from small-signal device noise (.noise) and the ring's
impulse sensitivity, never a measured random jitter."""

import json
import math
import sys

import numpy


#-----------------------------------------------------------------------
# ngspice noise tables
#-----------------------------------------------------------------------
def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not names or not rows:
        raise ValueError(f"{path}: no data")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise ValueError(f"{path} line {number}: {len(row)} fields, not {len(names)}")
    values = numpy.array(rows, dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"{path}: a value is not a finite number")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name.lower(), values[:, index])
    if "frequency" not in columns:
        raise ValueError(f"{path}: no frequency column")
    if numpy.any(numpy.diff(columns["frequency"]) <= 0) or columns["frequency"][0] <= 0:
        raise ValueError(f"{path}: frequency does not rise from above zero")
    return columns


def device_spectra(columns):
    """Per device, the white and the flicker part of its noise density
    squared (A^2/Hz or V^2/Hz), from the per-device output columns."""
    devices = {}
    for name in columns:
        if not name.startswith("onoise_") or name.endswith("_1overf"):
            continue
        flicker = name + "_1overf"
        if flicker not in columns:
            continue
        total = columns[name] ** 2
        pink = columns[flicker] ** 2
        devices[name[len("onoise_"):]] = (numpy.maximum(total - pink, 0.0), pink)
    if not devices:
        raise ValueError("no per-device noise columns")
    return devices


def total_spectra(columns):
    """White and flicker parts of the whole output noise, squared."""
    white = 0.0
    pink = 0.0
    for parts in device_spectra(columns).values():
        white = white + parts[0]
        pink = pink + parts[1]
    return white, pink


def integrate(values, frequency):
    """Trapezoid rule over a frequency grid."""
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(frequency)))


def on_grid(frequency, values, grid):
    """Log-log interpolation of a positive spectrum onto grid."""
    if numpy.min(grid) < frequency[0] * (1 - 1e-9) or numpy.max(grid) > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"noise table spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"short of {numpy.min(grid):.3g} to {numpy.max(grid):.3g} Hz")
    floor = 1e-60
    return numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency),
                                  numpy.log(numpy.maximum(values, floor))))


#-----------------------------------------------------------------------
# Sources, each as output phase noise in rad^2/Hz
#-----------------------------------------------------------------------
def cycle_weights(phases):
    """Share of the cycle that each point stands for, half the gap to
    each neighbour, the cycle taken as closed."""
    x = numpy.asarray(phases, dtype=float)
    if len(x) < 2 or numpy.any(numpy.diff(x) <= 0) or x[0] < 0 or x[-1] >= 1:
        raise ValueError("phases must rise strictly within one cycle")
    following = numpy.append(x[1:], x[0] + 1)
    preceding = numpy.insert(x[:-1], 0, x[-1] - 1)
    return (following - preceding) / 2


def ring_open(grid, f0, stages, phases, sensitivity, bias_tables):
    """Free-running ring phase noise from the impulse sensitivity h (s/C)
    at the bias points of one cycle and the device noise there.

    White noise enters through the cycle average of h^2 S, flicker noise
    through the square of the cycle average of h sqrt(S), each device on
    its own. The stages are alike and uncorrelated."""
    h = numpy.asarray(sensitivity, dtype=float)
    if len(h) != len(bias_tables) or len(h) != len(phases) or len(h) < 4:
        raise ValueError("need a phase and a noise table for each of at least 4 sensitivity points")
    weights = cycle_weights(phases)
    spectra = []
    for columns in bias_tables:
        frequency = columns["frequency"]
        spectra.append({name: (on_grid(frequency, white, grid), on_grid(frequency, pink, grid))
                        for name, (white, pink) in device_spectra(columns).items()})
    names = set(spectra[0])
    if any(set(point) != names for point in spectra):
        raise ValueError("bias points list different devices")
    white = numpy.zeros_like(grid)
    pink = numpy.zeros_like(grid)
    for name in names:
        white += sum(weights[k] * h[k] ** 2 * spectra[k][name][0] for k in range(len(h)))
        pink += sum(weights[k] * h[k] * numpy.sqrt(spectra[k][name][1]) for k in range(len(h))) ** 2
    return stages * (f0 / grid) ** 2 * (white + pink)


def pump_current(grid, on, off, duty):
    """Pump output current noise, A^2/Hz. The pump conducts for the
    reset pulse each cycle, so white noise scales with the duty and slow
    flicker noise with its square."""
    if not 0 < duty < 1:
        raise ValueError(f"pump duty {duty} is not between 0 and 1")
    result = numpy.zeros_like(grid)
    for columns, share in ((on, duty), (off, 1 - duty)):
        white, pink = total_spectra(columns)
        frequency = columns["frequency"]
        result += share * on_grid(frequency, white, grid) + share ** 2 * on_grid(frequency, pink, grid)
    return result


def reference_phase(grid, columns, slew, edge_band, fref):
    """Reference buffer jitter from its input-referred noise at the trip
    point over the pad edge's band, over the input slew rate. Sampled
    once a reference cycle, it is white up to fref/2."""
    if "inoise_spectrum" not in columns:
        raise ValueError("reference noise table has no inoise_spectrum column")
    frequency = columns["frequency"]
    density = columns["inoise_spectrum"] ** 2
    inside = frequency <= edge_band
    if inside.sum() < 2:
        raise ValueError("reference noise table does not reach the edge band")
    variance = integrate(density[inside], frequency[inside])
    sigma = math.sqrt(variance) / slew
    return numpy.full_like(grid, (2 * math.pi * fref * sigma) ** 2 / (fref / 2)), sigma


#-----------------------------------------------------------------------
# Inputs
#-----------------------------------------------------------------------
SCALARS = ("n", "fref", "f0", "stages", "kvco", "icp", "pump_duty", "reference_slew",
           "reference_band", "ring_power_w")
LISTS = ("frequency", "gain_real", "gain_imag", "band", "phase", "sensitivity", "bias_tables")
FILES = ("pump_on", "pump_off", "filter", "reference")


def reject_constant(name):
    raise ValueError(f"{name} is not a finite number")


def load_inputs(path):
    """The budget's JSON object, each value checked before any use."""
    with open(path) as handle:
        inputs = json.load(handle, parse_constant=reject_constant)
    check_inputs(inputs)
    return inputs


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_inputs(inputs):
    if not isinstance(inputs, dict):
        raise ValueError("inputs are not a JSON object")
    missing = [key for key in SCALARS + LISTS + FILES if key not in inputs]
    if missing:
        raise ValueError("inputs lack " + ", ".join(missing))

    for key in SCALARS:
        if not is_number(inputs[key]) or inputs[key] <= 0:
            raise ValueError(f"{key} = {inputs[key]!r} is not a positive number")
    for key in ("n", "stages"):
        if inputs[key] != int(inputs[key]):
            raise ValueError(f"{key} = {inputs[key]!r} is not a whole number")

    for key in LISTS:
        value = inputs[key]
        if not isinstance(value, list) or not value:
            raise ValueError(f"{key} is not a list")
        if key != "bias_tables" and not all(is_number(item) for item in value):
            raise ValueError(f"{key} holds a value that is not a finite number")
    for key in FILES:
        if not isinstance(inputs[key], str) or not inputs[key]:
            raise ValueError(f"{key} is not a file name")
    if not all(isinstance(item, str) and item for item in inputs["bias_tables"]):
        raise ValueError("bias_tables holds a value that is not a file name")

    frequency = inputs["frequency"]
    if frequency[0] <= 0 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise ValueError("frequency does not rise from above zero")
    for key in ("gain_real", "gain_imag"):
        if len(inputs[key]) != len(frequency):
            raise ValueError(f"{key} has {len(inputs[key])} values for {len(frequency)} frequencies")
    band = inputs["band"]
    if len(band) != 2 or not 0 < band[0] < band[1]:
        raise ValueError(f"band {band} is not a rising pair of frequencies")


#-----------------------------------------------------------------------
# Closed loop
#-----------------------------------------------------------------------
SOURCES = {
    "ring":      "the ring stage devices",
    "pump":      "the charge pump with its bias",
    "filter":    "the loop filter",
    "reference": "the reference pad and buffer",
}
LEFT_OUT = ("the band switches with their plate resistors", "the ring's tap buffers", "the divider",
            "the PFD", "the vctrl force switches", "the duty corrector", "the output buffer",
            "the supply and ground")


def budget(inputs, tables):
    """Output phase noise of each source in rad^2/Hz on the loop grid."""
    grid = numpy.asarray(inputs["frequency"], dtype=float)
    gain = numpy.asarray(inputs["gain_real"]) + 1j * numpy.asarray(inputs["gain_imag"])
    n = inputs["n"]
    error = numpy.abs(1 / (1 + gain)) ** 2
    tracking = numpy.abs(gain / (1 + gain)) ** 2

    ring = ring_open(grid, inputs["f0"], inputs["stages"], inputs["phase"], inputs["sensitivity"],
                     tables["bias"])
    pump = pump_current(grid, tables["pump_on"], tables["pump_off"], inputs["pump_duty"])
    filter_white, filter_pink = total_spectra(tables["filter"])
    filter_frequency = tables["filter"]["frequency"]
    filter_v = on_grid(filter_frequency, filter_white + filter_pink, grid)
    reference, sigma = reference_phase(grid, tables["reference"], inputs["reference_slew"],
                                       inputs["reference_band"], inputs["fref"])

    sources = {
        "ring": ring * error,
        "pump": pump * (2 * math.pi / inputs["icp"]) ** 2 * n ** 2 * tracking,
        "filter": filter_v * (inputs["kvco"] / grid) ** 2 * error,
        "reference": reference * n ** 2 * tracking,
    }
    return grid, sources, sigma


def jitter(grid, spectrum, f_out, low, high):
    """RMS jitter in seconds over low to high, trapezoids in frequency."""
    inside = (grid >= low * (1 - 1e-9)) & (grid <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise ValueError("the integration band holds fewer than two grid points")
    variance = integrate(spectrum[inside], grid[inside])
    return math.sqrt(variance) / (2 * math.pi * f_out)


#-----------------------------------------------------------------------
# Free-running ring figure of merit
#-----------------------------------------------------------------------
FOM_OFFSET = 10e6


def ring_level(inputs, tables, offset=FOM_OFFSET):
    """Free-running ring phase noise L(offset) in dBc/Hz, half the
    single-sided phase spectrum."""
    spectrum = ring_open(numpy.array([offset]), inputs["f0"], inputs["stages"], inputs["phase"],
                         inputs["sensitivity"], tables["bias"])
    return 10 * math.log10(spectrum[0] / 2)


def figure_of_merit(level, f0, power, offset=FOM_OFFSET):
    """L(offset) - 20 log10(f0 / offset) + 10 log10(P / 1 mW), in dB."""
    if not power > 0 or not f0 > 0:
        raise ValueError(f"figure of merit needs a positive carrier and power, not {f0} Hz and {power} W")
    return level - 20 * math.log10(f0 / offset) + 10 * math.log10(power / 1e-3)


#-----------------------------------------------------------------------
# Command
#-----------------------------------------------------------------------
def listing(items):
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else items[0]


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: noise_budget.py INPUTS.json [PLOT_TABLE]", file=sys.stderr)
        return 2
    inputs = load_inputs(arguments[1])
    tables = {
        "bias": [read_table(path) for path in inputs["bias_tables"]],
        "pump_on": read_table(inputs["pump_on"]),
        "pump_off": read_table(inputs["pump_off"]),
        "filter": read_table(inputs["filter"]),
        "reference": read_table(inputs["reference"]),
    }

    # every figure before the first line, so a failure prints none
    grid, sources, sigma = budget(inputs, tables)
    f_out = inputs["n"] * inputs["fref"]
    low, high = inputs["band"]
    total = sum(sources.values())
    parts = {name: jitter(grid, spectrum, f_out, low, high) for name, spectrum in sources.items()}
    whole = jitter(grid, total, f_out, low, high)
    level = ring_level(inputs, tables)
    power = inputs["ring_power_w"]
    merit = figure_of_merit(level, inputs["f0"], power)

    print(f"note: reference buffer {sigma * 1e15:.1f} fs rms at its trip point")
    for name, value in parts.items():
        print(f"note: {name} {value * 1e12:.3f} ps rms")
    print(f"note: free-running ring L(10 MHz) = {level:.1f} dBc/Hz, f0 = {inputs['f0'] / 1e9:.3f} GHz, "
          f"P = {power * 1e3:.3f} mW")
    print(f"note: ring figure of merit L(10 MHz) - 20 log10(f0 / 10 MHz) + 10 log10(P / 1 mW) = {merit:.1f} dB")
    print("note: sources included are " + listing([SOURCES[name] for name in sources]))
    print("note: sources left out are " + listing(LEFT_OUT) + ", each of which would add to the jitter")
    print(f"jitter_ps = {whole * 1e12:.4g}")

    if len(arguments) == 3:
        with open(arguments[2], "w") as handle:
            handle.write("# frequency_hz total " + " ".join(sources) + " (dBc/Hz)\n")
            for index, f in enumerate(grid):
                levels = [total[index]] + [spectrum[index] for spectrum in sources.values()]
                handle.write(f"{f:.6e} " + " ".join(f"{10 * math.log10(value / 2):.2f}"
                                                   for value in levels) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ValueError, KeyError, OSError) as problem:
        print(f"noise_budget.py: {problem}", file=sys.stderr)
        sys.exit(1)
