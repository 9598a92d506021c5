"""Plots and tables of doc/datasheet.rst from the sign-off run and the runs of make datasheet."""
import argparse
import glob
import os
import re
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.colors  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datasheet_runs import (CORNERS, MID_CODE, check_log, error_grid, extracted_cells, flow_areas,  # noqa: E402
                            gds_size, grid_value, pick_samples, read_map_runs, read_measure, read_mismatch,
                            read_text, read_trace, read_trim_codes, read_values, rise_time, sigma,
                            spec_rows, stale_inputs, subckt_names, summarize, trace_code, trim_figures)
from plot_transfer import read_points  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from pfc_post import FLOOR, load  # noqa: E402

SAMPLES = 30
RELEASE = 4e-6  # reset release in benches/cal_trace.sp
BLOCKS = {
    "mdiv_mirror": "input mirrors, reference steering, bias",
    "mdiv_quad": "diode quad",
    "mdiv_follow": "followers, cascodes, compensation",
    "mdiv_ota": "OTA with M0 and its copies",
    "mdiv_cmp": "comparison node and comparator",
    "mdiv_trim": "trim DAC and level shifters",
}
SHORT = {"mdiv_quad": "quad", "mdiv_ota": "OTA", "mdiv_mirror": "mirrors", "mdiv_follow": "followers",
         "mdiv_cmp": "comparator", "mdiv_trim": "trim DAC"}
UNITY = (100e-6, 100e-6, 100e-6)
# held-code operating points against the mismatch bench's transient averages of the same sample
UNITY_MATCH = 0.05

# label and calibration state of every row; a row missing here stops the script
ROWS = {
    "function_typical": ("Gain error at four multiply and divide points, whole circuit from a supply ramp", "after"),
    "function": ("Same, every corner", "after"),
    "gain_error": ("Gain error, Iin1 5 to 200 uA, Iin2/Iin3 0.3 to 1.0, Iin3 5 to 200 uA", "after"),
    "gain_error_2pct": ("Same, against the 2% stretch limit", "after"),
    "gain_error_1ua": ("Gain error with Iin1 down to 1 uA", "after"),
    "unity_sigma": ("Unity-gain error at 100 uA, sigma of mismatch samples", "after"),
    "unity_sigma_untrimmed": ("Same, before calibration", "before (code 32)"),
    "thd": ("THD, Iin1 a 100 kHz sine from 10 to 200 uA, Iin2/Iin3 = 0.45", "after"),
    "phase_margin_low": ("OTA loop phase margin at Iout = 1.5 uA", "mid code"),
    "phase_margin_high": ("OTA loop phase margin at Iout = 200 uA", "mid code"),
    "follower_phase_margin": ("Follower loop phase margin, least of Iin2 and Iin3 of 5 and 200 uA", "mid code"),
    "cal_done": ("Calibration done 12 us after reset release (1 = done)", "after"),
    "cal_accuracy": ("Iout against Iref 12 us after reset release, inputs at 50 uA", "after"),
    "supply_current": ("Supply current, VDDA and VDDL, inputs at 100 uA", "after"),
    "trim_span": ("Trim range, smaller end about code 32, input-referred", "none"),
    "model_agreement": ("Model against transistors, calibrated Iout at 100 uA", "after"),
    "model_points": ("Model against transistors over the gain points, Iin1 from 5 uA, held code", "after"),
    "pfc_half_cycle": ("Gain error over a PFC line half-cycle, Iin1 of 5 uA and more (model)", "after"),
    "logic_bench": ("Failures of the self-checking calibration bench", "none"),
    "logic_reset": ("Unknown outputs after reset", "none"),
    "flow_routing": ("Routing violations of the calibration logic", "none"),
    "flow_setup_slow": ("Setup slack, slow corner, 5% derate", "none"),
    "flow_hold_slow": ("Hold slack, slow corner, 5% derate", "none"),
    "flow_setup_fast": ("Setup slack, fast corner, 5% derate", "none"),
    "flow_hold_fast": ("Hold slack, fast corner, 5% derate", "none"),
    "gate_reset": ("Unknown outputs after reset, routed netlist of the calibration logic", "none"),
    "quad_vce_max": ("Largest Vce of D2 and D3 over the gain points", "after"),
    "mirror_vds_match": ("Largest Vds difference, input device against its copy, gain points", "after"),
    "follower_min": ("Least follower current at (200, 17, 17) uA, mismatch samples", "after"),
    "trim_headroom": ("Distance of the final code from 0 and 63, mismatch samples", "after"),
    "output_clamp": ("Largest IOUT over the supply ramp and with Iin3 = 0", "mid code"),
    "cmp_decision": ("Comparator wrong decisions on 50 nA at K", "none"),
}
VIEWS = {"logic": "RTL", "model": "model", "pfc": "model", "flow": "routed logic"}


