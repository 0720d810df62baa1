#!/usr/bin/env python3
# ==============================================================================
# test_snr.py  known answers and bad inputs for tools/snr.py
# ==============================================================================
import io
import math
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import snr
from model_run import ModelError

CASES = os.path.join(ROOT, "tests", "cases")
WORK = os.path.join(ROOT, "build", "tests", "snr")


def sine(count, periods, size, phase=0.0):
    return [size*math.sin(2*math.pi*periods*n/count + phase) for n in range(count)]


# mid-rise quantiser of 2^bits levels, full-scale sine
def quantised(bits, count, periods):
    full = 2**(bits - 1)*(1 - 1e-9)
    return [math.floor(value) + 0.5 for value in sine(count, periods, full)]


# ------------------------------------------------------------------ known answers
class KnownAnswers(unittest.TestCase):

    def test_ideal_quantiser(self):
        for bits in (8, 10):
            figure = snr.snr_db(quantised(bits, 1024, 127), 127)
            self.assertAlmostEqual(figure, 6.02*bits + 1.76, delta=0.5)

    # sine of 1000 and a tone of 10: exactly 40 dB, whatever the DC
    def test_tone(self):
        tone = sine(128, 37, 10.0, 0.3)
        for offset in (0.0, 500.0):
            values = [a + b + offset for a, b in zip(sine(128, 23, 1000.0), tone)]
            self.assertAlmostEqual(snr.snr_db(values, 23), 40.0, places=6)

        values = [a + 2*b for a, b in zip(sine(128, 23, 1000.0), tone)]
        self.assertAlmostEqual(snr.snr_db(values, 23), 40.0 - 20*math.log10(2), places=6)

    # A tone at half the frame rate has the power of its amplitude squared,
    # not half of it: 10 log10(1000^2/2 / 10^2) = 36.99 dB.
    def test_tone_at_nyquist(self):
        values = [a + 10.0*(-1)**n for n, a in enumerate(sine(128, 23, 1000.0))]
        self.assertAlmostEqual(snr.snr_db(values, 23), 10*math.log10(5000), places=6)

    def test_amplitude(self):
        self.assertAlmostEqual(snr.amplitude(sine(256, 23, 109.7, 1.0), 23), 109.7, places=6)


# ------------------------------------------------------------------ bad inputs
class BadInputs(unittest.TestCase):

    def read(self, name, count):
        with open(os.path.join(CASES, name)) as handle:
            return snr.frame_codes(handle.read(), count)

    def test_garbled_code(self):
        with self.assertRaisesRegex(ModelError, "code_f2 is not an integer"):
            self.read("model_output_garbled.txt", 1)

    def test_missing_frames(self):
        with self.assertRaisesRegex(ModelError, "no code_f2"):
            self.read("model_output_one_frame.txt", 1)

    def test_frame_over_range(self):
        lines = ["code_f1 = 3", "valid_f1 = 0", "ovr_f1 = 0", "code_f2 = 127", "valid_f2 = 1", "ovr_f2 = 1"]
        with self.assertRaisesRegex(ModelError, "frame 2"):
            snr.frame_codes("\n".join(lines), 1)

    def test_flat_codes(self):
        with self.assertRaises(ModelError):
            snr.snr_db([5]*64, 7)
        with self.assertRaises(ModelError):
            snr.snr_db(sine(64, 7, 10.0), 7)

    def test_bin_outside(self):
        with self.assertRaises(ModelError):
            snr.snr_db(sine(64, 7, 10.0), 32)

    def test_no_parameter_file(self):
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            status = snr.main(["--parameters", os.path.join(WORK, "none.txt"), "--directory", WORK])
        self.assertEqual(status, 1)
        self.assertNotIn("snr_db", output.getvalue())


# ------------------------------------------------------------------ Icarus
# The ideal parameters, one period in 16 coarse frames (625 Hz): each code is a
# frame's mean, so 150 nA reads 150 sinc(1/16) = 149.0 nA.
class IdealModel(unittest.TestCase):

    def test_ideal_run(self):
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            status = snr.main(["--parameters", os.path.join(CASES, "model_ideal_params.txt"),
                               "--frames", "16", "--periods", "1", "--directory", WORK])
        self.assertEqual(status, 0, errors.getvalue())
        figures = dict(line.split(" = ") for line in output.getvalue().splitlines() if " = " in line)
        self.assertAlmostEqual(float(figures["signal_na"]), 149.0, delta=3.0)
        self.assertGreater(float(figures["snr_db"]), 30.0)


if __name__ == "__main__":
    os.makedirs(WORK, exist_ok=True)
    unittest.main(verbosity=1)
