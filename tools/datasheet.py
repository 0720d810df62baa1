#!/usr/bin/env python3
# ==============================================================================
# datasheet.py  datasheet and curves from a sign-off run
# ==============================================================================
import argparse
import csv
import fnmatch
import json
import math
import os
import re
import struct
import sys
import tomllib
import zlib

TCLK = 390.625e-9

# the two ranges as fscv_ctrl and the benches set them
RANGES = {
    "fine":   {"reference": 80e-9,  "cycles": 256, "lsb": 80e-9 / 512,  "full_scale": 40e-9,  "largest": 255},
    "coarse": {"reference": 350e-9, "cycles": 128, "lsb": 350e-9 / 256, "full_scale": 175e-9, "largest": 127},
}

BLOCK_NAMES = {
    "fscv_dac": "DAC", "fscv_int": "integrator", "fscv_ca": "counter amplifier",
    "fscv_cmp": "comparator", "fscv_bias": "bias",
}

# benches without transistors, and what they run on
COMMAND_SOURCES = {"reset": "RTL, Icarus", "flow": "RTL, OpenROAD sky130hd",
                   "logic": "RTL in the model, Icarus"}
MODEL_BENCHES = {"model", "trim", "snr", "logic"}

CORNER_ORDER = ["typical", "slow_cold", "fast_hot"]


class DatasheetError(Exception):
    pass


def fail(message):
    raise DatasheetError(message)


# ------------------------------------------------------------------ inputs
def read_toml(path):
    if not os.path.isfile(path):
        fail(f"no file {path}")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        fail(f"{path}: {error}")


def spec_rows(table, path, kind):
    rows = []
    for spec in table.get("spec", []):
        for key in ("name", "figure"):
            if not isinstance(spec.get(key), str) or not spec[key]:
                fail(f"{path}: a [[spec]] without {key}")
        if "." not in spec["figure"]:
            fail(f"{path}: figure {spec['figure']} of {spec['name']} names no bench")
        if "min" not in spec and "max" not in spec:
            fail(f"{path}: {spec['name']} has neither min nor max")
        for key in ("min", "max"):
            if key in spec and not isinstance(spec[key], (int, float)):
                fail(f"{path}: {key} of {spec['name']} is not a number")
        row = dict(spec)
        row["kind"] = kind
        row["bench"] = spec["figure"].split(".")[0]
        row.setdefault("unit", "")
        row.setdefault("about", "")
        row.setdefault("stretch", False)
        rows.append(row)
    return rows


def read_config(path):
    config = read_toml(path)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    root = os.path.dirname(os.path.dirname(os.path.abspath(path)))
    limits_rows, corners = [], []
    for include in includes:
        limits_path = os.path.join(root, include)
        limits = read_toml(limits_path)
        limits_rows += spec_rows(limits, include, "spec")
        corners += limits.get("corner", [])
    rows = limits_rows + spec_rows(config, path, "own")
    names = [row["name"] for row in rows]
    for name in names:
        if names.count(name) > 1:
            fail(f"row {name} is given twice")
    cells = config.get("library", {}).get("cells", [])
    return {"name": os.path.splitext(os.path.basename(path))[0], "rows": rows,
            "corners": corners, "cells": cells}


def read_pending(path):
    if not os.path.isfile(path):
        fail(f"no pending list {path}")
    pending = {}
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            parts = line.split(None, 1)
            if len(parts) < 2 or not parts[1].strip():
                fail(f"{path}:{number}: a key without a reason")
            pending[parts[0]] = parts[1].strip()
    return pending


def read_values(path, rows):
    if not os.path.isfile(path):
        fail(f"no values file {path}")
    known = {row["name"] for row in rows}
    values = {}
    seen = set()
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        columns = ["row", "where", "value", "unit", "netlist"]
        if header is None:
            fail(f"{path} is empty")
        for column in columns:
            if column not in header:
                fail(f"{path}: no column {column}")
        index = {column: header.index(column) for column in columns}
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != len(header):
                fail(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
            entry = {column: fields[index[column]].strip() for column in columns}
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                fail(f"{path}:{number}: value {entry['value']!r} is not a number")
            if not math.isfinite(entry["value"]):
                fail(f"{path}:{number}: value is not finite")
            if entry["row"] not in known:
                fail(f"{path}:{number}: row {entry['row']} is not in the configuration")
            if not entry["where"]:
                fail(f"{path}:{number}: no where")
            if entry["netlist"] not in ("schematic", "configured", "extracted"):
                fail(f"{path}:{number}: unknown netlist {entry['netlist']!r}")
            key = (entry["row"], entry["where"])
            if key in seen:
                fail(f"{path}:{number}: {entry['row']} at {entry['where']} is given twice")
            seen.add(key)
            values.setdefault(entry["row"], []).append(entry)
    return values


def read_report(path):
    if not os.path.isfile(path):
        fail(f"no report {path}")
    try:
        with open(path, encoding="utf-8") as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        fail(f"{path}: {error}")
    if not isinstance(report.get("figures"), dict) or "verdict" not in report:
        fail(f"{path} holds no figures or verdict")
    return report


def read_figures(path):
    """name = number lines of a bench log"""
    if not os.path.isfile(path):
        fail(f"no log {path}")
    figures = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    fail(f"{path}: {match.group(1)} = {match.group(2)} is not a number")
    return figures


def need(figures, name, path):
    if name not in figures:
        fail(f"{path} prints no {name}")
    return figures[name]


def run_folder(spec_dir, bench, where):
    return os.path.join(spec_dir, bench, re.sub(r"[ =]", "_", where))


def parse_where(where):
    words = where.split()
    corner = words[0]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key] = value
    return corner, parameters


# ------------------------------------------------------------------ rows
def margin(row, value):
    margins = []
    if "max" in row:
        margins.append(row["max"] - value)
    if "min" in row:
        margins.append(value - row["min"])
    return min(margins)


def within(row, value):
    return margin(row, value) >= 0


def worst(row, entries):
    """the value with the least margin, and every case that gives it"""
    least = min(margin(row, entry["value"]) for entry in entries)
    cases = [entry for entry in entries if margin(row, entry["value"]) == least]
    return cases[0]["value"], [entry["where"] for entry in cases]


def cells_of(folder, library):
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        fail(f"no cells.spice in {folder}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    cells = {}
    for cell in library:
        if re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.MULTILINE | re.IGNORECASE):
            extracted = re.search(rf"^\*\s*{re.escape(cell)}, extracted by the project\s*$", text, re.MULTILINE)
            cells[cell] = "extracted" if extracted else "schematic"
    return cells


def source_words(bench, cells, netlist):
    schematic = [cell for cell, view in cells.items() if view == "schematic"]
    extracted = [cell for cell, view in cells.items() if view == "extracted"]
    if netlist == "schematic" and not schematic:
        fail(f"bench {bench}: the netlist column says schematic, but every cell is extracted")
    if netlist != "schematic" and schematic:
        fail(f"bench {bench}: the netlist column says {netlist}, but {', '.join(schematic)} ran on the schematic")
    if not cells:
        if bench not in COMMAND_SOURCES:
            fail(f"bench {bench} simulates no cell and has no known source")
        return COMMAND_SOURCES[bench]
    words = []
    if schematic:
        words.append("schematic")
    if extracted:
        names = [BLOCK_NAMES.get(cell, cell) for cell in extracted]
        words.append(" and ".join(names) + " extracted")
    text = ", ".join(words)
    if bench in MODEL_BENCHES:
        text = "model against " + text
    return text