def figure(value):
    if value is None:
        return ""
    if value == int(value) or abs(value) >= 1000:
        text = f"{value:.0f}"
    elif abs(value) < 1e-3:
        text = f"{value:.2e}"
    else:
        text = f"{value:#.3g}".rstrip(".")
    return text.replace("-", "−")


def list_table(header, rows, title=None, widths=None):
    lines = [f".. list-table:: {title}" if title else ".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append((("   * - " if index == 0 else "     - ") + str(cell)).rstrip())
    return "\n".join(lines)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    text = ", ".join(parts) if parts else "reported"
    return text + " (stretch)" if spec.get("stretch") and parts else text


def characteristics(specs, values, views):
    """Rows of the electrical characteristics table, one for every row of the configuration or of values.csv;
    views gives the netlist of each bench."""
    by_row = {}
    for entry in values:
        by_row.setdefault(entry["row"], []).append(entry)
    names = [spec["name"] for spec in specs]
    specs = {spec["name"]: spec for spec in specs}
    names += [name for name in by_row if name not in specs]
    table = []
    for name in names:
        if name not in ROWS:
            raise ValueError(f"row {name} has no datasheet label: add it to ROWS")
        label, calibration = ROWS[name]
        spec = specs.get(name, {})
        bench = spec.get("figure", name).split(".")[0]
        entries = by_row.get(name, [])
        units = {entry["unit"] for entry in entries} or {spec.get("unit", "")}
        if len(units) != 1:
            raise ValueError(f"row {name} has several units: {units}")
        summary = summarize([(entry["where"], entry["value"]) for entry in entries], spec.get("corners", CORNERS))
        view = views.get(bench) or ""
        if summary is None:
            cells = ["not measured", "", ""]
            where = ""
        else:
            cells = [figure(summary[key]) for key in ("min", "typ", "max")]
            where = "three corners" if summary["where"] == ", ".join(CORNERS) else summary["where"]
            if summary["missing"]:
                where += "; not measured at " + ", ".join(summary["missing"])
        table.append([label] + cells + [units.pop(), limit_text(spec), where, calibration, view, bench])
    return table


def transistor_view(cells):
    if not cells:
        return "schematic"
    names = [SHORT[cell] for cell in SHORT if cell in cells] + sorted(set(cells) - set(SHORT))
    return ", ".join(names[:-1]) + (" and " if len(names) > 1 else "") + names[-1] + " extracted"


def bench_view(run, bench):
    """Blocks that a bench took from their extraction: the run's extracted cells that its run folders define."""
    if bench in VIEWS:
        return VIEWS[bench]
    paths = sorted(glob.glob(os.path.join(run, "spec", bench, "*", "cells.spice")))
    if not paths:
        return None
    extracted = set(extracted_cells(os.path.join(run, "netlists")))
    views = {transistor_view(sorted(extracted & set(subckt_names(read_text(path))))) for path in paths}
    if len(views) != 1:
        raise ValueError(f"{bench}: runs with different netlists: {sorted(views)}")
    return views.pop()


# plots

def save(figure_object, path):
    figure_object.savefig(path, dpi=100, metadata={"Source": "scripts/datasheet.py (make datasheet)"})
    plt.close(figure_object)


def draw_transfer(rows, code, path):
    figure_object, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True,
                                                gridspec_kw={"height_ratios": [2.2, 1]})
    for iin2 in sorted({row[1] for row in rows}):
        data = rows[rows[:, 1] == iin2]
        data = data[np.argsort(data[:, 0])]
        iin3 = data[0, 2]
        line, = top.loglog(1e6 * data[:, 0], 1e6 * np.abs(data[:, 3]), "o-", ms=3, lw=1,
                           label=f"Iin2/Iin3 = {iin2 / iin3:.1f}")
        top.loglog(1e6 * data[:, 0], 1e6 * data[:, 0] * iin2 / iin3, ":", color=line.get_color(), lw=1)
        bottom.semilogx(1e6 * data[:, 0], data[:, 4], "o-", ms=3, lw=1, color=line.get_color())
    top.set_ylabel("Iout (uA)")
    top.set_title(f"typical, Iin3 = {1e6 * rows[0, 2]:.0f} uA, after calibration (code {code}); dotted: ideal",
                  fontsize=9)
    top.legend(fontsize=8)
    top.grid(alpha=0.3, which="both")
    bottom.set_xlabel("Iin1 (uA)")
    bottom.set_ylabel("error (%)")
    bottom.grid(alpha=0.3, which="both")
    bottom.set_xlim(0.9, 220)
    for axis in (top, bottom):
        axis.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    top.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    figure_object.tight_layout()
    save(figure_object, path)


