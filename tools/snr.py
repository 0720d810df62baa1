#!/usr/bin/env python3
# ==============================================================================
# snr.py  coarse-range SNR of the model from a sine's frame codes
# ==============================================================================
import argparse
import cmath
import math
import os
import sys

import model_run
from model_run import COARSE_LSB_NA, ModelError

# ------------------------------------------------------------------ settings
# 23 periods, a prime, in 256 frames of 100 us, so that the sine falls on one
# bin and its quantisation error does not repeat within the record
AMPLITUDE = 150e-9
FRAMES = 256
PERIODS = 23
FRAME_S = 256*390.625e-9


# ------------------------------------------------------------------ measurement
def spectrum(values):
    count = len(values)
    return [abs(sum(value*cmath.exp(-2j*math.pi*k*n/count) for n, value in enumerate(values)))**2
            for k in range(count)]


# Power of the signal bin and its image against every other bin except DC,
# over the whole two-sided spectrum
def snr_db(values, signal_bin):
    count = len(values)
    if count < 8:
        raise ModelError("%d codes are too few for a spectrum" % count)
    if not 0 < signal_bin < count/2:
        raise ModelError("signal bin %d outside 1 to %d" % (signal_bin, count//2 - 1))
    power = spectrum(values)
    signal = power[signal_bin] + power[count - signal_bin]
    noise = sum(power[1:]) - signal

    # Rounding leaves about 1e-30 of the whole power in an empty bin, so a
    # flat record or a pure sine is caught against the whole power.
    floor = 1e-15*sum(power)
    if signal <= floor or noise <= floor:
        raise ModelError("no signal or no noise in the spectrum (signal %g, noise %g)" % (signal, noise))
    return 10*math.log10(signal/noise)


def amplitude(values, signal_bin):
    count = len(values)
    return 2*abs(sum(value*cmath.exp(-2j*math.pi*signal_bin*n/count) for n, value in enumerate(values)))/count


# Frames 2 to count + 1 of a run, after the discarded first; each must be valid
# and in range, because a frame over range is followed by a hold frame.
def frame_codes(text, count):
    frames = model_run.read_frames(text, count + 1)
    if frames[0].valid:
        raise ModelError("frame 1 is valid, though it follows the hold")
    for k, frame in enumerate(frames[1:], 2):
        if frame.ovr or not frame.valid:
            raise ModelError("frame %d has valid %d and ovr %d" % (k, frame.valid, frame.ovr))
    return [frame.code for frame in frames[1:]]


# ------------------------------------------------------------------ main
def main(arguments):
    parser = argparse.ArgumentParser(description="coarse-range SNR of the channel model")
    parser.add_argument("--bench", action="store_true", help="block runs at the signoff corner first")
    parser.add_argument("--parameters", help="model parameter file")
    parser.add_argument("--frames", type=int, default=FRAMES, help="frames read after the discarded one")
    parser.add_argument("--periods", type=int, default=PERIODS, help="sine periods in those frames")
    parser.add_argument("--directory", default=".", help="folder of the simulation image")
    options = parser.parse_args(arguments)

    try:
        if options.bench:
            directory = os.environ.get("SIGNOFF_DIR", "")
            if not directory:
                raise ModelError("SIGNOFF_DIR is not set")
            parameters = model_run.corner_parameters(directory)
        else:
            if options.parameters is None:
                parser.error("--parameters is needed without --bench")
            directory = options.directory
            parameters = options.parameters
        os.makedirs(directory, exist_ok=True)

        frequency = options.periods/(options.frames*FRAME_S)
        image = os.path.join(directory, "snr.vvp")
        model_run.compile_testbench("snr_tb", os.path.join(model_run.ROOT, "benches", "model", "snr_tb.sv"), image)
        text = model_run.run_image(image, parameters, {
            "amplitude": "%.9e" % AMPLITUDE,
            "frequency": "%.9e" % frequency,
            "coarse":    1,
            "frames":    options.frames + 1,
        })
        codes = frame_codes(text, options.frames)
        figure = snr_db(codes, options.periods)
    except ModelError as error:
        print("snr: %s" % error, file=sys.stderr)
        return 1

    print("codes: %s" % " ".join(str(code) for code in codes))
    print("frequency_hz = %.4f" % frequency)
    print("signal_na = %.3f" % (amplitude(codes, options.periods)*COARSE_LSB_NA))
    print("snr_db = %.2f" % figure)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