def evaluate(config, values, pending, report, spec_dir):
    name = config["name"]
    rows = []
    for row in config["rows"]:
        entries = values.get(row["name"], [])
        key = next((key for key in pending if fnmatch.fnmatchcase(f"{name}:spec:{row['name']}", key)), None)
        result = dict(row)
        result["entries"] = entries
        result["pending"] = pending.get(key) if key else None
        if not entries:
            if result["pending"] is None and not row["stretch"]:
                fail(f"row {row['name']} has no figure in the run and no pending row")
            result["status"] = "open, stretch" if row["stretch"] else "open"
            result["source"] = "model" if row["bench"] in MODEL_BENCHES else ""
            rows.append(result)
            continue

        for entry in entries:
            if entry["unit"] != row["unit"]:
                fail(f"row {row['name']}: unit {entry['unit']!r} in the run, {row['unit']!r} in the limits")
        value, where = worst(row, entries)
        recorded = report["figures"].get(f"spec.{row['name']}")
        if isinstance(recorded, dict):
            recorded = recorded.get("value")
        if recorded is None:
            fail(f"row {row['name']} has values but no figure in report.json")
        if abs(recorded - value) > 1e-9 * max(1.0, abs(value)):
            fail(f"row {row['name']}: worst {value} in values.csv, {recorded} in report.json")
        result["worst"] = value
        result["where"] = where

        sources = []
        for entry in entries:
            folder = run_folder(spec_dir, row["bench"], entry["where"])
            if not os.path.isdir(folder):
                fail(f"row {row['name']}: no run folder {folder}")
            words = source_words(row["bench"], cells_of(folder, config["cells"]), entry["netlist"])
            if words not in sources:
                sources.append(words)
        result["source"] = "; ".join(sources)

        met = within(row, value)
        if row["stretch"]:
            result["status"] = "stretch, met" if met else "stretch, missed"
        elif met:
            result["status"] = "met"
        else:
            result["status"] = "unmet, pending" if result["pending"] else "unmet"
        rows.append(result)
    return rows


# ------------------------------------------------------------------ numbers
def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_number(value):
    return str(value) if isinstance(value, int) else f"{value:g}"


def limit_text(row):
    unit = (" " + row["unit"]) if row["unit"] else ""
    if "min" in row and "max" in row:
        return f"{limit_number(row['min'])} to {limit_number(row['max'])}{unit}"
    if "max" in row:
        return f"at most {limit_number(row['max'])}{unit}"
    return f"at least {limit_number(row['min'])}{unit}"


# ------------------------------------------------------------------ PNG
PALETTE = [
    (255, 255, 255), (0, 0, 0), (215, 215, 215), (110, 110, 110),
    (31, 100, 190), (200, 40, 40), (30, 140, 60), (230, 120, 10), (140, 90, 180),
]
WHITE, BLACK, GRID, GREY, BLUE, RED, GREEN, ORANGE, PURPLE = range(len(PALETTE))
CORNER_COLOURS = {"typical": BLUE, "slow_cold": GREEN, "fast_hot": RED}

# 5 x 9 glyphs, a base-32 digit a row, top row first
FONT = dict((entry[0], entry[1:]) for entry in """
0EHJLPHE00 14C4444E00 2EH1248V00 3V2421HE00 426AIV2200 5VGU11HE00 668GUHHE00
7V12488800 8EHHEHHE00 9EHHF12C00 AEHHVHHH00 BUHHUHHU00 CEHGGGHE00 DSIHHHIS00
EVGGUGGV00 FVGGUGGG00 GEHGNHHF00 HHHHVHHH00 IE44444E00 J72222IC00 KHIKOKIH00
LGGGGGGV00 MHRLLHHH00 NHHPLJHH00 OEHHHHHE00 PUHHUGGG00 QEHHHLID00 RUHHUKIH00
SFGGE11U00 TV44444400 UHHHHHHE00 VHHHHHA400 WHHHLLLA00 XHHA4AHH00 YHHA444400
ZV1248GV00 a00E1FHF00 bGGMPHHU00 c00EGGHE00 d11DJHHF00 e00EHVGE00 f698S88800
g00FHHF1HE hGGMPHHH00 i40C444E00 j2062222IC kGGIKOKI00 lC44444E00 m00QLLHH00
n00MPHHH00 o00EHHHE00 p00UHHUGGG q00FHHF111 r00MPGGG00 s00EGE1U00 t88S889600
u00HHHJD00 v00HHHA400 w00HHLLA00 x00HA4AH00 y00HHHF1HE z00V248V00 .00000CC00
,00000CC48 -000V00000 +044V44000 (248884200 )842224800 %OP248J300 /01248G000
=00V0V0000 :0CC0CC000 _000000V00 '448000000 |444444400 <248G84200 >842124800
""".split())
GLYPH_WIDTH, GLYPH_HEIGHT, ADVANCE = 5, 9, 6


class Canvas:
    def __init__(self, width, height):
        self.width = width
        self.height = height
        self.pixels = bytearray(width * height)

    def dot(self, x, y, colour, size=1):
        x, y = int(round(x)), int(round(y))
        start = -(size // 2)
        for dy in range(start, start + size):
            for dx in range(start, start + size):
                px, py = x + dx, y + dy
                if 0 <= px < self.width and 0 <= py < self.height:
                    self.pixels[py * self.width + px] = colour

    def fill(self, x0, y0, x1, y1, colour):
        x0, x1 = sorted((int(round(x0)), int(round(x1))))
        y0, y1 = sorted((int(round(y0)), int(round(y1))))
        for y in range(max(0, y0), min(self.height, y1 + 1)):
            for x in range(max(0, x0), min(self.width, x1 + 1)):
                self.pixels[y * self.width + x] = colour

    def line(self, x0, y0, x1, y1, colour, size=1, dash=0):
        steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
        for step in range(steps + 1):
            if dash and (step // dash) % 2:
                continue
            t = step / steps
            self.dot(x0 + (x1 - x0) * t, y0 + (y1 - y0) * t, colour, size)

    def marker(self, x, y, colour, shape, size=9):
        half = size // 2
        if shape == "square":
            self.fill(x - half, y - half, x + half, y + half, colour)
        elif shape == "ring":
            for angle in range(0, 360, 6):
                radians = math.radians(angle)
                self.dot(x + half * math.cos(radians), y + half * math.sin(radians), colour, 2)
        elif shape == "diamond":
            for offset in range(-half, half + 1):
                width = half - abs(offset)
                self.fill(x - width, y + offset, x + width, y + offset, colour)
        else:
            fail(f"unknown marker {shape}")

    def text(self, x, y, string, colour=BLACK, scale=2, anchor="left", vertical=False):
        x, y = int(math.floor(x)), int(math.floor(y))
        length = len(string) * ADVANCE * scale - scale
        if anchor == "centre":
            offset = -(length // 2)
        elif anchor == "right":
            offset = -length
        else:
            offset = 0
        for index, character in enumerate(string):
            glyph = FONT.get(character)
            if glyph is None:
                if character != " ":
                    glyph = "VHHHHHHV0"
                else:
                    continue
            for row, digit in enumerate(glyph):
                bits = int(digit, 32)
                for column in range(GLYPH_WIDTH):
                    if not bits & (1 << (GLYPH_WIDTH - 1 - column)):
                        continue
                    along = offset + (index * ADVANCE + column) * scale
                    across = row * scale
                    for sy in range(scale):
                        for sx in range(scale):
                            if vertical:
                                self.dot(x + across + sy, y - along - sx, colour)
                            else:
                                self.dot(x + along + sx, y + across + sy, colour)

    def png(self, comment):
        raw = bytearray()
        for y in range(self.height):
            raw.append(0)
            raw += self.pixels[y * self.width:(y + 1) * self.width]

        def chunk(kind, data):
            body = kind + data
            return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xffffffff)

        header = struct.pack(">IIBBBBB", self.width, self.height, 8, 3, 0, 0, 0)
        palette = b"".join(bytes(colour) for colour in PALETTE)
        text = b"Comment\0" + comment.encode("latin-1", "replace")
        return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"PLTE", palette)
                + chunk(b"tEXt", text) + chunk(b"IDAT", zlib.compress(bytes(raw), 9)) + chunk(b"IEND", b""))


