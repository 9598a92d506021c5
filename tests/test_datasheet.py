import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from datasheet import (area_rows, bench_view, characteristics, check_seeds, figure, fill, limit_text,  # noqa: E402
                       parse_seeds, pictures, reflow, sample_maps, transistor_view)
from datasheet_runs import (error_grid, extracted_cells, flow_areas, gds_size, grid_value, pick_samples,  # noqa: E402
                            read_map_runs, read_measure, read_mismatch, read_trace, read_trim_codes, read_values,
                            rise_time, sigma, stale_inputs, subckt_names, summarize, trace_code, trim_figures)

CASES = os.path.join(ROOT, "tests", "cases", "datasheet")


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


# values.csv

def test_values_known_rows():
    values = read_values(case("values.csv"))
    assert len(values) == 9
    assert values[1] == {"row": "gain_error", "where": "slow_cold", "value": 0.97, "unit": "%",
                         "netlist": "configured"}
    assert values[3]["where"] == "typical, sigma of 30 samples"
    assert values[-1]["value"] is None


def test_values_without_header_fail():
    with pytest.raises(ValueError):
        read_values(case("values.csv").split("\n", 1)[1])


def test_values_garbled_fail():
    with pytest.raises(ValueError):
        read_values(case("values.csv").replace("0.97", "0.9.7"))
    with pytest.raises(ValueError):
        read_values(case("values.csv").replace("slow_cold,0.97,%", "slow_cold,0.97"))
    with pytest.raises(ValueError):
        read_values("row,where,value,unit,netlist\n")


# one row over corners or samples

def test_corners_known_answer():
    found = summarize([("typical", 0.72), ("slow_cold", 0.97), ("fast_hot", 0.67)])
    assert (found["min"], found["typ"], found["max"]) == (0.67, 0.72, 0.97)
    assert found["missing"] == []


def test_corners_in_both_orders():
    first = summarize([("typical", 1.0), ("slow_cold", -3.0), ("fast_hot", 2.0)])
    second = summarize([("fast_hot", 2.0), ("slow_cold", -3.0), ("typical", 1.0)])
    assert (first["min"], first["max"]) == (second["min"], second["max"]) == (-3.0, 2.0)


def test_samples_in_both_orders():
    first = summarize([("typical sample 1", 11.8), ("typical sample 2", 16.1), ("typical sample 3", 13.0)])
    second = summarize([("typical sample 1", 16.1), ("typical sample 2", 11.8), ("typical sample 3", 13.0)])
    assert (first["min"], first["max"]) == (second["min"], second["max"]) == (11.8, 16.1)
    assert first["typ"] is None
    assert first["where"] == "3 samples"


def test_typical_alone_and_sigma():
    alone = summarize([("typical", 1.15)], ["typical"])
    assert (alone["min"], alone["typ"], alone["max"]) == (None, 1.15, None)
    spread = summarize([("typical, sigma of 30 samples", 0.59)])
    assert spread["typ"] == 0.59 and spread["where"] == "sigma of 30 samples"


def test_missing_corner_is_named():
    found = summarize([("typical", 0.72), ("fast_hot", 0.67)])
    assert found["missing"] == ["slow_cold"]


def test_summary_refuses_unknown_or_repeated_places():
    with pytest.raises(ValueError):
        summarize([("tt", 0.72)])
    with pytest.raises(ValueError):
        summarize([("typical", 0.72), ("typical", 0.8)])


def test_row_without_value_is_not_measured():
    specs = [{"name": "gain_error", "figure": "gain.err_cal_max_pct", "max": 4, "unit": "%"},
             {"name": "model_agreement", "figure": "model.iout_diff_pct", "max": 1, "unit": "%"},
             {"name": "pfc_half_cycle", "figure": "pfc.err_cal_max_pct", "max": 4, "unit": "%"}]
    views = {"gain": "quad and OTA extracted", "model": "model", "pfc": "model"}
    table = characteristics(specs, read_values(case("values.csv")), views)
    rows = {row[0]: row for row in table}
    assert len(table) == 6
    gain = rows["Gain error, Iin1 5 to 200 uA, Iin2/Iin3 0.3 to 1.0, Iin3 5 to 200 uA"]
    assert gain[1:4] == ["0.670", "0.720", "0.970"]
    assert gain[5:] == ["≤ 4", "three corners", "after", "quad and OTA extracted", "gain"]
    model = rows["Model against transistors, calibrated Iout at 100 uA"]
    assert model[1] == "not measured" and model[-2] == "model"
    assert rows["Gain error over a PFC line half-cycle, Iin1 of 5 uA and more (model)"][1] == "not measured"


