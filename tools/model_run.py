#!/usr/bin/env python3
# ==============================================================================
# model_run.py  Icarus runs of the channel model and their frames
# ==============================================================================
import collections
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FINE_LSB_NA = 80.0 / 512
COARSE_LSB_NA = 350.0 / 256

Frame = collections.namedtuple("Frame", "code valid ovr")


class ModelError(Exception):
    pass


# ------------------------------------------------------------------ runs
def compile_testbench(top, testbench, image):
    sources = [testbench,
               os.path.join(ROOT, "model", "fscv_model.sv"),
               os.path.join(ROOT, "rtl", "fscv_ctrl.sv")]
    command = ["iverilog", "-g2012", "-s", top, "-o", image] + sources
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError("iverilog: %s" % error)
    if result.returncode != 0:
        raise ModelError("iverilog failed: %s" % (result.stdout + result.stderr).strip())


def run_image(image, parameters, plusargs):
    command = ["vvp", "-n", image, "+model_params=" + parameters]
    command += ["+%s=%s" % (name, value) for name, value in plusargs.items()]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError("vvp: %s" % error)
    if result.returncode != 0:
        raise ModelError("model run failed (%s): %s"
                         % (" ".join(command[3:]), (result.stdout + result.stderr).strip()))
    return result.stdout


# Block runs at the bench's corner write the parameter file. An old file is
# removed first, so that a failed run can never leave another corner's values.
def corner_parameters(directory):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if name not in os.environ:
            raise ModelError("%s is not set" % name)
    path = os.path.join(os.path.abspath(directory), "model_params.txt")
    if os.path.exists(path):
        os.remove(path)
    command = ["tclsh", os.path.join(ROOT, "tools", "model_bench.tcl"), "--parameters", path]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError("tclsh: %s" % error)
    print(result.stdout, end="")
    if result.returncode != 0 or not os.path.exists(path):
        raise ModelError("model parameters failed: %s" % result.stderr.strip())
    return path


# ------------------------------------------------------------------ frames
# "code_fK = N", "valid_fK = N" and "ovr_fK = N" of frames 1 to count, each
# printed exactly once
def read_frames(text, count):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*((?:code|valid|ovr)_f\d+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise ModelError("%s printed twice" % name)
        figures[name] = value

    frames = []
    for k in range(1, count + 1):
        values = []
        for name in ("code_f%d" % k, "valid_f%d" % k, "ovr_f%d" % k):
            if name not in figures:
                raise ModelError("no %s in the model output" % name)
            if not re.match(r"^-?\d+$", figures[name]):
                raise ModelError("%s is not an integer: %s" % (name, figures[name]))
            values.append(int(figures[name]))
        code, valid, ovr = values
        if abs(code) > 255 or valid not in (0, 1) or ovr not in (0, 1):
            raise ModelError("frame %d out of range: code %d, valid %d, ovr %d" % (k, code, valid, ovr))
        frames.append(Frame(code, valid, ovr))
    return frames