def nice_step(span, count=5):
    raw = span / count
    power = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 2.5, 5, 10):
        if factor * power >= raw:
            return factor * power
    return 10 * power


def nice_range(values, pad=0.08, zero=False):
    low, high = min(values), max(values)
    if zero:
        low, high = min(low, 0.0), max(high, 0.0)
    if high == low:
        high, low = high + 1, low - 1
    span = high - low
    low, high = (low if zero and low == 0 else low - pad * span), (high if zero and high == 0 else high + pad * span)
    step = nice_step(high - low)
    return math.floor(low / step) * step, math.ceil(high / step) * step, step


def tick_text(value, step):
    if abs(value) < step * 1e-6:
        value = 0.0
    decimals = max(0, -math.floor(math.log10(step) + 1e-9)) if step < 1 else 0
    if step < 1 and abs(step * 10 ** decimals - round(step * 10 ** decimals)) > 1e-6:
        decimals += 1
    return f"{value:.{decimals}f}"


class Axes:
    def __init__(self, canvas, left, top, width, height, xrange, yrange, xlog=False, ylog=False):
        self.canvas = canvas
        self.left, self.top, self.width, self.height = left, top, width, height
        self.xrange, self.yrange = xrange, yrange
        self.xlog, self.ylog = xlog, ylog

    def x(self, value):
        low, high = self.xrange[:2]
        if self.xlog:
            value, low, high = math.log10(value), math.log10(low), math.log10(high)
        return self.left + (value - low) / (high - low) * self.width

    def y(self, value):
        low, high = self.yrange[:2]
        if self.ylog:
            value, low, high = math.log10(value), math.log10(low), math.log10(high)
        return self.top + self.height - (value - low) / (high - low) * self.height

    def ticks(self, axis_range, log):
        low, high, step = axis_range
        if log:
            first, last = math.floor(math.log10(low) + 1e-9), math.ceil(math.log10(high) - 1e-9)
            return [(10.0 ** power, f"{10.0 ** power:g}") for power in range(first, last + 1)]
        count = int(round((high - low) / step))
        return [(low + index * step, tick_text(low + index * step, step)) for index in range(count + 1)]

    def frame(self, xlabel, ylabel, title="", xticks=None):
        canvas = self.canvas
        bottom, right = self.top + self.height, self.left + self.width
        if xticks is None:
            xticks = self.ticks(self.xrange, self.xlog)
            for value, _ in xticks:
                canvas.line(self.x(value), self.top, self.x(value), bottom, GRID)
        for value, _ in self.ticks(self.yrange, self.ylog):
            canvas.line(self.left, self.y(value), right, self.y(value), GRID)
        for value, label in xticks:
            canvas.line(self.x(value), bottom, self.x(value), bottom + 5, BLACK)
            canvas.text(self.x(value), bottom + 9, label, anchor="centre")
        for value, label in self.ticks(self.yrange, self.ylog):
            canvas.line(self.left - 5, self.y(value), self.left, self.y(value), BLACK)
            canvas.text(self.left - 9, self.y(value) - 8, label, anchor="right")
        canvas.line(self.left, self.top, right, self.top, BLACK)
        canvas.line(self.left, bottom, right, bottom, BLACK)
        canvas.line(self.left, self.top, self.left, bottom, BLACK)
        canvas.line(right, self.top, right, bottom, BLACK)
        canvas.text(self.left + self.width / 2, bottom + 34, xlabel, anchor="centre")
        label_x = self.left - 9 - max(len(label) for _, label in self.ticks(self.yrange, self.ylog)) * 12 - 34
        canvas.text(label_x, self.top + self.height / 2, ylabel, anchor="centre", vertical=True)
        if title:
            canvas.text(self.left + self.width / 2, self.top - 24, title, anchor="centre")

    def inside(self, x, y):
        return self.left - 1 <= x <= self.left + self.width + 1 and self.top - 1 <= y <= self.top + self.height + 1

    def polyline(self, points, colour, size=2, dash=0):
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.canvas.line(self.x(xa), self.y(ya), self.x(xb), self.y(yb), colour, size, dash)

    def steps(self, points, colour, size=2):
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.canvas.line(self.x(xa), self.y(ya), self.x(xb), self.y(ya), colour, size)
            self.canvas.line(self.x(xb), self.y(ya), self.x(xb), self.y(yb), colour, size)

    def marker(self, x, y, colour, shape, size=9):
        self.canvas.marker(self.x(x), self.y(y), colour, shape, size)


def legend(canvas, x, y, entries):
    """entries of (label, colour, marker or 'line'), in one row"""
    for label, colour, shape in entries:
        if shape == "line":
            canvas.line(x, y + 8, x + 24, y + 8, colour, 2)
            x += 30
        else:
            canvas.marker(x + 6, y + 8, colour, shape)
            x += 18
        canvas.text(x, y, label)
        x += len(label) * 12 + 26


# ------------------------------------------------------------------ curves
class Curve:
    def __init__(self, name, title):
        self.name = name
        self.title = title
        self.png = None
        self.text = []


def corner_key(corner):
    return CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)


def first_row(path, columns):
    if not os.path.isfile(path):
        fail(f"no table {path}")
    with open(path, encoding="utf-8") as handle:
        header = [name.lower() for name in handle.readline().split()]
        values = handle.readline().split()
    if len(values) != len(header) or not header:
        fail(f"{path}: first row does not match its header")
    result = {}
    for column in columns:
        if column not in header:
            fail(f"{path}: no column {column}")
        try:
            result[column] = float(values[header.index(column)])
        except ValueError:
            fail(f"{path}: {column} is not a number")
    return result


def range_of(parameters):
    return "coarse" if parameters.get("coarse") == "1" else "fine"


def check_range(path, table, name):
    expected = RANGES[name]
    for column, key in (("p_lsb", "lsb"), ("p_fs", "full_scale")):
        if abs(table[column] / expected[key] - 1) > 1e-6:
            fail(f"{path}: {column} is {table[column]:g}, the {name} range has {expected[key]:g}")