def draw_error_maps(nominal, samples, path):
    """nominal: {corner: (iin1, pairs, grid, code)}; samples: {seed: {state: (iin1, pairs, grid, code)}}
    for state before and after, two seeds."""
    panels = [(f"{corner}, nominal, after", nominal[corner]) for corner in CORNERS]
    panels += [(f"seed {seed}, {state}", samples[seed][state]) for seed in samples for state in ("before", "after")]
    limit = max(np.max(np.abs(grid)) for _, (_, _, grid, _) in panels)
    norm = matplotlib.colors.SymLogNorm(linthresh=0.5, linscale=1.0, vmin=-limit, vmax=limit, base=10)
    figure_object, axes = plt.subplots(2, 4, figsize=(8.4, 4.6), sharex=True, sharey=True)
    places = [(0, column) for column in range(len(CORNERS))] + [(1, column) for column in range(4)]
    axes[0, 3].set_visible(False)
    for (row, column), (title, (iin1, pairs, grid, code)) in zip(places, panels):
        axis = axes[row, column]
        image = axis.imshow(grid, cmap="RdBu_r", norm=norm, aspect="auto", origin="lower")
        low = np.isclose(iin1, 1e-6)
        axis.set_title(f"{title}, code {code}\nlargest {np.max(np.abs(grid[:, ~low])):.2f}%, "
                       f"{np.max(np.abs(grid[:, low])):.2f}% at 1 uA", fontsize=6.5)
        axis.axvline(np.count_nonzero(low) - 0.5, color="k", lw=0.8)
        axis.set_xticks(range(len(iin1)))
        axis.set_xticklabels([f"{1e6 * current:g}" for current in iin1], fontsize=6)
        axis.set_yticks(range(len(pairs)))
        axis.set_yticklabels([f"{iin2 / iin3:.1f}, {1e6 * iin3:g}" for iin2, iin3 in pairs], fontsize=5.5)
        axis.tick_params(labelbottom=True)
        if row == 1:
            axis.set_xlabel("Iin1 (uA)", fontsize=7)
        if column == 0:
            axis.set_ylabel("Iin2/Iin3, Iin3 (uA)", fontsize=7)
    figure_object.tight_layout(rect=(0, 0, 0.92, 1))
    bar_axis = figure_object.add_axes((0.93, 0.15, 0.015, 0.7))
    ticks = [tick for tick in (0.3, 1, 3, 10, 30) if tick < limit]
    bar = figure_object.colorbar(image, cax=bar_axis, ticks=[-tick for tick in reversed(ticks)] + [0] + ticks)
    bar.ax.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    bar.ax.yaxis.set_minor_locator(matplotlib.ticker.NullLocator())
    bar.set_label("gain error (%)", fontsize=7)
    bar.ax.tick_params(labelsize=6)
    save(figure_object, path)


