import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_params  # noqa: E402
from agreement import difference_pct  # noqa: E402
from pfc_post import error_max_pct, line_thd_pct, load  # noqa: E402
from read_figure import read_figure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VT = model_params.BOLTZMANN * 300.15 / model_params.CHARGE
WEIGHTS = [-0.28e-3 * 2**bit for bit in range(6)]


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


def trim_log(nf=1.03, vos=-1.2e-3, centre=-0.14e-3):
    lines = []
    for code, cen in [(0, 0), (1, 0), (2, 0), (4, 0), (8, 0), (16, 0), (32, 0), (63, 0), (32, 1)]:
        voff = vos - model_params.vtrim(WEIGHTS, code) - cen * centre
        lines.append(f"trim {code} {cen} {voff:.9g} {math.exp(voff / (nf * VT)):.9g}")
    return "\n".join(lines) + "\n"


# trim weights, nf and offset

def test_trim_fit_known_answer():
    weights, centre, nf, vos, residual = model_params.trim_fit(trim_log(), VT)
    assert weights == pytest.approx(WEIGHTS, rel=1e-6)
    assert centre == pytest.approx(-0.14e-3, rel=1e-6)
    assert nf == pytest.approx(1.03, rel=1e-6)
    assert vos == pytest.approx(-1.2e-3, rel=1e-5)
    assert residual < 1e-6


def test_trim_fit_sees_the_sign_of_the_offset():
    assert model_params.trim_fit(trim_log(vos=1.2e-3), VT)[3] == pytest.approx(1.2e-3, rel=1e-5)


def test_trim_fit_missing_code_fails():
    text = "\n".join(line for line in trim_log().splitlines() if not line.startswith("trim 63 "))
    with pytest.raises(ValueError):
        model_params.trim_fit(text, VT)


def test_trim_fit_garbled_line_fails():
    with pytest.raises(ValueError):
        model_params.trim_fit(trim_log() + "trim 5 0 nan\n", VT)


def test_trim_fit_repeated_code_fails():
    with pytest.raises(ValueError):
        model_params.trim_fit(trim_log() + trim_log().splitlines()[0] + "\n", VT)


# channel ratios

def channel_log(bend=0.02):
    lines = []
    for name in model_params.CURRENTS:
        current = float(name[:-1]) * 1e-6
        r1 = 1 + bend * math.log(100e-6 / current)
        r2 = 1 - bend / 2 * math.log(100e-6 / current)
        r3 = 1 + bend / 4 * math.log(100e-6 / current)
        g0 = 0.998
        lines.append(f"channel 1 {name} {current:g} 1e-4 1e-4 {g0 * r1}")
        lines.append(f"channel 2 {name} 1e-4 {current:g} 1e-4 {g0 * r2}")
        lines.append(f"channel 3 {name} 1e-4 {current:g} {current:g} {g0 * r2 / r3}")
    return "\n".join(lines) + "\n"


def test_channel_tables_known_answer():
    currents, ratio1, ratio2, ratio3, _ = model_params.channel_tables(channel_log())
    assert currents[0] == pytest.approx(1e-6)
    assert ratio1[0] == pytest.approx(1 + 0.02 * math.log(100), rel=1e-9)
    assert ratio2[0] == pytest.approx(1 - 0.01 * math.log(100), rel=1e-9)
    assert ratio3[0] == pytest.approx(1 + 0.005 * math.log(100), rel=1e-9)
    assert ratio1[4] == ratio2[4] == ratio3[4] == pytest.approx(1)