def transfer_curve(rows, spec_dir, run):
    curve = Curve("transfer", "Transfer")
    row = rows.get("transfer_error")
    if not row or not row["entries"]:
        curve.text.append("The run holds no transfer runs, so the transfer curve is not drawn.")
        return curve

    points = {"fine": [], "coarse": []}
    for entry in row["entries"]:
        corner, parameters = parse_where(entry["where"])
        folder = run_folder(spec_dir, row["bench"], entry["where"])
        table = first_row(os.path.join(folder, "frames.txt"), ["p_lsb", "p_fs", "p_iin"])
        name = range_of(parameters)
        check_range(folder, table, name)
        log = os.path.join(folder, "post.log")
        figures = read_figures(log)
        ideal = table["p_iin"] / table["p_lsb"]
        points[name].append({
            "corner": corner, "input": table["p_iin"] * 1e9, "ideal": ideal,
            "code": need(figures, "code_f2", log), "corrected": need(figures, "corr_f2", log),
        })

    canvas = Canvas(960, 720)
    canvas.text(480, 10, f"Transfer, {run}: second frame against input", anchor="centre")
    limit_lsb = {}
    if row["unit"] == "% of full scale" and "max" in row:
        for name, spec in RANGES.items():
            limit_lsb[name] = row["max"] / 100 * spec["full_scale"] / spec["lsb"]
    corners = sorted({point["corner"] for name in points for point in points[name]}, key=corner_key)
    for column, name in enumerate(("fine", "coarse")):
        if not points[name]:
            continue
        spec = RANGES[name]
        full = spec["full_scale"] * 1e9
        left = 110 + column * 460
        inputs = [-full, full]
        codes = Axes(canvas, left, 70, 340, 230, nice_range(inputs, 0.02), nice_range([-spec["largest"], spec["largest"]], 0.02))
        codes.frame("input (nA)", "code (LSB)", f"{name} range")
        codes.polyline([(-full, -full * 1e-9 / spec["lsb"]), (full, full * 1e-9 / spec["lsb"])], GREY, 1)
        errors = [point["code"] - point["ideal"] for point in points[name]]
        errors += [point["corrected"] - point["ideal"] for point in points[name]]
        errors += [limit_lsb.get(name, 0), -limit_lsb.get(name, 0)]
        error_axes = Axes(canvas, left, 410, 340, 210, nice_range(inputs, 0.02), nice_range(errors, 0.1, zero=True))
        error_axes.frame("input (nA)", "code - input (LSB)")
        if name in limit_lsb:
            for sign in (1, -1):
                error_axes.polyline([(-full, sign * limit_lsb[name]), (full, sign * limit_lsb[name])], RED, 1, dash=6)
        for point in points[name]:
            colour = CORNER_COLOURS.get(point["corner"], PURPLE)
            shift = (corners.index(point["corner"]) - (len(corners) - 1) / 2) * full * 0.05
            codes.marker(point["input"], point["code"], colour, "square", 7)
            error_axes.marker(point["input"] + shift, point["code"] - point["ideal"], colour, "square", 7)
            error_axes.marker(point["input"] + shift, point["corrected"] - point["ideal"], colour, "ring", 9)
    entries = [(corner, CORNER_COLOURS.get(corner, PURPLE), "square") for corner in corners]
    legend(canvas, 110, 678, entries + [("digital", BLACK, "square"), ("corrected", BLACK, "ring"), ("limit", RED, "line")])
    curve.png = canvas

    fine = [abs(point["code"] - point["ideal"]) for name in points for point in points[name]]
    corrected = [abs(point["corrected"] - point["ideal"]) for name in points for point in points[name]]
    curve.text.append(
        f"The figure gives the code of the second frame (the first valid one) of each run of "
        f"``transfer_error``, {len(row['entries'])} runs at {', '.join(corners)}, against the input "
        f"current, with the DAC at code zero. The upper plots hold the codes and the ideal line, and the "
        f"lower ones the error from the input in LSB, digital (filled) and corrected by the charge state "
        f"at the frame boundaries (rings), with the row's limit of {limit_number(row['max'])} % of full "
        f"scale as dashed lines. The digital error is {number(min(fine))} to {number(max(fine))} LSB and "
        f"the corrected one {number(min(corrected))} to {number(max(corrected))} LSB. Markers of the three "
        f"corners are set slightly apart along the input axis of the lower plots. Source: {row['source']}, "
        f"run {run}.")
    return curve