def test_row_without_label_fails():
    values = read_values("row,where,value,unit,netlist\nnew_row,typical,1.0,%,schematic\n")
    with pytest.raises(ValueError):
        characteristics([], values, {})


def test_limits_and_views():
    assert limit_text({"max": 4}) == "≤ 4"
    assert limit_text({"min": 45}) == "≥ 45"
    assert limit_text({"max": 2, "stretch": True}) == "≤ 2 (stretch)"
    assert limit_text({"stretch": True}) == "reported"
    assert transistor_view(["mdiv_ota", "mdiv_quad"]) == "quad and OTA extracted"
    assert transistor_view(["mdiv_trim", "mdiv_quad", "mdiv_ota"]) == "quad, OTA and trim DAC extracted"
    assert transistor_view(["mdiv_quad"]) == "quad extracted"
    assert transistor_view([]) == "schematic"


def test_stale_inputs(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "a.spice").write_text("r1 a b 1k\n")
    digest = "8cc9f7af0e0fc6af76710c024bafdaacc5d13f0475d9e8d35cbdb5941c895ea5"
    report = '{"inputs": {"cells/a.spice": "%s", "build/gds/a.gds": "0"}}' % digest
    assert stale_inputs(report, str(tmp_path)) == []
    (tmp_path / "cells" / "a.spice").write_text("r1 a b 2k\n")
    assert stale_inputs(report, str(tmp_path)) == ["cells/a.spice"]
    os.remove(tmp_path / "cells" / "a.spice")
    assert stale_inputs(report, str(tmp_path)) == ["cells/a.spice"]


def test_stale_inputs_without_a_list_fails(tmp_path):
    with pytest.raises(ValueError):
        stale_inputs('{"verdict": "OPEN"}', str(tmp_path))
    with pytest.raises(ValueError):
        stale_inputs('{"inputs": {"cells/a.spice": ', str(tmp_path))


def sign_off_run(folder, cells):
    (folder / "netlists").mkdir(parents=True)
    for name in ("mdiv_quad.spice", "mdiv_ota.spice", "mdiv_mirror.schematic.spice"):
        (folder / "netlists" / name).write_text("")
    for run, defined in cells.items():
        (folder / "spec" / run).mkdir(parents=True)
        (folder / "spec" / run / "cells.spice").write_text(
            "".join(f".subckt {cell} a b\nr1 a b 1k\n.ends\n" for cell in defined))


def test_bench_view_from_the_run_folders(tmp_path):
    sign_off_run(tmp_path, {"gain/typical": ["mdiv_quad"], "gain/fast_hot": ["mdiv_quad"],
                            "loop/typical": ["mdiv_ota", "mdiv_mirror", "mdiv_quad"],
                            "cmp/typical": ["mdiv_cmp"], "mixed/typical": ["mdiv_quad"],
                            "mixed/fast_hot": ["mdiv_quad", "mdiv_ota"]})
    assert bench_view(str(tmp_path), "gain") == "quad extracted"
    assert bench_view(str(tmp_path), "loop") == "quad and OTA extracted"
    assert bench_view(str(tmp_path), "cmp") == "schematic"
    assert bench_view(str(tmp_path), "logic") == "RTL"
    assert bench_view(str(tmp_path), "thd") is None
    with pytest.raises(ValueError):
        bench_view(str(tmp_path), "mixed")


def test_figures_keep_three_digits_and_the_sign():
    assert [figure(value) for value in (90.0478, 0.0367, 1.0, 433.596, -2.5, 1234.5, None)] == \
        ["90.0", "0.0367", "1", "434", "−2.50", "1234", ""]


def test_extracted_cells(tmp_path):
    for name in ("mdiv_quad.spice", "mdiv_ota.spice", "mdiv_cmp.schematic.spice"):
        (tmp_path / name).write_text("")
    (tmp_path / "kit").mkdir()
    assert extracted_cells(str(tmp_path)) == ["mdiv_ota", "mdiv_quad"]
    shutil.rmtree(tmp_path)
    tmp_path.mkdir()
    with pytest.raises(ValueError):
        extracted_cells(str(tmp_path))


# bench logs

def test_measure_with_and_without_range():
    text = case("mismatch/typical_sample_1/run.log")
    assert read_measure(text, "ugain_err_raw_pct") == -5.5
    assert read_measure(text, "follower_a_ua") == pytest.approx(17.99002)
    assert read_measure(text, "final_code") == 37