def series_log(ohm, nf=1.02, points=((5e-6, 60e-6, 200e-6), (200e-6, 30e-6, 100e-6))):
    """series lines of a quad with the channel tables of channel_log and the given series resistance"""
    currents, ratio1, ratio2, ratio3, reference = model_params.channel_tables(channel_log())
    lines = []
    for number, (in1, in2, in3) in enumerate(points, 1):
        channels = model_params.channel_ratio(currents, ratio1, in1) * model_params.channel_ratio(currents, ratio2, in2) \
            / model_params.channel_ratio(currents, ratio3, in3)
        series = ohm * (in1 - in3) * (1 - in2 / in3) / (nf * VT)
        lines.append(f"series {number} {in1!r} {in2!r} {in3!r} {reference * channels * math.exp(series)!r}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("ohm", [0.8, -0.3])
def test_series_fit_known_answer_and_sign(ohm):
    tables = model_params.channel_tables(channel_log())
    assert model_params.series_fit(series_log(ohm), tables, 1.02, VT) == pytest.approx(ohm, rel=1e-6)


def test_series_fit_needs_two_points():
    tables = model_params.channel_tables(channel_log())
    with pytest.raises(ValueError):
        model_params.series_fit(series_log(0.8, points=((5e-6, 60e-6, 200e-6),)), tables, 1.02, VT)


def test_series_fit_garbled_line_fails():
    tables = model_params.channel_tables(channel_log())
    with pytest.raises(ValueError):
        model_params.series_fit(series_log(0.8).replace("series 2 ", "series 2 1 "), tables, 1.02, VT)


def test_series_fit_without_a_series_term_fails():
    tables = model_params.channel_tables(channel_log())
    points = ((100e-6, 60e-6, 100e-6), (50e-6, 100e-6, 100e-6))
    with pytest.raises(ValueError):
        model_params.series_fit(series_log(0.8, points=points), tables, 1.02, VT)


def test_model_points_series_term(points_binary, tmp_path):
    values = model_parameters()
    values["series_ohm"] = 0.8
    (tmp_path / "mdiv.params").write_text("".join(f"{k} = {v!r}\n" for k, v in values.items()))
    (tmp_path / "points.txt").write_text("5e-06 6e-05 0.0002\n")
    result = subprocess.run(["vvp", "-n", str(points_binary), "+code=32"], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout
    vt = model_params.BOLTZMANN * 300.15 / model_params.CHARGE
    nfvt = values["nf"] * vt
    expected = 5e-6 * 60e-6 / 200e-6 * math.exp((values["vos_v"] - values["trim_v_5"] - values["centre_v"]) / nfvt) \
        * math.exp(0.8 * (5e-6 - 200e-6) * (1 - 0.3) / nfvt)
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith("point ")]
    assert float(rows[0][4]) == pytest.approx(expected, rel=1e-6)


def test_channel_at_another_current_fails():
    text = channel_log().replace("channel 2 5u 1e-4 5e-06", "channel 2 5u 1e-4 5.2e-06")
    with pytest.raises(ValueError):
        model_params.channel_tables(text)


def test_channel_point_missing_fails():
    text = "\n".join(line for line in channel_log().splitlines() if not line.startswith("channel 3 200u"))
    with pytest.raises(ValueError):
        model_params.channel_tables(text)


# comparator threshold

def test_comparator_real_log():
    rk, threshold = model_params.comparator(case("model_cmp.log"))
    assert rk == pytest.approx(164165)
    assert threshold == pytest.approx((0.001756 + 0.002404) / 2)


def decisions(levels):
    lines = ["rk 150000"]
    lines += [f"decision {n + 1} {bit} {vdiff}" for n, (bit, vdiff) in enumerate(levels)]
    return "\n".join(lines) + "\n"


def test_comparator_negative_threshold():
    levels = [(1, 0.15), (1, 0.15), (0, -0.15)] + [(int(v > -0.003), v) for v in np.arange(-0.0075, 0.0076, 0.001)]
    assert model_params.comparator(decisions(levels))[1] == pytest.approx(-0.003)


def test_comparator_two_crossings_fail():
    levels = [(1, 0.15), (1, 0.15), (0, -0.15), (0, -0.002), (1, -0.001), (0, 0.0), (1, 0.001)]
    with pytest.raises(ValueError):
        model_params.comparator(decisions(levels))


def test_comparator_no_crossing_fails():
    levels = [(1, 0.15), (1, 0.15), (0, -0.15), (0, -0.002), (0, -0.001), (0, 0.0)]
    with pytest.raises(ValueError):
        model_params.comparator(decisions(levels))


def test_comparator_wrong_large_decision_fails():
    levels = [(1, 0.15), (0, 0.15), (0, -0.15), (0, -0.002), (1, 0.001)]
    with pytest.raises(ValueError):
        model_params.comparator(decisions(levels))


def test_comparator_undecided_level_fails():
    levels = [(1, 0.15), (1, 0.15), (0, -0.15), (0.5, -0.002), (1, 0.001)]
    with pytest.raises(ValueError):
        model_params.comparator(decisions(levels))


# comparison at k on the reference

def test_reference_known_answer():
    nf, vos, rk, iref = 1.03, -1.2e-3, 164e3, 50e-6
    points = []
    for code in (30, 31, 32, 33):
        x = math.exp((vos - model_params.vtrim(WEIGHTS, code)) / (nf * VT))
        points.append((code, rk * iref * (1.004 * x - 0.997)))
    ref_ratio, sink_ratio = model_params.solve_reference(points, WEIGHTS, nf, vos, VT, rk, iref)
    assert ref_ratio == pytest.approx(1.004, rel=1e-6)
    assert sink_ratio == pytest.approx(0.997, rel=1e-6)


def test_compare_points_repeated_fails():
    with pytest.raises(ValueError):
        model_params.compare_points("compare 31 -0.1\ncompare 31 -0.1\n")


def test_predicted_code():
    # vos - vtrim(code) = -1.2 mV + 0.28 mV * code crosses zero between 4 and 5
    assert model_params.predicted_code(WEIGHTS, 1.03, -1.2e-3, VT) == 4


# loop

def test_loop_missing_mode_fails():
    with pytest.raises(ValueError):
        model_params.loop_figures("loop normal 3e6 70\n")


def test_loop_known_answer():
    assert model_params.loop_figures("loop normal 3e6 70\nloop reference 2e6 80\n") == ((3e6, 70), (2e6, 80))


# pfc

def test_pfc_error_ignores_low_current_and_finds_the_worst_in_both_orders():
    iin1 = np.array([2e-6, 10e-6, 100e-6])
    iin2 = np.full(3, 60e-6)
    iin3 = np.full(3, 100e-6)
    ideal = iin1 * 0.6
    iout = ideal * np.array([1.5, 1.02, 0.99])
    assert error_max_pct(iin1, iin2, iin3, iout) == pytest.approx(2.0)
    assert error_max_pct(iin1[::-1], iin2, iin3, iout[::-1]) == pytest.approx(2.0)


def test_pfc_error_with_no_usable_sample_fails():
    with pytest.raises(ValueError):
        error_max_pct(np.array([1e-6]), np.array([60e-6]), np.array([1e-4]), np.array([6e-7]))


def test_line_thd_known_answer():
    theta = np.pi * np.arange(10000) / 10000
    assert line_thd_pct(np.abs(np.sin(theta))) < 1e-6
    assert line_thd_pct(np.abs(np.sin(theta) + 0.05 * np.sin(3 * theta))) == pytest.approx(5.0, rel=1e-6)


def test_pfc_load_garbled_fails(tmp_path):
    path = tmp_path / "pfc.txt"
    path.write_text("0 1 2 3\n" * 2000)
    with pytest.raises(ValueError):
        load(str(path))


def test_pfc_load_short_fails(tmp_path):
    path = tmp_path / "pfc.txt"
    path.write_text("0 1 2 3 4\n" * 10)
    with pytest.raises(ValueError):
        load(str(path))


# agreement

def test_agreement_both_orders():
    assert difference_pct(100e-6, 101e-6) == pytest.approx(1.0)
    assert difference_pct(101e-6, 100e-6) == pytest.approx(100 / 101 * 1.0)


def test_agreement_rejects_a_zero_current():
    with pytest.raises(ValueError):
        difference_pct(0.0, 100e-6)


# the model itself, compiled once

MODEL_SOURCES = ["model/mdiv_analog.sv", "model/mdiv_model.sv", "rtl/mdiv_cal.sv", "tests/rtl/mdiv_model_static_tb.sv"]


@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "static.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [os.path.join(ROOT, source) for source in MODEL_SOURCES],
                   check=True)
    return binary