def read_raw(path):
    """ASCII ngspice raw file: variable names and points"""
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().split("\n")
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        if ":" in lines[index]:
            key, value = lines[index].split(":", 1)
            header[key.strip()] = value.strip()
        index += 1
    if "No. Variables" not in header or "No. Points" not in header:
        fail(f"{path} is not an ASCII raw file")
    if "complex" in header.get("Flags", ""):
        fail(f"{path} holds complex values")
    count, points = int(header["No. Variables"]), int(header["No. Points"])
    names = []
    for line in lines[index + 1:index + 1 + count]:
        parts = line.split()
        if len(parts) < 2:
            fail(f"{path}: garbled variable line {line!r}")
        names.append(parts[1])
    body = lines[index + 1 + count:]
    if not body or body[0].strip() != "Values:":
        fail(f"{path}: no values")
    tokens = " ".join(body[1:]).split()
    if len(tokens) < points * (count + 1):
        fail(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    data = {name: [] for name in names}
    for point in range(points):
        start = point * (count + 1)
        if int(tokens[start]) != point:
            fail(f"{path}: point {point} is numbered {tokens[start]}")
        for offset, name in enumerate(names):
            data[name].append(float(tokens[start + 1 + offset]))
    return names, points, data


def noise_curve(rows, spec_dir, run):
    curve = Curve("noise", "Input noise")
    row = rows.get("noise_fine")
    if not row or not row["entries"]:
        curve.text.append("The run holds no noise runs, so no noise curve is drawn.")
        return curve

    runs = []
    for entry in row["entries"]:
        corner, _ = parse_where(entry["where"])
        folder = run_folder(spec_dir, row["bench"], entry["where"])
        raws = sorted(name for name in os.listdir(folder) if name.endswith(".raw"))
        if not raws:
            fail(f"no raw file in {folder}")
        names, points, data = read_raw(os.path.join(folder, raws[0]))
        if "frequency" not in data or "inoise_spectrum" not in data:
            fail(f"{folder}/{raws[0]} holds no frequency or inoise_spectrum")
        log = os.path.join(folder, "post.log")
        runs.append({"corner": corner, "points": points, "data": data,
                     "figures": read_figures(log), "log": log, "raw": raws[0]})
    runs.sort(key=lambda item: corner_key(item["corner"]))

    if all(item["points"] > 1 for item in runs):
        canvas = Canvas(960, 470)
        canvas.text(480, 10, f"Input-referred noise density, {run}", anchor="centre")
        frequencies = [f for item in runs for f in item["data"]["frequency"]]
        densities = [1e15 * d for item in runs for d in item["data"]["inoise_spectrum"]]
        low, high = min(frequencies), max(frequencies)
        dlow, dhigh = 10 ** math.floor(math.log10(min(densities))), 10 ** math.ceil(math.log10(max(densities)))
        axes = Axes(canvas, 130, 60, 780, 320, (low, high, 0), (dlow, dhigh, 0), xlog=True, ylog=True)
        axes.frame("frequency (Hz)", "density (fA/sqrt(Hz))")
        for item in runs:
            pairs = list(zip(item["data"]["frequency"], (1e15 * d for d in item["data"]["inoise_spectrum"])))
            axes.polyline(pairs, CORNER_COLOURS.get(item["corner"], PURPLE))
        legend(canvas, 130, 435, [(item["corner"], CORNER_COLOURS.get(item["corner"], PURPLE), "line") for item in runs])
        curve.png = canvas
        curve.text.append(
            f"The figure gives the input-referred current noise density of the fine range at each corner, "
            f"as written by the noise bench. Source: {row['source']}, run {run}.")
        return curve

    # one frequency: the breakdown by block
    blocks = None
    for item in runs:
        names = [name[:-3] for name in item["figures"] if name.endswith("_fa")]
        if not names:
            fail(f"{item['log']} gives no block densities")
        if blocks is None:
            blocks = names
        elif names != blocks:
            fail(f"{item['log']} gives other blocks than {runs[0]['log']}")
        total = 1e15 * item["data"]["inoise_spectrum"][0]
        summed = math.sqrt(sum(item["figures"][name + "_fa"] ** 2 for name in blocks))
        if abs(summed / total - 1) > 0.02:
            fail(f"{item['log']}: the blocks add up to {summed:.1f} fA/rtHz, the raw file gives {total:.1f}")
        item["total"] = total
    frequency = runs[0]["data"]["frequency"][0]

    hertz = f"{frequency / 1000:g} kHz" if frequency >= 1000 else f"{frequency:g} Hz"
    canvas = Canvas(960, 470)
    canvas.text(480, 10, f"Input noise density at {hertz} by block, {run}", anchor="centre")
    groups = blocks + ["total"]
    heights = [item["figures"][name + "_fa"] for item in runs for name in blocks] + [item["total"] for item in runs]
    axes = Axes(canvas, 120, 60, 820, 320, (0, len(groups), 1), nice_range(heights, 0.05, zero=True))
    short = {"counter amplifier": "counter amp"}
    ticks = [(index + 0.5, short.get(BLOCK_NAMES.get("fscv_" + name, name), BLOCK_NAMES.get("fscv_" + name, name)))
             for index, name in enumerate(groups)]
    axes.frame("", "density (fA/sqrt(Hz))", xticks=ticks)
    width = 0.8 / len(runs)
    for position, item in enumerate(runs):
        colour = CORNER_COLOURS.get(item["corner"], PURPLE)
        for index, name in enumerate(groups):
            value = item["total"] if name == "total" else item["figures"][name + "_fa"]
            x0 = index + 0.1 + position * width
            canvas.fill(axes.x(x0), axes.y(value), axes.x(x0 + width) - 2, axes.y(0), colour)
    legend(canvas, 120, 435, [(item["corner"], CORNER_COLOURS.get(item["corner"], PURPLE), "square") for item in runs])
    curve.png = canvas
    totals = ", ".join(f"{item['total']:.0f}" for item in runs)
    largest = max(blocks, key=lambda name: runs[0]["figures"][name + "_fa"])
    curve.text.append(
        f"The noise bench writes its raw file ({runs[0]['raw']}) at {hertz} alone, so the run "
        f"holds no noise spectrum and no density curve is drawn. The figure gives instead the "
        f"input-referred density at {hertz} of the fine range, source array, split by block "
        f"(tools/noise_share.tcl), at {', '.join(item['corner'] for item in runs)}. The totals are "
        f"{totals} fA/√Hz, and the {BLOCK_NAMES.get('fscv_' + largest, largest)} gives the largest share. "
        f"Source: {row['source']}, run {run}.")
    curve.text.append(
        "For a density curve the bench must write the spectrum of its 1 Hz to 5 kHz analysis as well, "
        "for example ``setplot noise1`` and ``write noise_spectrum.raw frequency inoise_spectrum`` after "
        "the source-array ``noise`` line, in ASCII.")
    return curve


def dnl_curve(rows, spec_dir, run):
    curve = Curve("dac_dnl", "DAC differential non-linearity")
    series = []
    for name, colour, shape in (("dac_dnl_source", BLUE, "square"), ("dac_dnl_sink", RED, "ring")):
        row = rows.get(name)
        if not row or not row["entries"]:
            continue
        key = row["figure"].split(".", 1)[1]
        points = []
        for entry in row["entries"]:
            match = re.search(r"sample (\d+)", entry["where"])
            if not match:
                fail(f"{name} at {entry['where']} is not a mismatch sample")
            log = os.path.join(run_folder(spec_dir, row["bench"], entry["where"]), "run.log")
            value = need(read_figures(log), key, log)
            if abs(value - entry["value"]) > 1e-6 * max(abs(value), 1e-9):
                fail(f"{log}: {key} = {value}, values.csv has {entry['value']}")
            points.append((int(match.group(1)), value))
        series.append((row, sorted(points), colour, shape))
    if not series:
        curve.text.append("The run holds no DAC runs, so no DNL curve is drawn.")
        return curve

    samples = [sample for _, points, _, _ in series for sample, _ in points]
    values = [value for _, points, _, _ in series for _, value in points]
    canvas = Canvas(960, 440)
    canvas.text(480, 10, f"Worst DNL of each mismatch sample, {run}", anchor="centre")
    axes = Axes(canvas, 130, 60, 780, 280, (0, 5 * math.ceil((max(samples) + 1) / 5), 5), nice_range(values, 0.05, zero=True))
    axes.frame("mismatch sample", "worst |DNL| (LSB)")
    for _, points, colour, shape in series:
        for sample, value in points:
            axes.marker(sample, value, colour, shape)
    legend(canvas, 130, 405, [(row["name"].replace("dac_dnl_", "") + " array", colour, shape)
                              for row, _, colour, shape in series])
    curve.png = canvas

    limits = " and ".join(sorted({limit_number(row["max"]) for row, _, _, _ in series}))
    worst_text = ", ".join(f"{number(max(v for _, v in points))} LSB ({row['name'].replace('dac_dnl_', '')})"
                           for row, points, _, _ in series)
    curve.text.append(
        f"The DAC bench sweeps each array over codes 0 to 31 and prints only the worst \\|DNL\\| of the sweep, "
        f"so the figure gives that worst value for each of the {len(set(samples))} fixed-seed mismatch "
        f"samples, against a limit of {limits} LSB. The worst are {worst_text}. "
        f"Source: {series[0][0]['source']}, run {run}.")
    curve.text.append(
        "For DNL against code the bench must print the 31 steps of each sweep, for example ``print dnl`` "
        "(or one ``dnl_source_code_N = value`` line a code) after each ``let dnl`` line of the DAC bench.")
    return curve


def decode_scan(folder):
    path = os.path.join(folder, "frames.txt")
    if not os.path.isfile(path):
        fail(f"no table {path}")
    with open(path, encoding="utf-8") as handle:
        header = [name.lower() for name in handle.readline().split()]
        wanted = ["time", "vdd_s", "p_t0", "p_nfr"] + [f"d{bit}" for bit in range(9)]
        for name in wanted:
            if name not in header:
                fail(f"{path}: no column {name}")
        index = {name: header.index(name) for name in wanted}
        trace, reads = [], []
        read_times = None
        threshold = None
        previous = None
        for number_, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                fail(f"{path}:{number_}: {len(fields)} values, the header has {len(header)}")
            try:
                time = float(fields[index["time"]])
                if threshold is None:
                    threshold = float(fields[index["vdd_s"]]) / 2
                    t0, frame = float(fields[index["p_t0"]]), float(fields[index["p_nfr"]]) * TCLK
                    read_times = [t0 + k * frame + TCLK / 2 for k in range(1, 64)]
                bits = [float(fields[index[f"d{bit}"]]) > threshold for bit in range(9)]
            except ValueError:
                fail(f"{path}:{number_}: not a number")
            magnitude = sum(1 << bit for bit in range(8) if bits[bit])
            word = magnitude if bits[8] else -magnitude
            if word != previous:
                trace.append((time, word))
                previous = word
            while read_times and time >= read_times[0]:
                reads.append((read_times.pop(0), word))
    if not trace:
        fail(f"{path} has no data")
    trace.append((time, previous))
    return trace, reads


def scan_curve(rows, spec_dir, run):
    curve = Curve("scan", "Frame codes of a scan")
    row = rows.get("main_corners")
    if not row or not row["entries"]:
        curve.text.append("The run holds no scan runs, so no frame codes are drawn.")
        return curve

    runs = {"fine": [], "coarse": []}
    for entry in row["entries"]:
        corner, parameters = parse_where(entry["where"])
        folder = run_folder(spec_dir, row["bench"], entry["where"])
        log = os.path.join(folder, "post.log")
        figures = read_figures(log)
        count = 0
        while f"code_f{count + 1}" in figures:
            count += 1
        if count < 2:
            fail(f"{log} gives fewer than two frame codes")
        trace, reads = decode_scan(folder)
        if len(reads) < count:
            fail(f"{folder}/frames.txt ends before frame {count}")
        for k in range(count):
            if reads[k][1] != figures[f"code_f{k + 1}"]:
                fail(f"{folder}/frames.txt reads {reads[k][1]} in frame {k + 1}, post.log {figures[f'code_f{k + 1}']:g}")
        corrected = [(reads[k][0], figures[f"corr_f{k + 1}"]) for k in range(1, count) if f"corr_f{k + 1}" in figures]
        runs[range_of(parameters)].append({
            "corner": corner, "trace": trace, "reads": reads[:count], "corrected": corrected,
            "step": need(figures, "da_code", log), "applied": need(figures, "da_applied_na", log),
            "read": need(figures, "da_read_na", log),
        })

    canvas = Canvas(960, 500)
    canvas.text(480, 10, f"Output word during the scans, {run}", anchor="centre")
    corners = []
    for column, name in enumerate(("fine", "coarse")):
        items = sorted(runs[name], key=lambda item: corner_key(item["corner"]))
        if not items:
            continue
        times = [1e6 * t for item in items for t, _ in item["trace"]]
        codes = [w for item in items for _, w in item["trace"]] + [c for item in items for _, c in item["corrected"]]
        axes = Axes(canvas, 120 + column * 460, 70, 330, 300, nice_range(times, 0), nice_range(codes, 0.05, zero=True))
        axes.frame("time (us)", "dout (LSB)", f"{name} range")
        for item in items:
            colour = CORNER_COLOURS.get(item["corner"], PURPLE)
            axes.steps([(1e6 * t, w) for t, w in item["trace"]], colour)
            for t, w in item["reads"]:
                axes.marker(1e6 * t, w, colour, "square", 7)
            for t, c in item["corrected"]:
                axes.marker(1e6 * t, c, colour, "ring", 11)
            if item["corner"] not in corners:
                corners.append(item["corner"])
    corners.sort(key=corner_key)
    legend(canvas, 120, 455, [(corner, CORNER_COLOURS.get(corner, PURPLE), "line") for corner in corners]
           + [("read", BLACK, "square"), ("corrected", BLACK, "ring")])
    curve.png = canvas

    lines = []
    for name in ("fine", "coarse"):
        for item in sorted(runs[name], key=lambda item: corner_key(item["corner"])):
            codes = ", ".join(f"{w}" for _, w in item["reads"])
            lines.append(f"{name} at {item['corner']}: frames {codes}, step {item['step']:g} LSB, "
                         f"{item['read']:g} nA read for {item['applied']:g} nA")
    curve.text.append(
        f"The figure gives dout as decoded from each scan run of ``main_corners`` (frames.txt, "
        f"sign and magnitude), from reset to the end of the third frame. Squares mark the word read "
        f"half a clock after each frame boundary, and rings the code corrected by the charge state at "
        f"the frame boundaries. The first frame follows the hold and is not a reading. The dopamine step "
        f"is applied in the third frame and read as the difference of frames 3 and 2. "
        f"Source: {row['source']}, run {run}.")
    curve.text.append("The frame codes are the following.")
    curve.text.append("\n".join(f"- {line}" for line in lines))
    return curve


# ------------------------------------------------------------------ document
def escape(text):
    text = text.replace("\\", "\\\\").replace("*", "\\*").replace("|", "\\|")
    text = re.sub(r"`([^`]+)`", r"``\1``", text)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def title(text, mark, over=False):
    rule = mark * len(text)
    return ([rule] if over else []) + [text, rule, ""]


def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            cell = str(cell) if str(cell) else " "
            parts = cell.split("\n")
            lines.append(("   * - " if index == 0 else "     - ") + parts[0])
            lines += ["       " + part if part else "" for part in parts[1:]]
    return lines + [""]


def paragraph(text):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 78:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + ([line] if line else []) + [""]


DESCRIPTION = [
    "kirtle-fscv is the readout channel of one electrode of a fast-scan cyclic voltammetry probe for "
    "dopamine, designed at transistor level in SKY130 (sky130A). A two-stage counter amplifier holds the "
    "reference electrode on the scan voltage. During the redox windows a 5-bit DAC, a source array on vdd3 "
    "and a sink array, subtracts most of the electrode's background current at the working electrode, "
    "node X. A recycling folded-cascode integrator and a latch comparator convert the residual current as "
    "a charge-balancing dual-slope converter. A cascoded bias bank derives every current from one 1 uA "
    "reference, and the conversion control is synthesisable SystemVerilog. The dynamic background "
    "subtraction follows \"Heterogeneous Integrated CMOS-Graphene Sensor Array for Dopamine Detection\" "
    "(ISSCC, paper 15.7), section on the readout architecture.",
]

BLOCKS = [
    ("fscv_ca", "cells/fscv_ca.spice", "complementary-input two-stage Miller counter amplifier on vdd3"),
    ("fscv_dac", "cells/fscv_dac.spice",
     "5-bit cascoded source (vdd3) and sink arrays, 80 nA a step, steered to X or to the dump node"),
    ("fscv_int", "cells/fscv_int.spice", "recycling folded-cascode integrator, Cint 20 pF, hold switches"),
    ("fscv_cmp", "cells/fscv_cmp.spice", "preamplifier with hysteresis in its loads, latch and SR latch"),
    ("fscv_bias", "cells/fscv_bias.spice",
     "unit-ratio bias bank, VCM and Vth divider, dump buffer, de-integration references"),
    ("fscv_afe", "cells/fscv_afe.spice", "the five blocks with estimated wire loads"),
    ("fscv_ctrl", "rtl/fscv_ctrl.sv", "frame counter, phases A and B, windows, sign and count, valid and ovr"),
]

PINS = [
    ("vdd", "supply", "1.8 V core supply"),
    ("vdd3", "supply", "3.3 V supply of the counter amplifier and the DAC's source array"),
    ("vss", "ground", "ground"),
    ("we", "analog", "working electrode, node X, held at VCM by the integrator"),
    ("re", "analog in", "reference electrode, sensed by the counter amplifier"),
    ("ce", "analog out", "counter electrode, driven by the counter amplifier"),
    ("vset", "analog in", "scan setpoint, driven as vcm - vtri so that the triangle is applied against the vcm "
                          "pin. The noise, transfer and recovery figures hold only so."),
    ("vcm", "analog out", "7/9 of vdd behind about 1 MOhm, to be sensed without load by the setpoint's "
                          "reference"),
    ("iref", "analog in", "1 uA reference current into the pin"),
    ("clk", "in", "2.56 MHz conversion clock (390.625 ns)"),
    ("rst_n", "in", "reset, active low, released through a two-flop synchroniser"),
    ("coarse", "in", "range select. It switches the de-integration references at once, so the host changes "
                     "it only in a frame's last cycle. fscv_ctrl takes it for the count at the next boundary."),
    ("win_ox, win_red", "in", "oxidation and reduction windows, taken at a frame boundary"),
    ("code_ox[4:0], code_red[4:0]", "in", "subtraction codes of the source and sink arrays"),
    ("dout[8:0]", "out", "code of the last frame, sign (dout[8], high for current into X) and magnitude"),
    ("valid", "out", "one clock high at a frame boundary whose code is a reading. The frame after a "
                     "first frame that saturated carries its excess charge, so its code is not a reading."),
    ("ovr", "out", "the last frame saturated"),
    ("hold", "out", "the channel holds X on the follower"),
]


def range_table():
    rows = []
    for name, spec in RANGES.items():
        rows.append([name, f"{spec['reference'] * 1e9:g} nA", f"{spec['cycles']}",
                     f"{2 * spec['cycles'] * TCLK * 1e6:g} us",
                     f"{spec['lsb'] * 1e12:g} pA" if spec["lsb"] < 1e-9 else f"{spec['lsb'] * 1e9:.4g} nA",
                     f"{spec['full_scale'] * 1e9:g} nA", f"-{spec['largest']} to +{spec['largest']}"])
    return list_table([10, 14, 14, 12, 14, 14, 16],
                      ["range", "de-integration reference", "cycles a phase (N)", "frame", "LSB",
                       "full scale", "code"], rows)


def row_table(rows, run):
    table = []
    for row in rows:
        about = escape(row["about"])
        name = f"``{row['name']}``" + (f"\n\n{about}" if about else "")
        if "worst" in row:
            unit = f" {row['unit']}" if row["unit"] else ""
            cases = len(row["entries"])
            if cases > 1 and len(row["where"]) == cases:
                where = f"all {cases} cases"
            else:
                where = "; ".join(row["where"]) + (f" (of {cases})" if cases > 1 else "")
            table.append([name, limit_text(row), number(row["worst"]) + unit, where, row["source"],
                          row["status"], run])
        else:
            table.append([name, limit_text(row), "", "", row["source"], row["status"], ""])
    return list_table([30, 12, 11, 17, 12, 9, 9],
                      ["row", "limit", "worst", "at", "source", "status", "run"], table)


def open_table(rows):
    table = [[f"``{row['name']}``", row["status"], escape(row["pending"])] for row in rows if row["pending"]]
    return list_table([22, 12, 66], ["row", "status", "reason on the pending list"], table)


def document(config, rows, curves, pending, report, run, script, layout_image):
    spec = [row for row in rows if row["kind"] == "spec"]
    own = [row for row in rows if row["kind"] == "own"]
    row_keys = {f"{config['name']}:spec:{row['name']}" for row in rows}
    other = [(key, reason) for key, reason in pending.items() if key not in row_keys]

    lines = [f".. Generated by {script} from the sign-off run {run} ({config['name']}).",
             "   Edit the script and run make datasheet, not this file.", ""]
    lines += title("kirtle-fscv datasheet", "=", over=True)

    lines += title("1 Description", "=")
    for text in DESCRIPTION:
        lines += paragraph(text)
    lines += paragraph("The channel is made of the blocks in the table below. fscv_afe is the analog "
                       "top level, and fscv_ctrl runs beside it as logic.")
    lines += list_table([14, 26, 60], ["block", "file", "function"],
                        [[name, path, text] for name, path, text in BLOCKS])

    lines += title("2 Pins", "=")
    lines += paragraph("The pins of the channel, fscv_afe with fscv_ctrl, are listed in the table below.")
    lines += list_table([26, 12, 62], ["pin", "direction", "function"], [list(pin) for pin in PINS])

    lines += title("3 Ranges and modes", "=")
    lines += paragraph(
        "A frame has two phases of N cycles of the clock. Phase A integrates the residual current at X, "
        "and the comparator's decision at its end gives the sign. In each cycle of phase B the "
        "de-integration reference is steered to X while the integrator output is still on the input side "
        "of the threshold, and the code is the number of such cycles, so the input is Iref k / 2N. The "
        "integrator is never reset, and the residue of a frame is carried into the next. The two ranges "
        "are given in the table below.")
    lines += range_table()
    lines += paragraph(
        "win_ox, win_red and both codes are taken at a frame boundary. coarse switches the de-integration "
        "references at once and is taken by fscv_ctrl for the count at the next boundary, so the host "
        "changes it only in the last cycle of a frame. While win_ox is set, the "
        "source array drives code_ox steps of 80 nA into X (phi_s1), and while win_red is set, the sink "
        "array draws code_red steps from X (phi_s2). Code 31 is 2.48 uA. At a boundary dout takes the "
        "frame's sign and count, ovr is set when the count saturated, and valid rises for one clock unless "
        "the frame is the first after reset, after a hold or after a change of range.")
    lines += paragraph(
        "Outside both windows, and for one frame after a saturated frame, the channel holds. The follower "
        "drives X from the integrator output and Cint's plate sits at Vth, so the background charge is not "
        "integrated. A window taken after a hold steers its DAC code to X at once, while the follower still "
        "holds it, and the next frame starts 104 cycles (fine) or 40 cycles (coarse) after that boundary, so "
        "the frame grid restarts there. Hold stays on for the first 24 cycles of that frame, so that it "
        "leaves the electrode's double layer where a converting frame does. That frame is not a reading, "
        "and a saturated count in it does not hold the channel, so its excess charge is carried into the next "
        "frame, whose code the host discards although valid rises. After reset the logic takes coarse and the "
        "windows at the first frame boundary, three clock edges after rst_n rises.")
    lines += paragraph("Every row is simulated at the corners of the table below, unless its own "
                       "corner list says otherwise.")
    corner_rows = []
    for corner in config["corners"]:
        extra = ", ".join(f"{key} {value:g} V" for key, value in corner.get("params", {}).items())
        corner_rows.append([corner["name"], corner.get("process", ""), f"{corner.get('vdd', '')} V",
                            extra, f"{corner.get('temp', '')} C",
                            f"{corner.get('res', 'typical')}, {corner.get('cap', 'typical')}"])
    lines += list_table([18, 12, 12, 18, 12, 28], ["corner", "process", "vdd", "other supply",
                                                    "temperature", "resistors, capacitors"], corner_rows)

    lines += title("4 Specification", "=")
    lines += paragraph(
        f"The table below gives every row of the specification with its worst figure in the sign-off run "
        f"{run}, the case or corner where it occurs and the number of cases run. The run ended in SIGNOFF "
        f"{report['verdict']} for {config['name']}. The whole-channel benches, the noise bench among them, "
        f"drive vset as vcm - vtri through 1 kOhm, and the noise, transfer and recovery figures hold only "
        f"for a setpoint driven so. Every channel run takes the DAC from its drawn layout "
        f"(Magic's extraction with its parallel fingers merged) and the other blocks from their "
        f"schematics, and the source column gives what each row simulates. A stretch row is printed and "
        f"gates nothing. A row marked open has no figure in the run.")
    lines += row_table(spec, run)
    open_spec = [row for row in spec if row["pending"]]
    if open_spec:
        lines += paragraph("The rows of the specification on the pending list are given below with "
                           "their reasons.")
        lines += open_table(open_spec)

    lines += title("5 Design rows", "=")
    lines += paragraph(
        f"The design's own rows hold the blocks and the channel to the margins that the specification "
        f"rows rely on. Their figures come from the same run, {run}, and are given in the table below.")
    lines += row_table(own, run)
    open_own = [row for row in own if row["pending"]]
    if open_own:
        lines += paragraph("The design rows on the pending list are given below with their reasons.")
        lines += open_table(open_own)

    if other:
        lines += title("6 Other open items", "=")
        lines += paragraph("The pending list also holds the items below, which are not rows of the run.")
        lines += list_table([26, 74], ["item", "reason"], [[f"``{key}``", escape(reason)] for key, reason in other])

    number_ = 7 if other else 6
    lines += title(f"{number_} Curves", "=")
    lines += paragraph(f"The curves below are drawn from the run folders of {run}.")
    for index, curve in enumerate(curves, 1):
        lines += title(f"{number_}.{index} {curve.title}", "-")
        if curve.png is not None:
            lines += [f".. figure:: datasheet_{curve.name}.png", f"   :alt: {curve.title}", ""]
        for text in curve.text:
            lines += (text.split("\n") + [""]) if text.startswith("- ") else paragraph(text)
    lines += title(f"{number_}.{len(curves) + 1} DAC layout", "-")
    if layout_image:
        lines += [".. figure:: fscv_dac_layout.png", "   :alt: DAC layout", ""]
        lines += paragraph(
            "The picture shows the DAC as drawn by layout/fscv_dac.tcl, from the GDS of make layout "
            "(tools/plot_layout.py). Each array is one row of unit stripes placed common-centroid about "
            "the centre unit, with dummy stripes at both ends, and the switches and level shifters of each "
            "bit sit in a slice above their array.")
    else:
        lines += paragraph("The picture of the DAC layout is not in the output folder; make layout-png "
                           "draws it.")
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------ README check
def readme_table(path):
    if not os.path.isfile(path):
        fail(f"no file {path}")
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().split("\n")
    start = next((index for index, line in enumerate(lines) if re.match(r"^##\s+2\s", line)), None)
    if start is None:
        fail(f"{path} has no section 2")
    index = start + 1
    while index < len(lines) and not lines[index].startswith("|"):
        if lines[index].startswith("## "):
            fail(f"{path}: section 2 has no table")
        index += 1
    table = []
    while index < len(lines) and lines[index].startswith("|"):
        table.append([cell.strip() for cell in lines[index].strip().strip("|").split("|")])
        index += 1
    if len(table) < 3:
        fail(f"{path}: the results table is empty")
    header = [cell.lower() for cell in table[0]]
    for column in ("row", "limit", "value", "source", "run"):
        if column not in header:
            fail(f"{path}: the results table has no column {column}")
    entries = []
    for cells in table[2:]:
        if len(cells) != len(header):
            fail(f"{path}: a table line of {len(cells)} cells, the header has {len(header)}")
        entries.append(dict(zip(header, cells)))
    return entries


NUMBER = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?![\w.])")


