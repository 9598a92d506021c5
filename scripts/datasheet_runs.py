"""Readers of the runs behind the datasheet: sign-off values, bench logs, netlists and the drawn cells."""
import csv
import glob
import hashlib
import io
import json
import math
import os
import re
import tomllib

import numpy as np

CORNERS = ("typical", "slow_cold", "fast_hot")
CODES = 64
MID_CODE = 32


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what}: not a finite number: {text!r}")
    return value


def check_log(text, path):
    if "Error" in text or "aborted" in text:
        raise ValueError(f"{path}: ngspice reported an error")


def read_text(path):
    with open(path) as handle:
        return handle.read()


# bench logs

def read_measure(text, name):
    """One 'name = value' line, as echo or meas print it (meas adds from=, to= or at=)."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)(?:\s+(?:from|to|at|targ|trig)=.*)?$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"{name}: expected one line, found {len(found)}")
    return number(found[0], name)


def read_trim_codes(text):
    """Input-referred offset in mV at every code, from the 'code N offset' lines of trim_codes.sp."""
    offsets = {}
    for line in text.splitlines():
        if not line.startswith("code "):
            continue
        fields = line.split()
        if len(fields) != 3 or not fields[1].isdigit():
            raise ValueError(f"unparsed code line: {line!r}")
        code = int(fields[1])
        if code in offsets:
            raise ValueError(f"code {code} printed twice")
        offsets[code] = number(fields[2], f"offset at code {code}")
    if sorted(offsets) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(offsets))
        raise ValueError(f"codes missing from the trim sweep: {missing}")
    return np.array([offsets[code] for code in range(CODES)])


def trim_figures(offsets):
    """Spans about the mid code (as the trim bench measures them) and the least and largest step."""
    steps = np.diff(offsets)
    low = abs(offsets[MID_CODE] - offsets[0])
    high = abs(offsets[-1] - offsets[MID_CODE])
    return {
        "span_low_mv": low,
        "span_high_mv": high,
        "span_mv": min(low, high),
        "step_min_mv": float(np.min(np.abs(steps))),
        "step_max_mv": float(np.max(np.abs(steps))),
        "monotonic": bool(np.all(steps > 0) or np.all(steps < 0)),
    }


def point_key(value):
    return round(value * 1e9)


def error_grid(rows):
    """Signed error (%) over iin1 (columns) and the (iin2, iin3) pairs (rows) of the gain bench's points."""
    currents = sorted({point_key(row[0]) for row in rows})
    pairs = sorted({(point_key(row[1]), point_key(row[2])) for row in rows}, key=lambda pair: (pair[1], pair[0]))
    grid = np.full((len(pairs), len(currents)), np.nan)
    for row in rows:
        place = pairs.index((point_key(row[1]), point_key(row[2]))), currents.index(point_key(row[0]))
        if not np.isnan(grid[place]):
            raise ValueError(f"point {row[:3]} printed twice")
        grid[place] = row[4]
    if np.isnan(grid).any():
        raise ValueError(f"{int(np.isnan(grid).sum())} points of the grid are missing")
    iin1 = np.array(currents) * 1e-9
    return iin1, [(iin2 * 1e-9, iin3 * 1e-9) for iin2, iin3 in pairs], grid


def read_mismatch(folder, samples, corner="typical"):
    """Rows (sample, error before %, error after %, final code) from each sample's log of the mismatch bench."""
    runs = {}
    for path in glob.glob(os.path.join(folder, f"{corner}_sample_*")):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", os.path.basename(path))
        if match:
            runs[int(match.group(1))] = os.path.join(path, "run.log")
    if sorted(runs) != list(range(1, samples + 1)):
        raise ValueError(f"{folder}: expected samples 1 to {samples}, found {sorted(runs)}")
    rows = []
    for sample in sorted(runs):
        text = read_text(runs[sample])
        check_log(text, runs[sample])
        rows.append([sample, read_measure(text, "ugain_err_raw_pct"), read_measure(text, "ugain_err_cal_pct"),
                     read_measure(text, "final_code")])
    return np.array(rows)


def sigma(values):
    return float(np.std(values, ddof=1))


def pick_samples(errors):
    """The samples of the largest |error| and of the lower median |error|, from {sample: error}. Samples of
    equal magnitude rank the lower number higher, so the two are never the same sample."""
    if len(errors) < 2:
        raise ValueError(f"at least two samples are needed, found {len(errors)}")
    for sample, error in errors.items():
        if not math.isfinite(error):
            raise ValueError(f"sample {sample}: the error is not a finite number")
    ranked = sorted(errors, key=lambda sample: (abs(errors[sample]), -sample))
    return ranked[-1], ranked[(len(ranked) - 1) // 2]


def read_map_runs(text):
    """{seed: (held code, extracted cells)} from the 'seed N code C extracted CELL ...' lines of make maps."""
    runs = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"seed (\d+) code (\d+) extracted((?: \w+)*)", line.strip())
        if not match:
            raise ValueError(f"unparsed map line: {line!r}")
        seed, code = int(match.group(1)), int(match.group(2))
        if seed in runs:
            raise ValueError(f"seed {seed} given twice")
        if not 0 <= code < CODES:
            raise ValueError(f"seed {seed}: code {code} is out of range")
        runs[seed] = (code, sorted(match.group(3).split()))
    if not runs:
        raise ValueError("no map lines")
    return runs