def model_parameters(vos=-2e-3, bend=0.0):
    values = {"temp_c": 27.0, "nf": 1.02, "vos_v": vos, "centre_v": -0.15e-3}
    values.update({f"trim_v_{bit}": -0.3e-3 * 2**bit for bit in range(6)})
    currents = [1e-6, 5e-6, 20e-6, 50e-6, 100e-6, 200e-6]
    values.update({f"table_a_{k}": current for k, current in enumerate(currents)})
    for channel in (1, 2, 3):
        # channel 1 bends by `bend` for each factor e below 100 ua
        values.update({f"ratio{channel}_{k}": 1 + (bend * math.log(100e-6 / c) if channel == 1 else 0.0)
                       for k, c in enumerate(currents)})
    values.update({"loop_fc_hz": 2e6, "loop_pm_deg": 70.0, "loop_fc_cal_hz": 2e6, "loop_pm_cal_deg": 70.0})
    values.update({"ref_ratio": 1.0, "sink_ratio": 1.0, "rk_ohm": 164e3, "cmp_offset_v": 0.0, "series_ohm": 0.0})
    return values


def run_model(binary, folder, lines):
    (folder / "mdiv.params").write_text("".join(lines))
    return subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)


def expected_iout(values, ratio1=1.0):
    vt = model_params.BOLTZMANN * (values["temp_c"] + 273.15) / model_params.CHARGE
    vtrim = values["trim_v_5"]
    return 30e-6 * ratio1 * 40e-6 / 60e-6 * math.exp((values["vos_v"] - vtrim) / (values["nf"] * vt))


@pytest.mark.parametrize("vos", [-2e-3, 2e-3])
def test_model_mid_code_known_answer(model_binary, tmp_path, vos):
    values = model_parameters(vos=vos)
    result = run_model(model_binary, tmp_path, [f"{k} = {v!r}\n" for k, v in values.items()])
    assert result.returncode == 0, result.stdout
    assert read_figure(result.stdout, "trim_code") == 32
    assert read_figure(result.stdout, "iout_a") == pytest.approx(expected_iout(values), rel=1e-6)