def test_measure_missing_twice_or_garbled_fails():
    text = case("mismatch/typical_sample_1/run.log")
    with pytest.raises(ValueError):
        read_measure(text, "copy_ratio_1")
    with pytest.raises(ValueError):
        read_measure(text + "final_code = 38\n", "final_code")
    with pytest.raises(ValueError):
        read_measure(text.replace("= 37", "= 3x7"), "final_code")


def test_mismatch_known_samples():
    samples = read_mismatch(os.path.join(CASES, "mismatch"), 3)
    assert samples[:, 0].tolist() == [1, 2, 3]
    assert samples[:, 1].tolist() == [-5.5, 2.0, 9.5]
    assert sigma(samples[:, 1]) == pytest.approx(7.5)
    assert samples[:, 3].tolist() == [37, 29, 23]


def test_mismatch_missing_sample_fails(tmp_path):
    shutil.copytree(os.path.join(CASES, "mismatch"), tmp_path / "mismatch")
    with pytest.raises(ValueError):
        read_mismatch(str(tmp_path / "mismatch"), 4)
    os.remove(tmp_path / "mismatch" / "typical_sample_2" / "run.log")
    with pytest.raises(OSError):
        read_mismatch(str(tmp_path / "mismatch"), 3)


def test_mismatch_log_with_an_error_fails(tmp_path):
    shutil.copytree(os.path.join(CASES, "mismatch"), tmp_path / "mismatch")
    log = tmp_path / "mismatch" / "typical_sample_3" / "run.log"
    log.write_text("Error: no such vector ugain\n" + log.read_text())
    with pytest.raises(ValueError):
        read_mismatch(str(tmp_path / "mismatch"), 3)


def test_trim_codes_known_answer():
    offsets = read_trim_codes(case("trim_codes.log"))
    assert offsets[0] == pytest.approx(-9.0)
    assert offsets[63] == pytest.approx(8.64)
    found = trim_figures(offsets)
    assert found["span_low_mv"] == pytest.approx(8.96)
    assert found["span_high_mv"] == pytest.approx(8.68)
    assert found["span_mv"] == pytest.approx(8.68)
    assert found["step_min_mv"] == pytest.approx(0.28)
    assert found["monotonic"]


def test_trim_smaller_end_in_both_orders():
    lower_short = np.concatenate([np.linspace(-9, 0, 33), np.linspace(0.3, 10, 31)])
    upper_short = np.concatenate([np.linspace(-10, 0, 33), np.linspace(0.3, 9, 31)])
    assert trim_figures(lower_short)["span_mv"] == pytest.approx(9)
    assert trim_figures(upper_short)["span_mv"] == pytest.approx(9)
    assert trim_figures(-upper_short)["span_mv"] == pytest.approx(9)


def test_trim_step_back_is_not_monotonic():
    offsets = read_trim_codes(case("trim_codes.log"))
    offsets[40] = offsets[38]
    assert not trim_figures(offsets)["monotonic"]


def test_trim_codes_missing_duplicate_or_garbled_fail():
    text = case("trim_codes.log")
    with pytest.raises(ValueError):
        read_trim_codes(text.replace("code 17 ", "note 17 "))
    with pytest.raises(ValueError):
        read_trim_codes(text + "code 5 0.1\n")
    with pytest.raises(ValueError):
        read_trim_codes(text.replace("code 17 ", "code 17 Note: gmin "))
    with pytest.raises(ValueError):
        read_trim_codes(text.replace("code 17 -4.24", "code 17 nan"))


def test_error_grid_known_answer():
    rows = np.array([[1e-6, 5.1e-6, 17e-6, 0, 0.5], [200e-6, 5.1e-6, 17e-6, 0, -0.9],
                     [1e-6, 60e-6, 200e-6, 0, 1.7], [200e-6, 60e-6, 200e-6, 0, 0.2]])
    iin1, pairs, grid = error_grid(rows)
    assert iin1 == pytest.approx([1e-6, 200e-6])
    assert pairs == [(pytest.approx(5.1e-6), pytest.approx(17e-6)), (pytest.approx(60e-6), pytest.approx(200e-6))]
    assert grid.tolist() == [[0.5, -0.9], [1.7, 0.2]]


def test_error_grid_missing_or_repeated_point_fails():
    rows = np.array([[1e-6, 5.1e-6, 17e-6, 0, 0.5], [200e-6, 5.1e-6, 17e-6, 0, -0.9],
                     [1e-6, 60e-6, 200e-6, 0, 1.7]])
    with pytest.raises(ValueError):
        error_grid(rows)
    with pytest.raises(ValueError):
        error_grid(np.vstack([rows, rows[:1]]))


