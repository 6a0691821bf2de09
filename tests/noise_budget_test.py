#-----------------------------------------------------------------------
# noise_budget_test.py    Tests of the phase noise budget
#-----------------------------------------------------------------------
import contextlib
import io
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import noise_budget  # noqa: E402


def table(frequency, **columns):
    """A noise table as read_table returns it."""
    result = {"frequency": numpy.asarray(frequency, dtype=float)}
    for name, values in columns.items():
        result[name] = numpy.asarray(values, dtype=float)
    return result


def device(white, pink, frequency):
    """Columns of one device with a white density and a flicker density
    that falls as 1/f from pink at 1 Hz, both squared in A^2/Hz."""
    frequency = numpy.asarray(frequency, dtype=float)
    flicker = pink / frequency
    return numpy.sqrt(white + flicker), numpy.sqrt(flicker)


FREQUENCY = numpy.logspace(3, 11, 81)
EVEN = [k / 8 for k in range(8)]
GRID = numpy.logspace(4, math.log10(125e6), 83)


class RingTests(unittest.TestCase):

    def stage(self, white, pink):
        total, flicker = device(white, pink, FREQUENCY)
        return table(FREQUENCY, **{"onoise_n.xstage.nn": total, "onoise_n.xstage.nn_1overf": flicker})

    def test_white_known(self):
        # constant h and white noise: S = stages (f0/f)^2 h^2 W
        h, white = 1e2, 1e-23
        result = noise_budget.ring_open(GRID, 4.5e9, 3, EVEN, [h] * 8, [self.stage(white, 0.0)] * 8)
        expected = 3 * (4.5e9 / GRID) ** 2 * h * h * white
        numpy.testing.assert_allclose(result, expected, rtol=1e-6)

    def test_flicker_cancels(self):
        # h of equal and opposite lobes cancels the flicker term
        result = noise_budget.ring_open(GRID, 4.5e9, 3, EVEN, [1e2, -1e2] * 4, [self.stage(0.0, 1e-17)] * 8)
        self.assertLess(result.max(), 1e-12 * (3 * (4.5e9 / GRID) ** 2 * 1e4 * 1e-17 / GRID).max())

    def test_flicker_known(self):
        # constant h keeps the whole flicker term: S = stages (f0/f)^2 h^2 F(f)
        h, pink = 1e2, 1e-17
        result = noise_budget.ring_open(GRID, 4.5e9, 3, EVEN, [h] * 8, [self.stage(0.0, pink)] * 8)
        numpy.testing.assert_allclose(result, 3 * (4.5e9 / GRID) ** 2 * h * h * pink / GRID, rtol=1e-6)

    def test_uneven_phases(self):
        # points crowded into part of the cycle count for their share only
        phases = [0.0, 0.1, 0.2, 0.6]
        numpy.testing.assert_allclose(noise_budget.cycle_weights(phases), [0.25, 0.1, 0.25, 0.4])
        result = noise_budget.ring_open(GRID, 4.5e9, 1, phases, [1.0, 1.0, 1.0, 0.0],
                                        [self.stage(1e-23, 0.0)] * 4)
        numpy.testing.assert_allclose(result, 0.6 * (4.5e9 / GRID) ** 2 * 1e-23, rtol=1e-6)

    def test_phase_order(self):
        with self.assertRaises(ValueError):
            noise_budget.cycle_weights([0.1, 0.5, 0.3, 0.9])

    def test_point_count(self):
        with self.assertRaises(ValueError):
            noise_budget.ring_open(GRID, 4.5e9, 3, EVEN, [1.0] * 8, [self.stage(1e-23, 0)] * 7)