def readme_figures(text, unit):
    """numbers of a cell that carry the unit, with their decimals"""
    found = list(NUMBER.finditer(text))
    units = [None] * len(found)
    for index in range(len(found) - 1, -1, -1):
        end = found[index].end()
        if index + 1 < len(found):
            gap = text[end:found[index + 1].start()]
            if re.fullmatch(r"\s*(,|to|and)\s*", gap):
                units[index] = units[index + 1]
                continue
        match = re.match(r"\s*(%|[A-Za-z]+)", text[end:])
        units[index] = match.group(1) if match else None
    token = unit.split()[0] if unit else None
    figures = []
    for match, found_unit in zip(found, units):
        if token is None or found_unit == token:
            digits = match.group(0).lstrip("+-")
            decimals = len(digits.split(".")[1]) if "." in digits else 0
            figures.append((float(match.group(0)), decimals))
    return figures


def agrees(figure, value):
    written, decimals = figure
    return abs(written - value) <= 0.5 * 10 ** -decimals * (1 + 1e-9) + 1e-12


def check_readme(path, rows, run):
    by_name = {row["name"]: row for row in rows}
    problems, named = [], set()
    for entry in readme_table(path):
        names = re.findall(r"[a-z][a-z0-9_]*", entry["row"].split("(")[0])
        known = [name for name in names if name in by_name]
        if not known:
            print(f"readme: {entry['row']!r} is not a row of this run, not checked")
            continue
        if len(known) != len(names):
            problems.append(f"{entry['row']!r} names rows that are not in the configuration")
            continue
        named.update(known)
        label = ", ".join(known)
        if entry["run"] != run:
            problems.append(f"{label}: run {entry['run']!r}, the datasheet is of {run!r}")
        measured = [by_name[name] for name in known]
        missing = [row["name"] for row in measured if "worst" not in row]
        if missing:
            problems.append(f"{label}: the table gives figures, the run has none for {', '.join(missing)}")
            continue

        figures = readme_figures(entry["value"], measured[0]["unit"])
        if not figures:
            problems.append(f"{label}: no figure in {measured[0]['unit'] or 'no unit'} in {entry['value']!r}")
        values = [item["value"] for row in measured for item in row["entries"]]
        for figure in figures:
            if not any(agrees(figure, value) for value in values):
                problems.append(f"{label}: {figure[0]:g} is no figure of the run")
        if len(measured) > 1 and len(figures) == len(measured):
            for figure, row in zip(figures, measured):
                if not agrees(figure, row["worst"]):
                    problems.append(f"{row['name']}: {figure[0]:g} in its place, the worst is {number(row['worst'])}")
        corners = re.search(r"\(([a-z_]+(?:, [a-z_]+)+)\)", entry["value"])
        if corners and len(measured) == 1:
            names = corners.group(1).split(", ")
            by_corner = {parse_where(item["where"])[0]: item["value"] for item in measured[0]["entries"]}
            if len(names) == len(figures) and len(by_corner) == len(measured[0]["entries"]) \
                    and all(name in by_corner for name in names):
                for figure, name in zip(figures, names):
                    if not agrees(figure, by_corner[name]):
                        problems.append(f"{measured[0]['name']}: {figure[0]:g} at {name}, the run gives "
                                        f"{number(by_corner[name])}")
        for row in measured:
            if not any(agrees(figure, row["worst"]) for figure in figures):
                problems.append(f"{row['name']}: worst {number(row['worst'])} is not in {entry['value']!r}")
            limit_figures = readme_figures(entry["limit"], None)
            for key in ("min", "max"):
                if key in row and not any(agrees(figure, row[key]) for figure in limit_figures):
                    problems.append(f"{row['name']}: limit {limit_number(row[key])} is not in {entry['limit']!r}")
            if entry["source"] != row["source"]:
                problems.append(f"{row['name']}: source {entry['source']!r}, the datasheet has {row['source']!r}")
            flagged = "pending" in entry["value"].lower()
            if row["status"].startswith("unmet") and not flagged:
                problems.append(f"{row['name']} is unmet, the table does not mark it pending")
            if row["status"] == "met" and flagged:
                problems.append(f"{row['name']} is met, the table marks it pending")

    for row in rows:
        if row["kind"] == "spec" and "worst" in row and not row["stretch"] and row["name"] not in named:
            problems.append(f"{row['name']} has a figure in the run and is not in the table")
    return problems