def draw_trim(offsets, path):
    figure_object, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True,
                                                gridspec_kw={"height_ratios": [2.2, 1]})
    for corner in CORNERS:
        found = trim_figures(offsets[corner])
        top.plot(range(len(offsets[corner])), offsets[corner], ".-", ms=3, lw=0.8,
                 label=f"{corner}: {found['span_low_mv']:.2f} mV below code 32, {found['span_high_mv']:.2f} above")
        bottom.plot(np.arange(1, len(offsets[corner])), np.diff(offsets[corner]), ".-", ms=3, lw=0.8)
    for axis in (top, bottom):
        axis.axvline(MID_CODE, color="0.6", lw=0.8, ls="--")
        axis.grid(alpha=0.3)
    top.set_ylabel("V(D) − V(C) (mV)")
    top.legend(fontsize=7)
    top.set_title("input-referred offset, loop closed, core on the 50 uA reference", fontsize=9)
    bottom.set_ylabel("step (mV)", fontsize=8)
    bottom.set_xlabel("trim code")
    bottom.set_xlim(0, 63)
    figure_object.tight_layout()
    save(figure_object, path)


def draw_calibration(trace, release, path):
    time = 1e6 * trace["time"]
    code = trace_code(trace)
    figure_object, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 4.4), sharex=True,
                                                        gridspec_kw={"height_ratios": [1.4, 1.4, 1]})
    top.step(time, code, where="post", lw=1)
    top.set_ylabel("TRIM code", fontsize=8)
    top.set_ylim(-2, 65)
    top.set_yticks([0, 16, 32, 48, 63])
    difference = 1e3 * (trace["v(xdut.xanalog.k)"] - trace["v(xdut.xanalog.xcmp.kref)"])
    middle.plot(time, difference, lw=0.8)
    middle.axhline(0, color="0.5", lw=0.6)
    middle.set_ylabel("V(K) − V(KREF)\n(mV)", fontsize=8)
    middle.set_yscale("symlog", linthresh=10)
    middle.set_ylim(-2000, 2000)
    bottom.plot(time, trace["v(done)"], lw=1)
    bottom.set_ylabel("CAL_DONE (V)", fontsize=8)
    bottom.set_xlabel("time (us)")
    for axis in (top, middle, bottom):
        axis.axvline(1e6 * release, color="0.6", lw=0.8, ls="--")
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    top.set_title("typical, inputs at 50 uA, reset released at the dashed line", fontsize=9)
    figure_object.tight_layout()
    save(figure_object, path)


def draw_mismatch(samples, path):
    figure_object, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for axis, column, state, color in ((top, 1, "before calibration (code 32)", "0.55"),
                                       (bottom, 2, "after calibration", "C0")):
        spread = sigma(samples[:, column])
        axis.bar(samples[:, 0], samples[:, column], color=color, width=0.7)
        for level in (-spread, spread):
            axis.axhline(level, color="C3", lw=0.8, ls="--")
        axis.axhline(0, color="0.3", lw=0.6)
        axis.set_ylabel("error (%)", fontsize=8)
        axis.set_title(f"{state}: sigma {spread:.2f}% (dashed)", fontsize=9)
        axis.grid(alpha=0.3, axis="y")
    bottom.set_xlabel("mismatch sample")
    bottom.set_xlim(0.3, len(samples) + 0.7)
    figure_object.tight_layout()
    save(figure_object, path)


# runs