class PumpTests(unittest.TestCase):

    def test_duty(self):
        # white noise scales with the duty, flicker with its square
        total, flicker = device(1e-22, 1e-16, FREQUENCY)
        on = table(FREQUENCY, **{"onoise_n.a": total, "onoise_n.a_1overf": flicker})
        off = table(FREQUENCY, **{"onoise_n.a": numpy.zeros_like(FREQUENCY),
                                  "onoise_n.a_1overf": numpy.zeros_like(FREQUENCY)})
        result = noise_budget.pump_current(GRID, on, off, 0.01)
        numpy.testing.assert_allclose(result, 0.01 * 1e-22 + 1e-4 * 1e-16 / GRID, rtol=1e-6)

    def test_duty_range(self):
        with self.assertRaises(ValueError):
            noise_budget.pump_current(GRID, {}, {}, 1.5)


class JitterTests(unittest.TestCase):

    def test_flat_known(self):
        # a flat 1e-16 rad^2/Hz over 10 kHz to 125 MHz at 4.5 GHz
        spectrum = numpy.full_like(GRID, 1e-16)
        expected = math.sqrt(1e-16 * (125e6 - 1e4)) / (2 * math.pi * 4.5e9)
        self.assertAlmostEqual(noise_budget.jitter(GRID, spectrum, 4.5e9, 1e4, 125e6) / expected, 1.0, places=9)

    def test_band_inside(self):
        with self.assertRaises(ValueError):
            noise_budget.jitter(GRID, numpy.ones_like(GRID), 4.5e9, 1e9, 2e9)

    def test_reference_known(self):
        # 1 nV/rtHz to 10 GHz over 10 mV/ps is 10 fs
        frequency = numpy.linspace(0, 2e10, 2001)
        columns = table(frequency, inoise_spectrum=numpy.full_like(frequency, 1e-9))
        spectrum, sigma = noise_budget.reference_phase(GRID, columns, 1e10, 1e10, 250e6)
        self.assertAlmostEqual(sigma * 1e15, 10.0, places=6)
        self.assertAlmostEqual(spectrum[0], (2 * math.pi * 250e6 * 1e-14) ** 2 / 125e6)


class TableTests(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_read(self):
        path = self.write(" frequency frequency onoise_n.a onoise_n.a_1overf\n"
                          " 1e3 1e3 2e-12 1e-12\n 1e4 1e4 1.5e-12 3e-13\n")
        columns = noise_budget.read_table(path)
        white, pink = noise_budget.device_spectra(columns)["n.a"]
        numpy.testing.assert_allclose(white, [3e-24, 2.16e-24])
        numpy.testing.assert_allclose(pink, [1e-24, 9e-26])

    def test_garbled(self):
        path = self.write(" frequency onoise_n.a\n 1e3 2e-12\n 1e4 nan\n")
        with self.assertRaises(ValueError):
            noise_budget.read_table(path)

    def test_short_row(self):
        path = self.write(" frequency onoise_n.a\n 1e3\n")
        with self.assertRaises(ValueError):
            noise_budget.read_table(path)

    def test_no_frequency(self):
        path = self.write(" onoise_n.a\n 1e3\n")
        with self.assertRaises(ValueError):
            noise_budget.read_table(path)

    def test_no_devices(self):
        with self.assertRaises(ValueError):
            noise_budget.device_spectra(table([1, 2], onoise_spectrum=[1, 1]))


#-----------------------------------------------------------------------
# Whole budget through a first-order loop, in closed form
#-----------------------------------------------------------------------
# G = fc / (j f), so the reference and pump see fc^2 / (f^2 + fc^2) and
# the ring and filter f^2 / (f^2 + fc^2). Every source is flat at its
# input, so each jitter is a multiple of atan(high / fc) - atan(low / fc).
LOOP = {
    "n": 16, "fref": 250e6, "f0": 4e9, "stages": 3, "kvco": 1e9, "icp": 320e-6,
    "pump_duty": 0.01, "reference_slew": 1e9, "reference_band": 1e10, "ring_power_w": 1.24e-3,
}
CROSSOVER = 5e6
LOW, HIGH = 1e4, 125e6
DENSE = numpy.logspace(4, math.log10(HIGH), 2001)
RING_WHITE, SENSITIVITY = 1e-22, 300.0
PUMP_ON, PUMP_OFF = 1e-21, 1e-24
FILTER_WHITE = 1e-16
REFERENCE_DENSITY = 1e-8


def closed_form():
    """Each source's rms jitter in seconds, and the ring's L(10 MHz)."""
    n, fref, f0 = LOOP["n"], LOOP["fref"], LOOP["f0"]
    arc = math.atan(HIGH / CROSSOVER) - math.atan(LOW / CROSSOVER)
    pump = LOOP["pump_duty"] * PUMP_ON + (1 - LOOP["pump_duty"]) * PUMP_OFF
    sigma = REFERENCE_DENSITY * math.sqrt(LOOP["reference_band"] - 1e8) / LOOP["reference_slew"]
    reference = (2 * math.pi * fref * sigma) ** 2 / (fref / 2)
    variance = {
        "ring": LOOP["stages"] * f0 ** 2 * SENSITIVITY ** 2 * RING_WHITE / CROSSOVER * arc,
        "pump": pump * (2 * math.pi / LOOP["icp"]) ** 2 * n ** 2 * CROSSOVER * arc,
        "filter": FILTER_WHITE * LOOP["kvco"] ** 2 / CROSSOVER * arc,
        "reference": reference * n ** 2 * CROSSOVER * arc,
    }
    seconds = {name: math.sqrt(value) / (2 * math.pi * n * fref) for name, value in variance.items()}
    level = 10 * math.log10(LOOP["stages"] * (f0 / 1e7) ** 2 * SENSITIVITY ** 2 * RING_WHITE / 2)
    return seconds, sigma, level


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" " + " ".join(f"{value:.17e}" for value in row) + "\n")