def grid_value(iin1, pairs, grid, point):
    """The error at one (iin1, iin2, iin3) point of an error grid."""
    current, pair = point_key(point[0]), (point_key(point[1]), point_key(point[2]))
    columns = [index for index, value in enumerate(iin1) if point_key(value) == current]
    rows = [index for index, (iin2, iin3) in enumerate(pairs) if (point_key(iin2), point_key(iin3)) == pair]
    if not columns or not rows:
        raise ValueError(f"the grid has no point {point}")
    return float(grid[rows[0], columns[0]])


def read_trace(text, names):
    """Columns of an ngspice wrdata file with one time scale and a header of vector names."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError("trace has no data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"trace lacks {missing}")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"unparsed trace line: {line!r}")
        rows.append([number(field, "trace") for field in fields])
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in header}


def trace_code(trace):
    """The trim code at each time step, each bit read against half of VDDL."""
    code = np.zeros(len(trace["time"]), dtype=int)
    for bit in range(6):
        code += (trace[f"v(t{bit})"] > 0.5 * trace["v(vddl)"]).astype(int) << bit
    return code


def rise_time(time, level, threshold):
    """First time that level crosses threshold upwards and stays above it."""
    below = np.nonzero(level <= threshold)[0]
    if len(below) == 0 or below[-1] == len(level) - 1:
        raise ValueError("the level never rises and stays above the threshold")
    return float(time[below[-1] + 1])


# sign-off output

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(text):
    """Rows of the sign-off tool's spec/values.csv, a missing value as None."""
    reader = csv.reader(io.StringIO(text))
    if next(reader, None) != VALUES_HEADER:
        raise ValueError("values.csv does not begin with row,where,value,unit,netlist")
    values = []
    for fields in reader:
        if len(fields) != len(VALUES_HEADER):
            raise ValueError(f"unparsed values.csv line: {fields!r}")
        row, where, value, unit, netlist = fields
        value = None if not value.strip() else number(value, row)
        values.append({"row": row, "where": where, "value": value, "unit": unit, "netlist": netlist})
    if not values:
        raise ValueError("values.csv holds no rows")
    return values


def spec_rows(config, root):
    """[[spec]] rows of a configuration and of the files that it includes, included files first."""
    with open(os.path.join(root, config), "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    rows = []
    for path in [included] if isinstance(included, str) else included:
        rows.extend(spec_rows(path, root))
    return rows + data.get("spec", [])


def summarize(values, corners=CORNERS):
    """Least, typical and largest value of one row over its corners, or over its mismatch samples."""
    found = {}
    samples = []
    statistic = None
    for where, value in values:
        if value is None:
            continue
        if where in CORNERS:
            if where in found:
                raise ValueError(f"{where} given twice")
            found[where] = value
        elif re.fullmatch(r"\w+ sample \d+", where):
            samples.append(value)
        elif re.fullmatch(r"\w+, \w+ of \d+ samples", where):
            if statistic is not None:
                raise ValueError("statistic given twice")
            statistic = (where.split(", ", 1)[1], value)
        else:
            raise ValueError(f"unknown place {where!r}")
    if samples:
        return {"min": min(samples), "typ": None, "max": max(samples), "where": f"{len(samples)} samples",
                "missing": []}
    if statistic:
        return {"min": None, "typ": statistic[1], "max": None, "where": statistic[0], "missing": []}
    if not found:
        return None
    missing = [corner for corner in corners if corner not in found]
    spread = len(found) > 1
    return {
        "min": min(found.values()) if spread else None,
        "typ": found.get("typical"),
        "max": max(found.values()) if spread else None,
        "where": ", ".join(corner for corner in CORNERS if corner in found),
        "missing": missing,
    }


def stale_inputs(report_text, root):
    """Sources that differ from what a sign-off run read, by its report.json; build products are left out,
    since the GDS and the compiled logic differ between builds of the same source."""
    inputs = json.loads(report_text).get("inputs")
    if not inputs:
        raise ValueError("report.json lists no inputs")
    stale = []
    for path, digest in sorted(inputs.items()):
        if path.startswith("build/"):
            continue
        full = os.path.join(root, path)
        if not os.path.isfile(full):
            stale.append(path)
            continue
        with open(full, "rb") as handle:
            if hashlib.sha256(handle.read()).hexdigest() != digest:
                stale.append(path)
    return stale


def extracted_cells(folder):
    """Cells that a sign-off run simulated from an extracted netlist, from its netlists folder."""
    names = [name for name in os.listdir(folder) if name.endswith(".spice")]
    if not names:
        raise ValueError(f"{folder} holds no netlists")
    return sorted(name[:-len(".spice")] for name in names if not name.endswith(".schematic.spice"))


# netlists and layout

def subckt_names(text):
    """Names of the subcircuits that a netlist defines, lowercased."""
    return sorted({line.split()[1].lower() for line in text.splitlines()
                   if line.lower().startswith(".subckt") and len(line.split()) > 1})


def gds_size(path):
    """Width and height (um) of the top cell's bounding box."""
    import klayout.db as db

    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    box = tops[0].dbbox()
    if box.empty():
        raise ValueError(f"{path}: the top cell is empty")
    return box.width(), box.height()


def flow_areas(report_text):
    """die and core area of the routed calibration logic, from the flow's final metrics"""
    metrics = json.loads(report_text)
    if not isinstance(metrics, dict):
        raise ValueError("flow report: not a json object")
    areas = []
    for key in ("finish__design__die__area", "finish__design__core__area"):
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise ValueError(f"flow report: no positive {key}")
        areas.append(float(value))
    return tuple(areas)