TRACE = ["time", "v(vddl)", "v(done)", "v(t0)", "v(t5)"]


def test_trace_code_and_done():
    trace = read_trace(case("cal_trace.txt"), TRACE)
    assert trace_code(trace).tolist() == [0, 32, 48, 24, 25, 25]
    assert rise_time(trace["time"], trace["v(done)"], 0.6) == pytest.approx(13e-6)


def test_trace_missing_column_or_garbled_fails():
    with pytest.raises(ValueError):
        read_trace(case("cal_trace.txt"), TRACE + ["v(xdut.cmp)"])
    with pytest.raises(ValueError):
        read_trace(case("cal_trace.txt").replace("1.06 1.05", "1.06"), TRACE)
    with pytest.raises(ValueError):
        read_trace(case("cal_trace.txt").replace("1.06 1.05", "1.06 l.05"), TRACE)
    with pytest.raises(ValueError):
        read_trace(case("cal_trace.txt").splitlines()[0], TRACE)


def test_done_that_never_stays_high_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        rise_time(time, np.array([0.0, 1.2, 0.0]), 0.6)


# netlists and layout

def test_subckt_names():
    text = ".SUBCKT mdiv_quad vss c d\nx1 a b npn13g2\n.ends\n* .subckt commented\n.subckt mdiv_ota a b\n.ends\n"
    assert subckt_names(text) == ["mdiv_ota", "mdiv_quad"]
    assert subckt_names("r1 a b 1k\n") == []


def write_box(path, width, height):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(os.path.basename(path)[:-4])
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
    layout.write(str(path))


def test_gds_size_known_box(tmp_path):
    write_box(tmp_path / "box.gds", 12.5, 40.0)
    assert gds_size(str(tmp_path / "box.gds")) == pytest.approx((12.5, 40.0))
    with pytest.raises(FileNotFoundError):
        gds_size(str(tmp_path / "none.gds"))


# template

def test_fill_known_and_refusals():
    assert fill("a @x@ b\n", {"x": "1"}) == "a 1 b\n"
    with pytest.raises(ValueError):
        fill("a @y@ b\n", {"x": "1", "y": "2"})
    with pytest.raises(ValueError):
        fill("a @x@ @z@\n", {"x": "1"})


def test_reflow_wraps_paragraphs_and_keeps_the_rest():
    text = "Title\n=====\n\n" + "word " * 30 + "\nend.\n\n.. list-table::\n   * - " + "cell " * 30 + "\n"
    lines = reflow(text, 40).splitlines()
    assert lines[:2] == ["Title", "====="]
    paragraph = lines[3:lines.index("", 3)]
    assert len(paragraph) > 1 and all(len(line) <= 40 for line in paragraph)
    assert " ".join(paragraph).split() == ["word"] * 30 + ["end."]
    assert lines[-1] == "   * - " + "cell " * 30


# flow_areas

def test_flow_areas_known_answer():
    text = '{"finish__design__die__area": 11104.9, "finish__design__core__area": 4768.24, "other": 1}'
    assert flow_areas(text) == pytest.approx((11104.9, 4768.24))


def test_flow_areas_missing_key_fails():
    with pytest.raises(ValueError):
        flow_areas('{"finish__design__die__area": 11104.9}')


def test_flow_areas_garbled_fails():
    with pytest.raises(ValueError):
        flow_areas('{"finish__design__die__area": "big", "finish__design__core__area": 4768.24}')
    with pytest.raises(ValueError):
        flow_areas("die area 11104.9")


# area of the drawn blocks

BLOCK_SIZES = {"mdiv_mirror": (100.0, 200.0), "mdiv_quad": (98.0, 134.0), "mdiv_follow": (40.0, 50.0),
               "mdiv_ota": (174.0, 287.0), "mdiv_cmp": (30.0, 20.0), "mdiv_trim": (120.0, 150.0)}


def drawn_build(folder):
    (folder / "gds").mkdir(parents=True)
    for cell, (width, height) in BLOCK_SIZES.items():
        write_box(folder / "gds" / f"{cell}.gds", width, height)
    report = folder / "signoff/mdiv/spec/flow/typical/orfs/logs/ihp-sg13g2/mdiv_cal/base"
    report.mkdir(parents=True)
    (report / "6_report.json").write_text('{"finish__design__die__area": 11104.9, '
                                          '"finish__design__core__area": 4768.24}')