# ------------------------------------------------------------------ main
def main(argv):
    parser = argparse.ArgumentParser(description="datasheet of a sign-off run")
    parser.add_argument("--run-dir", required=True, help="sign-off folder of the run, holding CONFIG/")
    parser.add_argument("--run", required=True, help="name of the run, for example \"CI 5b7b381\"")
    parser.add_argument("--config", default="signoff/fscv.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="doc", help="folder of datasheet.rst and its PNGs")
    parser.add_argument("--check-readme", metavar="README", help="compare README's results table, write nothing")
    args = parser.parse_args(argv)

    try:
        config = read_config(args.config)
        result_dir = os.path.join(args.run_dir, config["name"])
        spec_dir = os.path.join(result_dir, "spec")
        report = read_report(os.path.join(result_dir, "report.json"))
        if report.get("name") != config["name"]:
            fail(f"report.json is of {report.get('name')!r}, the configuration is {config['name']!r}")
        values = read_values(os.path.join(spec_dir, "values.csv"), config["rows"])
        pending = read_pending(args.pending)
        rows = evaluate(config, values, pending, report, spec_dir)

        if args.check_readme:
            problems = check_readme(args.check_readme, rows, args.run)
            for problem in problems:
                print(f"readme: {problem}")
            if problems:
                print(f"readme: {len(problems)} disagreements with {args.run}")
                return 1
            print(f"readme: results table agrees with {args.run}")
            return 0

        by_name = {row["name"]: row for row in rows}
        curves = [transfer_curve(by_name, spec_dir, args.run), noise_curve(by_name, spec_dir, args.run),
                  dnl_curve(by_name, spec_dir, args.run), scan_curve(by_name, spec_dir, args.run)]
        script = "tools/datasheet.py"
        comment = f"Generated by {script} from the sign-off run {args.run}"
        images = {f"datasheet_{curve.name}.png": curve.png.png(comment) for curve in curves if curve.png}
        layout_image = os.path.isfile(os.path.join(args.out, "fscv_dac_layout.png"))
        text = document(config, rows, curves, pending, report, args.run, script, layout_image)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    for name, data in images.items():
        with open(os.path.join(args.out, name), "wb") as handle:
            handle.write(data)
        print(f"{os.path.join(args.out, name)}: {len(data)} bytes")
    with open(os.path.join(args.out, "datasheet.rst"), "w", encoding="utf-8") as handle:
        handle.write(text)
    drawn = [curve.name for curve in curves if curve.png]
    print(f"{os.path.join(args.out, 'datasheet.rst')}: {len(rows)} rows, curves {', '.join(drawn) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