def draw_pfc(runs, path):
    """runs: {corner: rows of t, iin1, iin2, iin3, iout} of the pfc bench"""
    figure_object, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True,
                                                gridspec_kw={"height_ratios": [1.6, 1]})
    time, iin1, iin2, iin3, iout = runs["typical"].T
    top.plot(1e3 * time, 1e6 * iin1, lw=1, label="Iin1")
    top.plot(1e3 * time, 1e6 * iout, lw=1, label="Iout")
    top.plot(1e3 * time, 1e6 * iin1 * iin2 / iin3, ":", color="black", lw=1, label="ideal")
    top.set_ylabel("current (uA)")
    top.set_title("model, typical, Iin2 = 60 uA, Iin3 = 100 uA, after calibration", fontsize=9)
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    for corner in CORNERS:
        time, iin1, iin2, iin3, iout = runs[corner].T
        used = iin1 >= FLOOR
        error = np.where(used, 100 * (iout / np.where(used, iin1 * iin2 / iin3, 1) - 1), np.nan)
        bottom.plot(1e3 * time, error, lw=1, label=corner)
    bottom.set_xlabel("time (ms)")
    bottom.set_ylabel("error (%)")
    bottom.legend(fontsize=8)
    bottom.grid(alpha=0.3)
    figure_object.tight_layout()
    save(figure_object, path)


def sim_folder(build, bench, corner):
    return os.path.join(build, "signoff", f"extra.sim.{bench}", "spec", bench, corner)


def read_log(path):
    text = read_text(path)
    check_log(text, path)
    return text


def nominal_maps(signoff):
    """Maps after calibration at each corner, from the sign-off run's gain bench."""
    maps = {}
    for corner in CORNERS:
        folder = os.path.join(signoff, "spec", "gain", corner)
        code = int(read_measure(read_text(os.path.join(folder, "command.log")), "trim_code"))
        maps[corner] = error_grid(read_points(read_log(os.path.join(folder, "gain_dc.log")))) + (code,)
    return maps


def parse_seeds(text):
    try:
        return tuple(int(word) for word in text.split())
    except ValueError:
        raise ValueError(f"MAP_SEEDS is not a list of sample numbers: {text!r}") from None


def check_seeds(seeds, samples):
    """The map seeds must be the samples of the largest and the median untrimmed error, in that order."""
    picked = pick_samples({int(row[0]): row[1] for row in samples})
    if tuple(seeds) != picked:
        raise ValueError(f"MAP_SEEDS is {' '.join(map(str, seeds)) or 'empty'}, but in the last sign-off run the "
                         f"largest untrimmed error is sample {picked[0]} and the median one sample {picked[1]}: set "
                         f"MAP_SEEDS := {picked[0]} {picked[1]} in the Makefile and run make maps")
    return picked


def sample_maps(build, samples, seeds):
    """Maps of each seed before and after calibration from make maps, each checked to be the sign-off run's
    sample: the same calibrated code, and the unity-gain error before and after within UNITY_MATCH."""
    check_seeds(seeds, samples)
    runs = read_map_runs(read_text(os.path.join(build, "maps.txt")))
    if sorted(runs) != sorted(seeds):
        raise ValueError(f"build/maps.txt holds seeds {sorted(runs)}, not MAP_SEEDS {list(seeds)}: run make maps")
    if len({tuple(cells) for _, cells in runs.values()}) != 1:
        raise ValueError("the seeds of build/maps.txt were run with different extracted cells")
    by_sample = {int(row[0]): row for row in samples}
    maps = {}
    for seed in seeds:
        code = runs[seed][0]
        untrimmed, trimmed, final = by_sample[seed][1], by_sample[seed][2], int(by_sample[seed][3])
        if code != final:
            raise ValueError(f"seed {seed}: make maps calibrated to code {code} and the sign-off run's sample to "
                             f"code {final}, so the two runs did not draw the same mismatch")
        folder = os.path.join(build, "maps", f"seed_{seed}")
        before = error_grid(read_points(read_log(os.path.join(folder, "gain_before.log"))))
        after = error_grid(read_points(read_log(os.path.join(folder, "gain_after.log"))))
        for state, grid, expected in (("before", before, untrimmed), ("after", after, trimmed)):
            unity = grid_value(*grid, UNITY)
            if abs(unity - expected) > UNITY_MATCH:
                raise ValueError(f"seed {seed}: the unity-gain error {state} calibration is {unity:.3f}% here and "
                                 f"{expected:.3f}% in the sign-off run's sample, so the two did not draw the same "
                                 "mismatch")
        maps[seed] = {"before": before + (MID_CODE,), "after": after + (code,)}
    return maps, transistor_view(next(iter(runs.values()))[1])