def test_model_channel_ratio_between_points(model_binary, tmp_path):
    values = model_parameters(bend=0.01)
    result = run_model(model_binary, tmp_path, [f"{k} = {v!r}\n" for k, v in values.items()])
    assert result.returncode == 0, result.stdout
    # 30 ua lies between the 20 and 50 ua points, linear in ln(i), so the bend is exact
    ratio1 = 1 + 0.01 * math.log(100 / 30)
    assert read_figure(result.stdout, "iout_a") == pytest.approx(expected_iout(values, ratio1), rel=1e-6)


def test_model_missing_parameter_fails(model_binary, tmp_path):
    lines = [f"{k} = {v!r}\n" for k, v in model_parameters().items() if k != "rk_ohm"]
    assert run_model(model_binary, tmp_path, lines).returncode != 0


def test_model_repeated_parameter_fails(model_binary, tmp_path):
    lines = [f"{k} = {v!r}\n" for k, v in model_parameters().items()]
    assert run_model(model_binary, tmp_path, lines + lines[:1]).returncode != 0


def test_model_garbled_parameter_fails(model_binary, tmp_path):
    lines = [f"{k} = {v!r}\n" for k, v in model_parameters().items()]
    lines[1] = "nf = x\n"
    assert run_model(model_binary, tmp_path, lines).returncode != 0


def test_model_unknown_parameter_fails(model_binary, tmp_path):
    lines = [f"{k} = {v!r}\n" for k, v in model_parameters().items()]
    assert run_model(model_binary, tmp_path, lines + ["gain = 1.0\n"]).returncode != 0


def test_model_missing_file_fails(model_binary, tmp_path):
    assert subprocess.run(["vvp", "-n", str(model_binary)], cwd=tmp_path, capture_output=True).returncode != 0


# the model at held-code points, as the model bench compares it with the transistors

@pytest.fixture(scope="module")
def points_binary(tmp_path_factory):
    binary = tmp_path_factory.mktemp("points") / "points.vvp"
    sources = ["model/mdiv_analog.sv", "benches/model_points_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [os.path.join(ROOT, source) for source in sources],
                   check=True)
    return binary


def run_points(binary, folder, points, code="+code=32"):
    values = model_parameters(bend=0.01)
    (folder / "mdiv.params").write_text("".join(f"{k} = {v!r}\n" for k, v in values.items()))
    (folder / "points.txt").write_text(points)
    return values, subprocess.run(["vvp", "-n", str(binary), code], cwd=folder, capture_output=True, text=True)


def test_model_points_known_answer(points_binary, tmp_path):
    values, result = run_points(points_binary, tmp_path, "3e-05 4e-05 6e-05\n0.0002 5e-06 1e-05\n")
    assert result.returncode == 0, result.stdout
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith("point ")]
    assert len(rows) == 2
    # the centring cell is on with the held code
    vt = model_params.BOLTZMANN * 300.15 / model_params.CHARGE
    centre = math.exp(-values["centre_v"] / (values["nf"] * vt))
    assert float(rows[0][4]) == pytest.approx(expected_iout(values, 1 + 0.01 * math.log(100 / 30)) * centre, rel=1e-6)
    # 200 ua is beyond the table's last point, where channel 1 is held; 5 ua sits on channel 2's point
    gain = math.exp((values["vos_v"] - values["trim_v_5"] - values["centre_v"]) / (values["nf"] * vt))
    expected = 200e-6 * (1 + 0.01 * math.log(0.5)) * 5e-6 / 10e-6 * gain
    assert float(rows[1][4]) == pytest.approx(expected, rel=1e-6)


def test_model_points_other_code(points_binary, tmp_path):
    values, result = run_points(points_binary, tmp_path, "0.0001 0.0001 0.0001\n", code="+code=33")
    assert result.returncode == 0, result.stdout
    vt = model_params.BOLTZMANN * 300.15 / model_params.CHARGE
    vtrim = values["trim_v_5"] + values["trim_v_0"] + values["centre_v"]
    expected = 100e-6 * math.exp((values["vos_v"] - vtrim) / (values["nf"] * vt))
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith("point ")]
    assert float(rows[0][4]) == pytest.approx(expected, rel=1e-6)


def test_model_points_garbled_file_fails(points_binary, tmp_path):
    assert run_points(points_binary, tmp_path, "3e-05 x 6e-05\n")[1].returncode != 0


def test_model_points_empty_file_fails(points_binary, tmp_path):
    assert run_points(points_binary, tmp_path, "")[1].returncode != 0


def test_model_points_without_a_code_fails(points_binary, tmp_path):
    assert run_points(points_binary, tmp_path, "3e-05 4e-05 6e-05\n", code="+other=1")[1].returncode != 0
