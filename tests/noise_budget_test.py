#-----------------------------------------------------------------------
# noise_budget_test.py    Tests of the phase noise budget
#-----------------------------------------------------------------------
import math
import os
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


if __name__ == "__main__":
    unittest.main()