def same_points(maps):
    first = maps[0]
    for other in maps[1:]:
        if not (np.allclose(first[0], other[0]) and np.allclose(np.array(first[1]), np.array(other[1]))):
            raise ValueError("the error maps are not on the same gain points")


def area_rows(build):
    """Bounding box of each analog block's GDS, the routed logic's die and their sum."""
    rows = []
    sizes = {}
    total = 0.0
    for cell, label in BLOCKS.items():
        width, height = sizes[cell] = gds_size(os.path.join(build, "gds", f"{cell}.gds"))
        total += width * height
        rows.append([label, f"{width:.1f} um by {height:.1f} um", f"{width * height:,.0f}", "GDS bounding box"])
    die, core = flow_areas(read_text(os.path.join(build, "signoff", "mdiv", "spec", "flow", "typical", "orfs",
                                                  "logs", "ihp-sg13g2", "mdiv_cal", "base", "6_report.json")))
    total += die
    rows.append(["calibration logic, routed on sg13g2_stdcell", f"core {core:,.0f} um²", f"{die:,.0f}", "flow bench"])
    rows.append(["sum of the above", "", f"{total:,.0f}", ""])
    return rows, sizes


def pictures(sizes, doc):
    """Image directives of the drawn blocks, each as wide as its block against the widest at 45%."""
    widest = max(width for width, _ in sizes.values())
    lines = []
    for cell, (width, _) in sizes.items():
        if not os.path.isfile(os.path.join(doc, f"{cell}.png")):
            raise FileNotFoundError(f"{doc}/{cell}.png is missing: run make pictures")
        lines += [f".. image:: {cell}.png", f"   :width: {max(10, round(45 * width / widest))}%", ""]
    return "\n".join(lines).rstrip()


def fill(template, fields):
    def replace(match):
        if match.group(1) not in fields:
            raise ValueError(f"template field @{match.group(1)}@ has no value")
        return fields[match.group(1)]

    text = re.sub(r"@(\w+)@", replace, template)
    unused = set(fields) - set(re.findall(r"@(\w+)@", template))
    if unused:
        raise ValueError(f"fields not in the template: {sorted(unused)}")
    return text


def reflow(text, width=79):
    """Wraps plain paragraphs again after the fields are filled in; tables, directives and headings stay."""
    blocks = []
    for block in text.split("\n\n"):
        lines = block.split("\n")
        plain = block.strip() and not any(line.startswith((" ", "..")) or (line and set(line) <= set("=-"))
                                          for line in lines)
        if plain:
            block = textwrap.fill(" ".join(line.strip() for line in lines), width, break_long_words=False,
                                  break_on_hyphens=False)
        blocks.append(block)
    return "\n\n".join(blocks)


