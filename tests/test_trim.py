#!/usr/bin/env python3
# ==============================================================================
# test_trim.py  known answers and bad inputs for tools/trim.py
# ==============================================================================
import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import trim
from model_run import FINE_LSB_NA, ModelError

CASES = os.path.join(ROOT, "tests", "cases")
WORK = os.path.join(ROOT, "build", "tests", "trim")

# ------------------------------------------------------------------ stand-in model
# Bits a few percent off, and unlike between the arrays, so that a code taken
# from the wrong array or off by one misses the answers below.
SOURCE_NA = [80*(1 << k)*error for k, error in enumerate([1.0, 0.99, 1.02, 0.98, 1.0])]
SINK_NA = [80*(1 << k)*error for k, error in enumerate([1.01, 1.0, 0.99, 1.0, 1.02])]


def array_na(bits, code):
    return sum(bit for k, bit in enumerate(bits) if code >> k & 1)


def frames_text(frames):
    lines = []
    for k, (code, valid, ovr) in enumerate(frames, 1):
        lines += ["code_f%d = %d" % (k, code), "valid_f%d = %d" % (k, valid), "ovr_f%d = %d" % (k, ovr)]
    return "\n".join(lines) + "\n"


class StandIn:
    """Fine-range conversion of the net current at X, as conversion_tb prints it."""

    def __init__(self):
        self.calls = []

    def __call__(self, window, code, background):
        self.calls.append((window, code))
        if window == "ox":
            net_na = array_na(SOURCE_NA, code) - background*1e9
        else:
            net_na = -array_na(SINK_NA, code) - background*1e9
        lsb = round(net_na/FINE_LSB_NA)
        if abs(lsb) >= 256:
            # over range in frame 1, so frame 2 holds and keeps its word
            word = 255 if lsb > 0 else -255
            return frames_text([(word, 0, 1), (word, 0, 1)])
        return frames_text([(lsb // 2, 0, 0), (lsb, 1, 0)])


def quiet(*_):
    pass


def fixed(name):
    with open(os.path.join(CASES, name)) as handle:
        text = handle.read()
    return lambda window, code, background: text


# ------------------------------------------------------------------ known answers
class KnownAnswers(unittest.TestCase):

    def trimmed(self, ox, red):
        model = StandIn()
        results, failures = trim.trim({"ox": ox, "red": red}, model, quiet)
        self.assertEqual(failures, [])
        return results, model

    # ox 1.13 uA: code 14 gives 1112.0 nA, -115 LSB; red -0.71 uA: code 9 gives 720.8 nA, -69 LSB
    def test_larger_ox(self):
        results, model = self.trimmed(1.13e-6, -0.71e-6)
        self.assertEqual((results["ox"].code, results["red"].code), (14, 9))
        self.assertEqual(results["ox"].residual_na, -115*0.15625)
        self.assertEqual(results["red"].residual_na, -69*0.15625)
        self.assertEqual([code for window, code in model.calls if window == "ox"], [16, 8, 12, 14, 15])
        self.assertEqual([code for window, code in model.calls if window == "red"], [16, 8, 12, 10, 9])
        self.assertEqual((results["ox"].steps, results["red"].steps), (5, 5))

    # ox 0.71 uA: code 9 gives 707.2 nA, -18 LSB; red -1.13 uA: code 14 gives 1116.8 nA, +84 LSB
    def test_larger_red(self):
        results, _ = self.trimmed(0.71e-6, -1.13e-6)
        self.assertEqual((results["ox"].code, results["red"].code), (9, 14))
        self.assertEqual(results["ox"].residual_na, -18*0.15625)
        self.assertEqual(results["red"].residual_na, 84*0.15625)

    # Backgrounds of the other sign within 40 nA are met at code 0; beyond it
    # the array would have to run below code 0.
    def test_reverse_polarity(self):
        results, _ = self.trimmed(-25e-9, 35e-9)
        self.assertEqual((results["ox"].code, results["red"].code), (0, 0))
        self.assertEqual(results["ox"].residual_na, 160*0.15625)
        self.assertEqual(results["red"].residual_na, -224*0.15625)

        model = StandIn()
        results, failures = trim.trim({"ox": -0.30e-6, "red": 0.50e-6}, model, quiet)
        self.assertEqual(results, {})
        self.assertEqual(len(failures), 2)
        self.assertTrue(all("code 0" in failure and "array ends" in failure for failure in failures))
        self.assertEqual(model.calls, [(window, code) for window in ("ox", "red") for code in (16, 8, 4, 2, 1, 0)])

    def test_beyond_array(self):
        for window, background in (("ox", 2.60e-6), ("red", -2.60e-6)):
            model = StandIn()
            with self.assertRaisesRegex(trim.NotTrimmable, "code 31 .* array ends"):
                trim.trim_window(window, background, model, quiet)
            self.assertEqual([code for _, code in model.calls], [16, 24, 28, 30, 31])

    # 40 nA from X: code 0 reads -40 nA and code 1 +40 nA, both over range
    def test_half_step(self):
        model = StandIn()
        with self.assertRaisesRegex(trim.NotTrimmable, "either side"):
            trim.trim_window("ox", 40e-9, model, quiet)
        self.assertEqual(model.calls, [("ox", code) for code in (16, 8, 4, 2, 1, 0)])


# ------------------------------------------------------------------ cases
# The worst residual of each window over the cases, in both orders: case A
# leaves ox -17.97 and red -10.78 nA, case B ox -2.81 and red +13.12 nA.
class Cases(unittest.TestCase):

    def figures(self, cases):
        lines, failures = trim.trim_cases(cases, StandIn(), quiet)
        return dict(line.split(" = ") for line in lines), failures

    def test_worst_both_orders(self):
        case_a = {"ox": 1.13e-6, "red": -0.71e-6}
        case_b = {"ox": 0.71e-6, "red": -1.13e-6}
        for cases in ([case_a, case_b], [case_b, case_a]):
            figures, failures = self.figures(cases)
            self.assertEqual(failures, [])
            self.assertAlmostEqual(float(figures["residual_ox_na"]), 115*0.15625, places=3)
            self.assertAlmostEqual(float(figures["residual_red_na"]), 84*0.15625, places=3)
        self.assertEqual(figures["code_ox_1"], "9")
        self.assertEqual(figures["code_ox_2"], "14")

    # a window that fails in one case prints no residual, the other window does
    def test_failed_window_has_no_figure(self):
        figures, failures = self.figures([{"ox": 1.13e-6, "red": -0.71e-6}, {"ox": 2.60e-6, "red": -1.13e-6}])
        self.assertEqual(len(failures), 1)
        self.assertNotIn("residual_ox_na", figures)
        self.assertAlmostEqual(float(figures["residual_red_na"]), 84*0.15625, places=3)


# ------------------------------------------------------------------ bad inputs
class BadInputs(unittest.TestCase):

    def test_garbled_code(self):
        with self.assertRaisesRegex(ModelError, "code_f2 is not an integer"):
            trim.trim_window("ox", 1e-6, fixed("model_output_garbled.txt"), quiet)

    def test_missing_frame(self):
        with self.assertRaisesRegex(ModelError, "no code_f2"):
            trim.trim_window("red", -1e-6, fixed("model_output_one_frame.txt"), quiet)

    def test_empty_output(self):
        with self.assertRaises(ModelError):
            trim.trim_window("ox", 1e-6, lambda *_: "", quiet)

    def test_frame_two_not_read(self):
        text = frames_text([(10, 0, 0), (20, 0, 0)])
        with self.assertRaisesRegex(ModelError, "neither valid nor over range"):
            trim.trim_window("ox", 1e-6, lambda *_: text, quiet)

    def test_no_parameter_file(self):
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            status = trim.main(["--parameters", os.path.join(WORK, "none.txt"), "--ox-background=1e-6",
                                "--red-background=-1e-6", "--directory", WORK])
        self.assertEqual(status, 1)
        self.assertNotIn("residual", output.getvalue())
        self.assertIn("cannot read", errors.getvalue())


# ------------------------------------------------------------------ Icarus
# The ideal parameters: 0.93 uA from X needs code 12 (960 nA) and leaves
# +30 nA, 0.23 uA into X needs code 3 (240 nA) and leaves -10 nA.
class IdealModel(unittest.TestCase):

    def test_ideal_run(self):
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            status = trim.main(["--parameters", os.path.join(CASES, "model_ideal_params.txt"),
                                "--ox-background=0.93e-6", "--red-background=-0.23e-6", "--directory", WORK])
        self.assertEqual(status, 0, errors.getvalue())
        figures = dict(line.split(" = ") for line in output.getvalue().splitlines() if " = " in line)
        self.assertEqual((figures["code_ox"], figures["code_red"]), ("12", "3"))
        self.assertAlmostEqual(float(figures["residual_ox_na"]), 30.0, delta=0.5)
        self.assertAlmostEqual(float(figures["residual_red_na"]), 10.0, delta=0.5)


if __name__ == "__main__":
    os.makedirs(WORK, exist_ok=True)
    unittest.main(verbosity=1)