def test_area_rows_known_answer(tmp_path):
    drawn_build(tmp_path)
    rows, sizes = area_rows(str(tmp_path))
    assert len(rows) == 8
    assert rows[1] == ["diode quad", "98.0 um by 134.0 um", "13,132", "GDS bounding box"]
    assert rows[-2][2:] == ["11,105", "flow bench"]
    total = sum(width * height for width, height in BLOCK_SIZES.values()) + 11104.9
    assert rows[-1][2] == f"{total:,.0f}"
    assert sizes["mdiv_ota"] == pytest.approx((174.0, 287.0))
    assert not any("estimate" in cell for row in rows for cell in row)


def test_area_rows_missing_gds_fails(tmp_path):
    drawn_build(tmp_path)
    os.remove(tmp_path / "gds" / "mdiv_cmp.gds")
    with pytest.raises(FileNotFoundError):
        area_rows(str(tmp_path))


def test_pictures_scale_with_width_and_need_every_png(tmp_path):
    for cell in BLOCK_SIZES:
        (tmp_path / f"{cell}.png").write_bytes(b"")
    lines = pictures(BLOCK_SIZES, str(tmp_path)).splitlines()
    assert lines[lines.index(".. image:: mdiv_ota.png") + 1] == "   :width: 45%"
    assert lines[lines.index(".. image:: mdiv_quad.png") + 1] == "   :width: 25%"
    assert lines[lines.index(".. image:: mdiv_cmp.png") + 1] == "   :width: 10%"
    os.remove(tmp_path / "mdiv_follow.png")
    with pytest.raises(FileNotFoundError):
        pictures(BLOCK_SIZES, str(tmp_path))


# mismatch samples of the error maps

def test_pick_samples_known_answer():
    errors = {1: -5.5, 2: 2.0, 3: 9.5, 4: -12.0, 5: 0.4}
    assert pick_samples(errors) == (4, 1)


def test_pick_samples_in_both_orders():
    assert pick_samples({1: -9.0, 2: 3.0, 3: 8.0}) == (1, 3)
    assert pick_samples({1: 8.0, 2: 3.0, 3: -9.0}) == (3, 1)
    assert pick_samples({1: 3.0, 2: -3.5}) == (2, 1)
    assert pick_samples({1: -3.5, 2: 3.0}) == (1, 2)


def test_pick_samples_equal_magnitudes_take_the_lower_sample():
    assert pick_samples({4: 3.0, 2: -3.0, 3: 1.0}) == (2, 4)
    assert pick_samples({2: 3.0, 4: -3.0, 3: 5.0}) == (3, 2)


def test_pick_samples_refuses_too_few_or_garbled():
    with pytest.raises(ValueError):
        pick_samples({1: 2.0})
    with pytest.raises(ValueError):
        pick_samples({1: 2.0, 2: float("nan")})


def test_pick_samples_from_the_sample_logs():
    samples = read_mismatch(os.path.join(CASES, "mismatch"), 3)
    assert pick_samples({int(row[0]): row[1] for row in samples}) == (3, 1)


def test_map_runs_known_answer():
    runs = read_map_runs("seed 3 code 23 extracted mdiv_quad mdiv_ota\nseed 1 code 37 extracted mdiv_quad mdiv_ota\n")
    assert runs == {3: (23, ["mdiv_ota", "mdiv_quad"]), 1: (37, ["mdiv_ota", "mdiv_quad"])}
    assert read_map_runs("seed 2 code 32 extracted\n") == {2: (32, [])}


def test_map_runs_garbled_repeated_or_empty_fail():
    with pytest.raises(ValueError):
        read_map_runs("seed 3 code 2x3 extracted mdiv_quad\n")
    with pytest.raises(ValueError):
        read_map_runs("seed 3 code 23\n")
    with pytest.raises(ValueError):
        read_map_runs("seed 3 code 23 extracted\nseed 3 code 24 extracted\n")
    with pytest.raises(ValueError):
        read_map_runs("seed 3 code 64 extracted\n")
    with pytest.raises(ValueError):
        read_map_runs("\n")


def test_grid_value_known_and_missing_point():
    rows = np.array([[1e-6, 5.1e-6, 17e-6, 0, 0.5], [100e-6, 5.1e-6, 17e-6, 0, -0.9],
                     [1e-6, 100e-6, 100e-6, 0, 1.7], [100e-6, 100e-6, 100e-6, 0, 0.2]])
    grid = error_grid(rows)
    assert grid_value(*grid, (100e-6, 100e-6, 100e-6)) == pytest.approx(0.2)
    assert grid_value(*grid, (1e-6, 5.1e-6, 17e-6)) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        grid_value(*grid, (200e-6, 100e-6, 100e-6))