def main(root, build, doc, seeds):
    signoff = os.path.join(build, "signoff", "mdiv")
    stale = stale_inputs(read_text(os.path.join(signoff, "report.json")), root)
    if stale:
        raise ValueError(f"the sign-off run in {signoff} read other versions of {', '.join(stale)}")
    values = read_values(read_text(os.path.join(signoff, "spec", "values.csv")))
    specs = spec_rows("signoff/mdiv.toml", root)
    benches = {spec.get("figure", spec["name"]).split(".")[0] for spec in specs}
    views = {bench: bench_view(signoff, bench) for bench in benches}
    table = characteristics(specs, values, views)
    sign_off = {(entry["row"], entry["where"]): entry["value"] for entry in values}

    transfer = sim_folder(build, "transfer", "typical")
    transfer_code = int(read_measure(read_text(os.path.join(transfer, "command.log")), "trim_code"))
    draw_transfer(read_points(read_log(os.path.join(transfer, "transfer_dc.log"))), transfer_code,
                  os.path.join(doc, "datasheet_transfer.png"))

    nominal = nominal_maps(signoff)
    codes = {corner: nominal[corner][3] for corner in CORNERS}

    offsets = {corner: read_trim_codes(read_log(os.path.join(sim_folder(build, "trim_codes", corner), "run.log")))
               for corner in CORNERS}
    draw_trim(offsets, os.path.join(doc, "datasheet_trim.png"))
    trim_rows = []
    for corner in CORNERS:
        found = trim_figures(offsets[corner])
        expected = sign_off.get(("trim_span", corner))
        if expected is None or abs(found["span_mv"] - expected) > 0.02:
            raise ValueError(f"{corner}: trim sweep span {found['span_mv']:.3f} mV against the trim bench's {expected}")
        trim_rows.append([corner, f"{found['span_low_mv']:.2f}", f"{found['span_high_mv']:.2f}",
                          f"{found['step_min_mv']:.3f} to {found['step_max_mv']:.3f}",
                          "yes" if found["monotonic"] else "no"])

    calibration = sim_folder(build, "cal_trace", "typical")
    names = ["time", "v(vddl)", "v(done)", "v(xdut.xanalog.k)", "v(xdut.xanalog.xcmp.kref)"]
    names += [f"v(t{bit})" for bit in range(6)]
    trace = read_trace(read_text(os.path.join(calibration, "cal_trace.txt")), names)
    cal_log = read_log(os.path.join(calibration, "run.log"))
    release = RELEASE
    draw_calibration(trace, release, os.path.join(doc, "datasheet_cal.png"))
    done_time = rise_time(trace["time"], trace["v(done)"], 0.5 * trace["v(vddl)"][-1]) - release
    final_code = int(trace_code(trace)[-1])

    samples = read_mismatch(os.path.join(signoff, "spec", "mismatch"), SAMPLES)
    for column, row in ((1, "unity_sigma_untrimmed"), (2, "unity_sigma")):
        expected = sign_off.get((row, f"typical, sigma of {SAMPLES} samples"))
        if expected is None or abs(sigma(samples[:, column]) - expected) > 1e-6 * max(1.0, abs(expected)):
            raise ValueError(f"{row}: the sample logs give {sigma(samples[:, column])}, values.csv {expected}")
    draw_mismatch(samples, os.path.join(doc, "datasheet_mismatch.png"))

    sampled, sample_view = sample_maps(build, samples, seeds)
    same_points(list(nominal.values()) + [maps[state] for maps in sampled.values() for state in maps])
    draw_error_maps(nominal, sampled, os.path.join(doc, "datasheet_error_map.png"))
    untrimmed = {int(row[0]): row[1] for row in samples}

    pfc = {corner: load(os.path.join(signoff, "spec", "pfc", corner, "pfc.txt")) for corner in CORNERS}
    draw_pfc(pfc, os.path.join(doc, "datasheet_pfc.png"))
    pfc_thd = [read_measure(read_text(os.path.join(signoff, "spec", "pfc", corner, "command.log")), "thd_pct")
               for corner in CORNERS]
    pfc_errors = [sign_off.get(("pfc_half_cycle", corner)) for corner in CORNERS]
    if None in pfc_errors:
        raise ValueError("pfc_half_cycle has no value at every corner")

    areas, sizes = area_rows(build)

    extra = {bench: bench_view(os.path.join(build, "signoff", f"extra.sim.{bench}"), bench)
             for bench in ("transfer", "trim_codes", "cal_trace")}
    if set(codes.values()) == {MID_CODE}:
        gain_codes = ("Its calibration runs found code 32 at every corner, because without mismatch the OTA has no "
                      "offset that is worth a code.")
    else:
        gain_codes = "Its calibration runs found code " + ", ".join(f"{codes[corner]} at {corner}"
                                                                   for corner in CORNERS) + "."
    worst, median = seeds
    unmeasured = ""
    if any(row[1] == "not measured" for row in table):
        unmeasured = ('A row marked "not measured" had no value in the sign-off run. The parts that are not built '
                      "yet are listed in ``signoff/pending``.")

    fields = {
        "transfer_view": extra["transfer"],
        "trim_view": extra["trim_codes"],
        "cal_view": extra["cal_trace"],
        "mismatch_view": views["mismatch"],
        "gain_view": views["gain"],
        "sample_view": sample_view,
        "seed_worst": str(worst),
        "seed_median": str(median),
        "error_worst": figure(untrimmed[worst]),
        "error_median": figure(untrimmed[median]),
        "sample_codes": f"{sampled[worst]['after'][3]} and {sampled[median]['after'][3]}",
        "unity_match": f"{UNITY_MATCH:g}",
        "electrical": list_table(["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Where", "Calibration",
                                  "Netlist", "Bench"], table, "Electrical characteristics",
                                 [30, 6, 6, 6, 5, 9, 12, 9, 10, 7]),
        "transfer_code": str(transfer_code),
        "gain_codes": gain_codes,
        "unmeasured": unmeasured,
        "trim": list_table(["Corner", "Below code 32 (mV)", "Above code 32 (mV)", "Step (mV)", "Monotonic"],
                           trim_rows, "Trim range, trim_codes runs"),
        "cal_done_us": f"{1e6 * done_time:.1f}",
        "cal_code": str(final_code),
        "cal_error": figure(read_measure(cal_log, "iout_err_pct")),
        "sigma_before": f"{sigma(samples[:, 1]):.2f}",
        "sigma_after": f"{sigma(samples[:, 2]):.2f}",
        "codes_least": str(int(samples[:, 3].min())),
        "codes_largest": str(int(samples[:, 3].max())),
        "pfc_errors": ", ".join(f"{figure(value)}% at {corner}" for value, corner in zip(pfc_errors, CORNERS)),
        "pfc_thd": f"{figure(min(pfc_thd))}% to {figure(max(pfc_thd))}%",
        "area": list_table(["Block", "Size", "Area (um²)", "Source"], areas, "Area"),
        "pictures": pictures(sizes, doc),
    }
    template = read_text(os.path.join(doc, "datasheet.rst.in"))
    with open(os.path.join(doc, "datasheet.rst"), "w") as output:
        output.write(".. generated by scripts/datasheet.py from doc/datasheet.rst.in and the runs that it names\n\n")
        output.write(reflow(fill(template, fields)))


def print_seeds(build):
    samples = read_mismatch(os.path.join(build, "signoff", "mdiv", "spec", "mismatch"), SAMPLES)
    worst, median = pick_samples({int(row[0]): row[1] for row in samples})
    by_sample = {int(row[0]): row for row in samples}
    for seed, what in ((worst, "largest"), (median, "median")):
        print(f"sample {seed}: {what} untrimmed error {by_sample[seed][1]:.3f}%, final code {int(by_sample[seed][3])}")
    print(f"MAP_SEEDS := {worst} {median}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--map-seeds", default="", help="the Makefile's MAP_SEEDS")
    parser.add_argument("--pick-seeds", action="store_true", help="print the map seeds of the last sign-off run")
    arguments = parser.parse_args()
    try:
        if arguments.pick_seeds:
            print_seeds(arguments.build)
        else:
            main(os.getcwd(), arguments.build, arguments.doc, parse_seeds(arguments.map_seeds))
    except (OSError, ValueError) as error:
        sys.exit(f"datasheet: {error}")