def white_columns(name, white):
    total, flicker = device(white, 0.0, FREQUENCY)
    return {"frequency": FREQUENCY, name: total, name + "_1overf": flicker}


def write_case(folder, grid=DENSE, **changes):
    """Tables and inputs of the closed-form loop; returns the inputs path."""
    tables = {
        "stage.txt": white_columns("onoise_n.xstage.nn", RING_WHITE),
        "pump_on.txt": white_columns("onoise_n.xpump.a", PUMP_ON),
        "pump_off.txt": white_columns("onoise_n.xpump.a", PUMP_OFF),
        "filter.txt": white_columns("onoise_r.xfilter.r1", FILTER_WHITE),
    }
    steps = numpy.arange(1, 201) * 1e8
    tables["reference.txt"] = {"frequency": steps, "inoise_spectrum": numpy.full_like(steps, REFERENCE_DENSITY)}
    for name, columns in tables.items():
        write_table(os.path.join(folder, name), columns)

    inputs = dict(LOOP)
    inputs.update({
        "band": [LOW, HIGH],
        "frequency": list(grid),
        "gain_real": [0.0] * len(grid),
        "gain_imag": [-CROSSOVER / f for f in grid],
        "phase": EVEN,
        "sensitivity": [SENSITIVITY] * len(EVEN),
        "bias_tables": [os.path.join(folder, "stage.txt")] * len(EVEN),
        "pump_on": os.path.join(folder, "pump_on.txt"),
        "pump_off": os.path.join(folder, "pump_off.txt"),
        "filter": os.path.join(folder, "filter.txt"),
        "reference": os.path.join(folder, "reference.txt"),
    })
    for key, value in changes.items():
        if value is None:
            del inputs[key]
        else:
            inputs[key] = value
    path = os.path.join(folder, "inputs.json")
    with open(path, "w") as handle:
        json.dump(inputs, handle)
    return path


def run_main(path):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = noise_budget.main(["noise_budget.py", path])
    return status, output.getvalue()


