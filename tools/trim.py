#!/usr/bin/env python3
# ==============================================================================
# trim.py  production trim of the DAC codes on the model
# ==============================================================================
import argparse
import collections
import os
import sys

import model_run
from model_run import FINE_LSB_NA, ModelError

CODE_MAX = 31
LIMIT_NA = 40.0

# Backgrounds are the current that the electrode draws from X, in A, as the
# background of benches/model/conversion_tb.sv. The ox window's source array
# pushes current into X and the red window's sink array takes it away.
POLARITY = {"ox": +1, "red": -1}

# ------------------------------------------------------------------ bench
# Electrode of 2.5 nF at the ends of the scan rates. The ox window takes the
# charging current of a 400 V/s sweep (1.0 uA) and 0.1 uA of surface
# oxidation, drawn from X. The red window takes that of a 200 V/s sweep
# (0.5 uA) and 0.13 uA of reduction, into X. The second pair lies near the
# top of each array (nominal codes 29 and 28), which the procedure must reach
# as well. In each pair the magnitudes and nominal codes differ, and the
# nominal residuals (+20 and -10 nA, then 10 nA each) lie well inside the
# limit, so that the bench reads the procedure and not the half step at which
# a code lands on 40 nA.
BENCH_BACKGROUNDS = [
    {"ox": 1.10e-6, "red": -0.63e-6},
    {"ox": 2.33e-6, "red": -2.25e-6},
]

Reading = collections.namedtuple("Reading", "code residual_na saturated")
Trim = collections.namedtuple("Trim", "window code residual_na steps")


class NotTrimmable(Exception):
    pass


# ------------------------------------------------------------------ one conversion
def plusargs(window, code, background):
    return {
        "win_ox":     1 if window == "ox" else 0,
        "win_red":    1 if window == "red" else 0,
        "code_ox":    code if window == "ox" else 0,
        "code_red":   code if window == "red" else 0,
        "background": "%.9e" % background,
        "frames":     2,
    }


# Frame 1 follows the hold and is discarded, frame 2 is the reading. A frame 1
# over range makes frame 2 a hold frame, which keeps frame 1's word with valid
# low, so ovr alone marks the reading as over range and its sign is kept.
def reading(text):
    first, second = model_run.read_frames(text, 2)
    if first.valid:
        raise ModelError("frame 1 is valid, though it follows the hold")
    if second.ovr:
        return Reading(second.code, None, True)
    if not second.valid:
        raise ModelError("frame 2 is neither valid nor over range")
    return Reading(second.code, second.code*FINE_LSB_NA, False)


def describe(result):
    if result.saturated:
        return "over range (%+d)" % result.code
    return "%+d LSB, %+.2f nA" % (result.code, result.residual_na)


# ------------------------------------------------------------------ procedure
# Successive approximation, MSB first: a bit is kept while the array with it
# is still short of the background. The array is monotonic, so the answer is
# the code found or the one above it, whichever reads within the limit; at
# most seven conversions are made.
def short_of(window, result):
    return result.code <= 0 if POLARITY[window] > 0 else result.code >= 0


def trim_window(window, background, convert, log=print):
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = reading(convert(window, code, background))
            log("trim %s: code %d reads %s" % (window, code, describe(readings[code])))
        return readings[code]

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if short_of(window, read(code | bit)):
            code |= bit

    candidates = [c for c in (code, code + 1) if c <= CODE_MAX]
    within = [c for c in candidates if not read(c).saturated and abs(read(c).residual_na) <= LIMIT_NA]
    if within:
        best = min(within, key=lambda c: abs(read(c).residual_na))
        return Trim(window, best, read(best).residual_na, len(readings))
    if code == 0 and not short_of(window, read(0)):
        raise NotTrimmable("%s: code 0 reads %s and the array ends there" % (window, describe(read(0))))
    if code == CODE_MAX:
        raise NotTrimmable("%s: code %d reads %s and the array ends there" % (window, CODE_MAX, describe(read(CODE_MAX))))
    raise NotTrimmable("%s: codes %d and %d lie either side of the background and neither reads within %g nA"
                       % (window, code, code + 1, LIMIT_NA))


# Both windows are trimmed, even when the first fails, so that the log holds
# both. A failed simulation stops at once.
def trim(backgrounds, convert, log=print):
    results = {}
    failures = []
    for window in ("ox", "red"):
        try:
            results[window] = trim_window(window, backgrounds[window], convert, log)
        except NotTrimmable as error:
            failures.append(str(error))
    return results, failures


def model_converter(parameters, directory):
    image = os.path.join(directory, "trim.vvp")
    model_run.compile_testbench("conversion_tb", os.path.join(model_run.ROOT, "benches", "model", "conversion_tb.sv"), image)

    def convert(window, code, background):
        return model_run.run_image(image, parameters, plusargs(window, code, background))
    return convert


# ------------------------------------------------------------------ cases
# Figure lines of every case, then the largest residual of each window over
# the cases. A window that failed in any case prints no residual, so that its
# row fails.
def trim_cases(cases, convert, log=print):
    lines = []
    worst = {}
    failures = []
    for number, backgrounds in enumerate(cases, 1):
        suffix = "" if len(cases) == 1 else "_%d" % number
        for window in ("ox", "red"):
            lines.append("background_%s%s_na = %.2f" % (window, suffix, backgrounds[window]*1e9))
        results, case_failures = trim(backgrounds, convert, log)
        failures += case_failures
        for window, result in sorted(results.items()):
            lines.append("code_%s%s = %d" % (window, suffix, result.code))
            lines.append("steps_%s%s = %d" % (window, suffix, result.steps))
            lines.append("residual_%s%s_signed_na = %.4f" % (window, suffix, result.residual_na))
            worst[window] = max(worst.get(window, 0.0), abs(result.residual_na))

    failed = {failure.split(":")[0] for failure in failures}
    for window in ("ox", "red"):
        if window in worst and window not in failed:
            lines.append("residual_%s_na = %.4f" % (window, worst[window]))
    return lines, failures


# ------------------------------------------------------------------ main
def main(arguments):
    parser = argparse.ArgumentParser(description="DAC code trim on the channel model")
    parser.add_argument("--bench", action="store_true",
                        help="block runs at the signoff corner, then the bench backgrounds")
    parser.add_argument("--parameters", help="model parameter file")
    parser.add_argument("--ox-background", type=float, help="current drawn from X in the ox window, A")
    parser.add_argument("--red-background", type=float, help="current drawn from X in the red window, A")
    parser.add_argument("--directory", default=".", help="folder of the simulation image")
    options = parser.parse_args(arguments)

    try:
        if options.bench:
            directory = os.environ.get("SIGNOFF_DIR", "")
            if not directory:
                raise ModelError("SIGNOFF_DIR is not set")
            parameters = model_run.corner_parameters(directory)
            cases = [dict(pair) for pair in BENCH_BACKGROUNDS]
        else:
            if options.parameters is None or options.ox_background is None or options.red_background is None:
                parser.error("--parameters, --ox-background and --red-background are needed without --bench")
            directory = options.directory
            parameters = options.parameters
            cases = [{"ox": options.ox_background, "red": options.red_background}]
        os.makedirs(directory, exist_ok=True)
        convert = model_converter(parameters, directory)

        lines, failures = trim_cases(cases, convert)
    except ModelError as error:
        print("trim: %s" % error, file=sys.stderr)
        return 1

    print("\n".join(lines))
    for failure in failures:
        print("trim: not trimmable, %s" % failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