def test_seeds_parsed_and_checked():
    samples = read_mismatch(os.path.join(CASES, "mismatch"), 3)
    assert parse_seeds(" 3 1 ") == (3, 1)
    assert check_seeds((3, 1), samples) == (3, 1)
    for seeds in ((1, 3), (3, 2), (3,), ()):
        with pytest.raises(ValueError):
            check_seeds(seeds, samples)
    with pytest.raises(ValueError):
        parse_seeds("3 one")


def map_log(unity_error, offset):
    lines = []
    for iin3, iin2 in ((17e-6, 5.1e-6), (100e-6, 100e-6)):
        for iin1 in (1e-6, 100e-6):
            error = unity_error if (iin1, iin2, iin3) == (100e-6, 100e-6, 100e-6) else offset
            lines.append(f"point {iin1:g} {iin2:g} {iin3:g} 1e-05 {error}")
    return "\n".join(lines) + "\n"


def maps_build(folder, lines, unity=None, trimmed=None):
    unity = unity or {3: 9.5, 1: -5.5}
    trimmed = trimmed or {3: 0.3, 1: 0.12}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "maps.txt").write_text(lines)
    for seed, error in unity.items():
        (folder / "maps" / f"seed_{seed}").mkdir(parents=True)
        (folder / "maps" / f"seed_{seed}" / "gain_before.log").write_text(map_log(error + 0.02, 3.0))
        (folder / "maps" / f"seed_{seed}" / "gain_after.log").write_text(map_log(trimmed[seed], -0.2))


MAP_LINES = "seed 3 code 23 extracted mdiv_quad mdiv_ota\nseed 1 code 37 extracted mdiv_quad mdiv_ota\n"


def test_sample_maps_known_answer(tmp_path):
    samples = read_mismatch(os.path.join(CASES, "mismatch"), 3)
    maps_build(tmp_path, MAP_LINES)
    maps, view = sample_maps(str(tmp_path), samples, (3, 1))
    assert view == "quad and OTA extracted"
    assert maps[3]["before"][3] == 32 and maps[3]["after"][3] == 23 and maps[1]["after"][3] == 37
    assert grid_value(*maps[1]["before"][:3], (100e-6, 100e-6, 100e-6)) == pytest.approx(-5.48)
    assert maps[3]["after"][2].tolist() == [[-0.2, -0.2], [-0.2, 0.3]]


def test_sample_maps_other_code_or_error_fails(tmp_path):
    samples = read_mismatch(os.path.join(CASES, "mismatch"), 3)
    maps_build(tmp_path, MAP_LINES.replace("code 37", "code 36"))
    with pytest.raises(ValueError, match="code 36"):
        sample_maps(str(tmp_path), samples, (3, 1))
    maps_build(tmp_path / "far", MAP_LINES, {3: 9.5, 1: -5.0})
    with pytest.raises(ValueError, match="did not draw the same"):
        sample_maps(str(tmp_path / "far"), samples, (3, 1))
    maps_build(tmp_path / "after", MAP_LINES, trimmed={3: 0.3, 1: 0.4})
    with pytest.raises(ValueError, match="after calibration"):
        sample_maps(str(tmp_path / "after"), samples, (3, 1))


def test_sample_maps_missing_or_other_seeds_fail(tmp_path):
    samples = read_mismatch(os.path.join(CASES, "mismatch"), 3)
    maps_build(tmp_path, MAP_LINES.splitlines()[0] + "\n")
    with pytest.raises(ValueError):
        sample_maps(str(tmp_path), samples, (3, 1))
    with pytest.raises(ValueError):
        sample_maps(str(tmp_path), samples, (3, 2))
    maps_build(tmp_path / "mixed", MAP_LINES.replace("mdiv_quad mdiv_ota\nseed", "mdiv_quad\nseed"))
    with pytest.raises(ValueError):
        sample_maps(str(tmp_path / "mixed"), samples, (3, 1))
    maps_build(tmp_path / "lost", MAP_LINES)
    os.remove(tmp_path / "lost" / "maps" / "seed_1" / "gain_after.log")
    with pytest.raises(OSError):
        sample_maps(str(tmp_path / "lost"), samples, (3, 1))