class BudgetTests(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def load(self, path):
        inputs = noise_budget.load_inputs(path)
        tables = {
            "bias": [noise_budget.read_table(name) for name in inputs["bias_tables"]],
            "pump_on": noise_budget.read_table(inputs["pump_on"]),
            "pump_off": noise_budget.read_table(inputs["pump_off"]),
            "filter": noise_budget.read_table(inputs["filter"]),
            "reference": noise_budget.read_table(inputs["reference"]),
        }
        return inputs, tables

    def test_spectra_known(self):
        # each source's output spectrum point by point
        inputs, tables = self.load(write_case(self.folder))
        grid, sources, sigma = noise_budget.budget(inputs, tables)
        n, f0 = LOOP["n"], LOOP["f0"]
        tracking = CROSSOVER ** 2 / (grid ** 2 + CROSSOVER ** 2)
        error = grid ** 2 / (grid ** 2 + CROSSOVER ** 2)
        pump = LOOP["pump_duty"] * PUMP_ON + (1 - LOOP["pump_duty"]) * PUMP_OFF
        reference = (2 * math.pi * LOOP["fref"] * sigma) ** 2 / (LOOP["fref"] / 2)
        expected = {
            "ring": 3 * (f0 / grid) ** 2 * SENSITIVITY ** 2 * RING_WHITE * error,
            "pump": pump * (2 * math.pi / LOOP["icp"]) ** 2 * n ** 2 * tracking,
            "filter": FILTER_WHITE * (LOOP["kvco"] / grid) ** 2 * error,
            "reference": reference * n ** 2 * tracking,
        }
        self.assertEqual(sorted(sources), sorted(expected))
        for name in expected:
            numpy.testing.assert_allclose(sources[name], expected[name], rtol=1e-9, err_msg=name)

    def test_gain_sign(self):
        # a real G = 3 tells 1 + G from 1 - G, which an imaginary G cannot:
        # ring and filter take 1/16, pump and reference 9/16
        inputs, tables = self.load(write_case(self.folder, gain_real=[3.0] * len(DENSE),
                                              gain_imag=[0.0] * len(DENSE)))
        _, sources, _ = noise_budget.budget(inputs, tables)
        inputs, tables = self.load(write_case(self.folder))
        grid, reference, _ = noise_budget.budget(inputs, tables)
        tracking = CROSSOVER ** 2 / (grid ** 2 + CROSSOVER ** 2)
        error = grid ** 2 / (grid ** 2 + CROSSOVER ** 2)
        for name, share in (("ring", 1 / 16), ("filter", 1 / 16)):
            numpy.testing.assert_allclose(sources[name], reference[name] / error * share, rtol=1e-9, err_msg=name)
        for name, share in (("pump", 9 / 16), ("reference", 9 / 16)):
            numpy.testing.assert_allclose(sources[name], reference[name] / tracking * share, rtol=1e-9,
                                          err_msg=name)

    def test_jitter_known(self):
        # a lost 2 pi, N^2 or factor of 2 in any source is far outside 1e-4
        inputs, tables = self.load(write_case(self.folder))
        grid, sources, sigma = noise_budget.budget(inputs, tables)
        seconds, expected_sigma, _ = closed_form()
        self.assertAlmostEqual(sigma / expected_sigma, 1.0, places=9)
        f_out = LOOP["n"] * LOOP["fref"]
        for name, spectrum in sources.items():
            value = noise_budget.jitter(grid, spectrum, f_out, LOW, HIGH)
            self.assertAlmostEqual(value / seconds[name], 1.0, places=4, msg=name)
        total = noise_budget.jitter(grid, sum(sources.values()), f_out, LOW, HIGH)
        expected = math.sqrt(sum(value ** 2 for value in seconds.values()))
        self.assertAlmostEqual(total / expected, 1.0, places=4)

    def test_sources_differ(self):
        # the case only catches a lost factor if no source hides the others
        seconds, _, _ = closed_form()
        total = sum(value ** 2 for value in seconds.values())
        for name, value in seconds.items():
            self.assertGreater(value ** 2 / total, 0.02, msg=name)

    def test_printed_known(self):
        # the printed figures and notes of the whole command
        status, output = run_main(write_case(self.folder))
        self.assertEqual(status, 0)
        seconds, sigma, level = closed_form()
        figure = re.search(r"^jitter_ps = (\S+)$", output, re.M)
        expected = math.sqrt(sum(value ** 2 for value in seconds.values())) * 1e12
        self.assertAlmostEqual(float(figure.group(1)) / expected, 1.0, places=3)
        for name, value in seconds.items():
            printed = re.search(rf"^note: {name} (\S+) ps rms$", output, re.M)
            self.assertLess(abs(float(printed.group(1)) - value * 1e12), 6e-4, msg=name)
        printed = re.search(r"^note: reference buffer (\S+) fs rms", output, re.M)
        self.assertLess(abs(float(printed.group(1)) - sigma * 1e15), 0.06)

    def test_printed_figure_of_merit(self):
        # L(10 MHz) -116.66 dBc/Hz at 4 GHz and 1.24 mW is -167.77 dB
        status, output = run_main(write_case(self.folder))
        _, _, level = closed_form()
        self.assertAlmostEqual(level, -116.655, places=3)
        ring = re.search(r"^note: free-running ring L\(10 MHz\) = (\S+) dBc/Hz, f0 = (\S+) GHz, "
                         r"P = (\S+) mW$", output, re.M)
        merit = re.search(r"^note: ring figure of merit .* = (\S+) dB$", output, re.M)
        self.assertIsNotNone(ring, output)
        self.assertIsNotNone(merit, output)
        self.assertAlmostEqual(float(ring.group(1)), level, delta=0.06)
        self.assertEqual(ring.group(2), "4.000")
        self.assertEqual(ring.group(3), "1.240")
        self.assertAlmostEqual(float(merit.group(1)), -167.77, delta=0.06)
        recomputed = (float(ring.group(1)) - 20 * math.log10(float(ring.group(2)) * 1e9 / 1e7)
                      + 10 * math.log10(float(ring.group(3))))
        self.assertAlmostEqual(float(merit.group(1)), recomputed, delta=0.11)

    def test_ring_level_known(self):
        inputs, tables = self.load(write_case(self.folder))
        _, _, level = closed_form()
        self.assertAlmostEqual(noise_budget.ring_level(inputs, tables), level, places=9)

    def test_sources_named(self):
        _, output = run_main(write_case(self.folder))
        included = re.search(r"^note: sources included are (.*)$", output, re.M).group(1)
        for words in ("ring stage", "charge pump", "loop filter", "reference pad and buffer"):
            self.assertIn(words, included)
        left = re.search(r"^note: sources left out are (.*)$", output, re.M).group(1)
        for words in ("band switches", "divider", "PFD", "force switches", "duty corrector",
                      "output buffer", "supply"):
            self.assertIn(words, left)

    def test_plot_table(self):
        path = write_case(self.folder)
        table = os.path.join(self.folder, "plot.txt")
        with contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(noise_budget.main(["noise_budget.py", path, table]), 0)
        with open(table) as handle:
            self.assertTrue(handle.readline().startswith("# frequency_hz total ring pump filter reference"))
            rows = [line.split() for line in handle]
        self.assertEqual(len(rows), len(DENSE))
        # L is half the single-sided spectrum: ring at 10 kHz, nearly free-running
        f = float(rows[0][0])
        ring = 3 * (LOOP["f0"] / f) ** 2 * SENSITIVITY ** 2 * RING_WHITE * f * f / (f * f + CROSSOVER ** 2)
        self.assertAlmostEqual(float(rows[0][2]), 10 * math.log10(ring / 2), delta=0.006)


class FigureOfMeritTests(unittest.TestCase):

    def test_known(self):
        # -100 dBc/Hz at 1 GHz and 10 mW: -100 - 40 + 10
        self.assertAlmostEqual(noise_budget.figure_of_merit(-100.0, 1e9, 10e-3), -130.0, places=9)

    def test_review_figure(self):
        # -113.3 dBc/Hz at 4.5 GHz and 1.24 mW: -113.3 - 53.064 + 0.934
        self.assertAlmostEqual(noise_budget.figure_of_merit(-113.3, 4.5e9, 1.24e-3), -165.430, places=3)

    def test_power_needed(self):
        for power in (0.0, -1e-3):
            with self.assertRaises(ValueError):
                noise_budget.figure_of_merit(-113.3, 4.5e9, power)


#-----------------------------------------------------------------------
# Missing and garbled inputs
#-----------------------------------------------------------------------
class InputTests(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def fails(self, path, error=ValueError):
        output = io.StringIO()
        with self.assertRaises(error), contextlib.redirect_stdout(output):
            noise_budget.main(["noise_budget.py", path])
        self.assertEqual(output.getvalue(), "")

    def text(self, body):
        path = os.path.join(self.folder, "inputs.json")
        with open(path, "w") as handle:
            handle.write(body)
        return path

    def test_ring_power_missing(self):
        # the command exits with an error and prints no figure at all
        path = write_case(self.folder, ring_power_w=None)
        script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model", "noise_budget.py")
        result = subprocess.run([sys.executable, script, path], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("ring_power_w", result.stderr)
        self.assertNotIn("Traceback", result.stderr)

    def test_ring_power_garbled(self):
        for value in (0, -1.24e-3, "1.24 mW", True, [1.24e-3]):
            with self.subTest(value=value):
                self.fails(write_case(self.folder, ring_power_w=value))

    def test_not_finite(self):
        path = write_case(self.folder)
        with open(path) as handle:
            body = handle.read()
        self.fails(self.text(body.replace('"ring_power_w": 0.00124', '"ring_power_w": NaN')))
        self.fails(self.text(body.replace('"icp": 0.00032', '"icp": Infinity')))

    def test_each_key_missing(self):
        for key in noise_budget.SCALARS + noise_budget.LISTS + noise_budget.FILES:
            with self.subTest(key=key):
                self.fails(write_case(self.folder, **{key: None}))

    def test_truncated(self):
        path = write_case(self.folder)
        with open(path) as handle:
            body = handle.read()
        self.fails(self.text(body[:len(body) // 2]))

    def test_not_object(self):
        self.fails(self.text("[1, 2, 3]\n"))

    def test_not_whole(self):
        self.fails(write_case(self.folder, n=16.5))
        self.fails(write_case(self.folder, stages=True))

    def test_gain_short(self):
        self.fails(write_case(self.folder, gain_imag=[-CROSSOVER / f for f in DENSE[:-1]]))
        self.fails(write_case(self.folder, gain_real=[0.0]))

    def test_gain_garbled(self):
        self.fails(write_case(self.folder, gain_real=[0.0] * (len(DENSE) - 1) + ["0"]))

    def test_frequency_order(self):
        self.fails(write_case(self.folder, frequency=list(DENSE[::-1])))

    def test_band_reversed(self):
        self.fails(write_case(self.folder, band=[HIGH, LOW]))
        self.fails(write_case(self.folder, band=[LOW]))

    def test_table_missing(self):
        self.fails(write_case(self.folder, filter=os.path.join(self.folder, "absent.txt")), OSError)

    def test_table_not_name(self):
        self.fails(write_case(self.folder, filter=3))
        self.fails(write_case(self.folder, bias_tables=[3] * len(EVEN)))

    def test_table_short_of_grid(self):
        # a grid past the table's end would hold the last value flat
        self.fails(write_case(self.folder, grid=numpy.logspace(4, 11.5, 200), band=[LOW, HIGH]))

    def test_table_order(self):
        path = os.path.join(self.folder, "reversed.txt")
        write_table(path, {"frequency": FREQUENCY[::-1], "onoise_n.a": numpy.ones_like(FREQUENCY),
                           "onoise_n.a_1overf": numpy.zeros_like(FREQUENCY)})
        with self.assertRaises(ValueError):
            noise_budget.read_table(path)

    def test_reference_column(self):
        path = write_case(self.folder)
        write_table(os.path.join(self.folder, "reference.txt"),
                    {"frequency": FREQUENCY, "onoise_spectrum": numpy.ones_like(FREQUENCY)})
        self.fails(path)

    def test_usage(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(noise_budget.main(["noise_budget.py"]), 2)


if __name__ == "__main__":
    unittest.main()
