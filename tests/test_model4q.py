import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model4q_params  # noqa: E402
from agreement4q import signed_difference_pct  # noqa: E402
from line4q_post import error_max_pct, load, second_pct, thd_pct  # noqa: E402
from read_figure import read_figure  # noqa: E402

PERIOD = 20000


def line(second=0.0, third=0.0, phase=0.3):
    """one line period of 200 ua with harmonics given against the fundamental"""
    angle = 2 * np.pi * np.arange(PERIOD) / PERIOD
    return 200e-6 * (np.sin(angle) + second * np.sin(2 * angle + phase) + third * np.sin(3 * angle))


# thd and second harmonic

def test_second_harmonic_known_answer():
    assert second_pct(line(second=0.01, third=0.02)) == pytest.approx(1.0, rel=1e-6)
    assert thd_pct(line(second=0.01, third=0.02)) == pytest.approx(100 * math.sqrt(0.01**2 + 0.02**2), rel=1e-6)


def test_second_harmonic_of_twice_the_size_reads_twice():
    assert second_pct(line(second=0.02)) == pytest.approx(2.0, rel=1e-6)
    assert thd_pct(line(second=0.02)) == pytest.approx(2.0, rel=1e-6)


def test_clean_sine_reads_no_distortion():
    assert thd_pct(line()) < 1e-9
    assert second_pct(-line()) < 1e-9


def test_negative_half_with_the_wrong_sign_is_caught():
    # a rectified line has no fundamental, so its distortion is far beyond any limit
    assert thd_pct(np.abs(line())) > 1e3


def test_negative_half_two_percent_low_gives_its_second_harmonic():
    current = line()
    current[current < 0] *= 0.98
    # half the gain step goes to the fundamental, 2/(3 pi) of it to the second harmonic
    assert second_pct(current) == pytest.approx(100 * 0.02 * 2 / (3 * math.pi) / 0.99, rel=1e-3)


def test_too_few_samples_fail():
    with pytest.raises(ValueError):
        thd_pct(line()[:80])


def test_no_fundamental_fails():
    with pytest.raises(ValueError):
        second_pct(np.zeros(PERIOD))


# largest error

def samples(iout_scale, ix=(50e-6, -100e-6)):
    ix = np.array(ix)
    iy = np.full(len(ix), 60e-6)
    iz = np.full(len(ix), 100e-6)
    return ix, iy, iz, ix * iy / iz * np.array(iout_scale)


@pytest.mark.parametrize("scale, worst", [((1.01, 1.03), 3.0), ((1.03, 1.01), 3.0), ((0.97, 1.01), 3.0)])
def test_error_finds_the_worst_in_both_orders(scale, worst):
    assert error_max_pct(*samples(scale)) == pytest.approx(worst, rel=1e-9)


def test_error_of_the_wrong_sign_and_of_twice_the_current():
    assert error_max_pct(*samples((1.0, -1.0))) == pytest.approx(200.0, rel=1e-9)
    assert error_max_pct(*samples((1.0, 2.0))) == pytest.approx(100.0, rel=1e-9)


def test_error_ignores_small_inputs_of_either_sign():
    assert error_max_pct(*samples((1.02, -1.0, 3.0), ix=(100e-6, -4e-6, 4.9e-6))) == pytest.approx(2.0, rel=1e-9)


def test_error_with_no_usable_sample_fails():
    with pytest.raises(ValueError):
        error_max_pct(*samples((1.0, 1.0), ix=(1e-6, -4e-6)))


def write_cycle(path, rows):
    np.savetxt(path, rows)
    return path


def test_load_reads_a_cycle(tmp_path):
    ix = line()
    rows = np.column_stack([np.arange(PERIOD) * 1e-6, ix, np.full(PERIOD, 60e-6), np.full(PERIOD, 1e-4), 0.6 * ix])
    data = load(write_cycle(tmp_path / "line4q.txt", rows))
    assert data.shape == (PERIOD, 5)


def test_load_garbled_fails(tmp_path):
    rows = np.ones((3000, 5))
    rows[7, 4] = np.nan
    with pytest.raises(ValueError):
        load(write_cycle(tmp_path / "line4q.txt", rows))
    (tmp_path / "words.txt").write_text("0 1 2 3 four\n" * 3000)
    with pytest.raises(ValueError):
        load(tmp_path / "words.txt")


def test_load_short_or_narrow_fails(tmp_path):
    with pytest.raises(ValueError):
        load(write_cycle(tmp_path / "short.txt", np.ones((100, 5))))
    with pytest.raises(ValueError):
        load(write_cycle(tmp_path / "narrow.txt", np.ones((3000, 4))))


def test_load_missing_fails(tmp_path):
    with pytest.raises(OSError):
        load(tmp_path / "absent.txt")


# rectifier and steering parameters

def rect_log(positive=1.002, negative=0.997):
    lines = []
    for current in model4q_params.CURRENTS:
        lines.append(f"rect {current:g} {positive * current:g} 1.4")
        lines.append(f"rect {-current:g} {negative * current:g} 1.4")
    return "\n".join(lines) + "\n"


def test_rect_tables_known_answer():
    table, positive, negative = model4q_params.rect_tables(rect_log())
    assert table == pytest.approx(model4q_params.CURRENTS)
    assert positive == pytest.approx([1.002] * 6)
    assert negative == pytest.approx([0.997] * 6)


def test_rect_tables_keep_the_signs_apart():
    _, positive, negative = model4q_params.rect_tables(rect_log(positive=0.997, negative=1.002))
    assert positive[0] == pytest.approx(0.997) and negative[0] == pytest.approx(1.002)


def test_rect_missing_point_fails():
    text = "\n".join(line for line in rect_log().splitlines() if not line.startswith("rect -5e-05 "))
    with pytest.raises(ValueError):
        model4q_params.rect_tables(text)


def test_rect_garbled_or_repeated_fails():
    with pytest.raises(ValueError):
        model4q_params.rect_tables(rect_log() + "rect 1e-06 nan 1.4\n")
    with pytest.raises(ValueError):
        model4q_params.rect_tables(rect_log() + "rect 1e-06\n")
    with pytest.raises(ValueError):
        model4q_params.rect_tables(rect_log() + rect_log().splitlines()[0] + "\n")


def ramp(delay_down=4e-6, delay_up=2e-6, slope=0.0628, on=-1e-6, off=-0.5e-6, vdd=3.3, residual=0.0):
    """+3 ua down to -3 ua and back; the new half conducts a given time after each zero crossing, while
    the old half's output decays from `residual` with a 1 us time constant"""
    time = np.arange(0, 200e-6, 20e-9)
    half = 100e-6
    pin = np.where(time < half, 3e-6 - slope * time, 3e-6 - slope * (2 * half - time))
    crossing_down = 3e-6 / slope
    crossing_up = 2 * half - crossing_down
    out = np.abs(pin)
    for crossing, delay in ((crossing_down, delay_down), (crossing_up, delay_up)):
        dead = (time > crossing - 1e-9) & (time < crossing + delay)
        out[dead] = residual * np.exp(-(time[dead] - crossing) / 1e-6)
    high = np.zeros(len(time), dtype=bool)
    high[(time < half) & (pin < on)] = True
    high[(time >= half) & (pin < off)] = True
    return time, pin, out, np.where(high, vdd, 0.0)


def test_crossing_constants_known_answer():
    time, pin, out, _ = ramp()
    positive, negative = model4q_params.crossing_constants(time, pin, out)
    # a ramp of slope s off for t gives s t^3 / 6
    assert negative == pytest.approx(0.0628 * 4e-6**3 / 6, rel=0.03)
    assert positive == pytest.approx(0.0628 * 2e-6**3 / 6, rel=0.05)


def test_crossing_behind_the_old_half_decaying():
    time, pin, out, _ = ramp(residual=0.2e-6)
    positive, negative = model4q_params.crossing_constants(time, pin, out)
    assert negative == pytest.approx(0.0628 * 4e-6**3 / 6, rel=0.03)
    assert positive == pytest.approx(0.0628 * 2e-6**3 / 6, rel=0.05)


def test_crossing_that_never_conducts_fails():
    time, pin, out, _ = ramp()
    out[pin < 0] = 0
    with pytest.raises(ValueError):
        model4q_params.crossing_constants(time, pin, out)


def test_sign_trips_known_answer():
    time, pin, _, level = ramp()
    on, off, edges = model4q_params.sign_trips(pin, level, 3.3)
    assert on == pytest.approx(-1e-6, abs=2e-9)
    assert off == pytest.approx(-0.5e-6, abs=2e-9)
    assert edges == 2


def test_sign_chatter_is_counted_and_the_outer_edges_kept():
    time, pin, _, level = ramp()
    first = int(np.flatnonzero(level > 1.65)[0])
    level[first + 2:first + 8:2] = 0
    on, off, edges = model4q_params.sign_trips(pin, level, 3.3)
    assert on == pytest.approx(-1e-6, abs=2e-9)
    assert off == pytest.approx(-0.5e-6, abs=2e-9)
    assert edges == 8


def test_sign_without_hysteresis_or_stuck_fails():
    time, pin, _, level = ramp(on=-0.5e-6, off=-1e-6)
    with pytest.raises(ValueError):
        model4q_params.sign_trips(pin, level, 3.3)
    with pytest.raises(ValueError):
        model4q_params.sign_trips(pin, np.zeros(len(pin)), 3.3)


def test_ramp_file_garbled_fails(tmp_path):
    time, pin, out, level = ramp()
    rows = np.column_stack([time, pin, time, out, time, level])
    np.savetxt(tmp_path / "good.txt", rows)
    assert len(model4q_params.load_ramp(tmp_path / "good.txt")[0]) == len(time)
    rows[:, 2] += 1e-9
    np.savetxt(tmp_path / "skewed.txt", rows)
    with pytest.raises(ValueError):
        model4q_params.load_ramp(tmp_path / "skewed.txt")
    with pytest.raises(OSError):
        model4q_params.load_ramp(tmp_path / "absent.txt")


def steer_log(source=0.999, sink=1.004):
    lines = []
    for current in model4q_params.CURRENTS:
        lines.append(f"steer 0 {current:g} {source * current:g}")
        lines.append(f"steer 1 {current:g} {-sink * current:g}")
    return "\n".join(lines) + "\n"


def test_steer_tables_known_answer():
    _, source, sink = model4q_params.steer_tables(steer_log())
    assert source == pytest.approx([0.999] * 6)
    assert sink == pytest.approx([1.004] * 6)


def test_steer_wrong_sign_fails():
    with pytest.raises(ValueError):
        model4q_params.steer_tables(steer_log(sink=-1.004))


def test_steer_missing_point_fails():
    with pytest.raises(ValueError):
        model4q_params.steer_tables("\n".join(steer_log().splitlines()[1:]))


# agreement

def test_agreement_signed_both_orders():
    assert signed_difference_pct(-100e-6, -101e-6) == pytest.approx(1.0, rel=1e-9)
    assert signed_difference_pct(-101e-6, -100e-6) == pytest.approx(100 / 101, rel=1e-9)


def test_agreement_of_opposite_signs_or_zero_fails():
    with pytest.raises(ValueError):
        signed_difference_pct(-100e-6, 100e-6)
    with pytest.raises(ValueError):
        signed_difference_pct(0.0, -100e-6)


# the model itself, compiled once

MODEL = ["model/mdiv_analog.sv", "model/mdiv_model.sv", "model/mdiv_rect.sv", "model/mdiv_steer.sv",
         "model/mdiv4q_model.sv", "rtl/mdiv_cal.sv"]
CURRENTS = model4q_params.CURRENTS


def compile_model(folder, sources):
    binary = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", str(binary)]
                   + [os.path.join(ROOT, source) for source in sources], check=True)
    return binary


@pytest.fixture(scope="module")
def static_binary(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model4q"), MODEL + ["tests/rtl/mdiv4q_model_static_tb.sv"])


@pytest.fixture(scope="module")
def ramp_binary(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("rect"), ["model/mdiv_rect.sv", "tests/rtl/mdiv_rect_ramp_tb.sv"])


def core_parameters():
    values = {"temp_c": 27.0, "nf": 1.02, "vos_v": 0.0, "centre_v": 0.0, "series_ohm": 0.0}
    values.update({f"trim_v_{bit}": -0.3e-3 * 2**bit for bit in range(5)})
    # bit 5 cancels nothing at the mid code, so the core's gain there is exactly one
    values["trim_v_5"] = 0.0
    values.update({f"table_a_{k}": current for k, current in enumerate(CURRENTS)})
    values.update({f"ratio{channel}_{k}": 1.0 for channel in (1, 2, 3) for k in range(6)})
    values.update({"loop_fc_hz": 2e6, "loop_pm_deg": 70.0, "loop_fc_cal_hz": 2e6, "loop_pm_cal_deg": 70.0})
    values.update({"ref_ratio": 1.0, "sink_ratio": 1.0, "rk_ohm": 164e3, "cmp_offset_v": 0.0})
    return values


def rect_parameters(positive=1.01, negative=0.98, cross_positive=1e-22, cross_negative=2e-22):
    values = {f"table_a_{k}": current for k, current in enumerate(CURRENTS)}
    values.update({f"positive_{k}": positive for k in range(6)})
    values.update({f"negative_{k}": negative for k in range(6)})
    values.update({"cross_positive_as2": cross_positive, "cross_negative_as2": cross_negative,
                   "sign_on_a": -1e-6, "sign_off_a": -0.5e-6})
    return values


def steer_parameters(source=1.0, sink=1.005):
    values = {f"table_a_{k}": current for k, current in enumerate(CURRENTS)}
    values.update({f"source_{k}": source for k in range(6)})
    values.update({f"sink_{k}": sink for k in range(6)})
    return values


def write_parameters(folder, rect=None, steer=None):
    for name, values in (("mdiv", core_parameters()), ("mdiv_rect", rect or rect_parameters()),
                         ("mdiv_steer", steer or steer_parameters())):
        (folder / f"{name}.params").write_text("".join(f"{key} = {value!r}\n" for key, value in values.items()))


def run_static(binary, folder, ix, iy):
    return subprocess.run(["vvp", "-n", str(binary), f"+ix={ix!r}", f"+iy={iy!r}"], cwd=folder,
                          capture_output=True, text=True)


@pytest.mark.parametrize("ix, iy", [(30e-6, 40e-6), (-30e-6, 40e-6), (30e-6, -40e-6), (-30e-6, -40e-6)])
def test_model_four_quadrants_known_answer(static_binary, tmp_path, ix, iy):
    write_parameters(tmp_path)
    result = run_static(static_binary, tmp_path, ix, iy)
    assert result.returncode == 0, result.stdout + result.stderr
    magnitude = lambda current: abs(current) * (1.01 if current > 0 else 0.98)  # noqa: E731
    steering = 1.005 if (ix < 0) != (iy < 0) else 1.0
    expected = math.copysign(magnitude(ix) * magnitude(iy) / 60e-6 * steering, ix * iy)
    assert read_figure(result.stdout, "sx") == (ix < 0)
    assert read_figure(result.stdout, "sy") == (iy < 0)
    assert read_figure(result.stdout, "iout_a") == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("block", ["mdiv_rect", "mdiv_steer"])
def test_model_missing_or_garbled_parameter_fails(static_binary, tmp_path, block):
    write_parameters(tmp_path)
    path = tmp_path / f"{block}.params"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[1:]))
    assert run_static(static_binary, tmp_path, 30e-6, 40e-6).returncode != 0
    path.write_text("".join(lines) + "table_a_0 = 1e-6\n")
    assert run_static(static_binary, tmp_path, 30e-6, 40e-6).returncode != 0
    path.write_text("".join(lines[:-1]) + lines[-1].split("=")[0] + "= many\n")
    assert run_static(static_binary, tmp_path, 30e-6, 40e-6).returncode != 0
    path.unlink()
    assert run_static(static_binary, tmp_path, 30e-6, 40e-6).returncode != 0


def test_rectifier_crossing_and_sign(ramp_binary, tmp_path):
    # at 0.1 a/s the halves conduct 2 us (positive) and 5 us (negative) after the zero crossing
    values = rect_parameters(cross_positive=0.1 * 2e-6**3 / 6, cross_negative=0.1 * 5e-6**3 / 6)
    (tmp_path / "mdiv_rect.params").write_text("".join(f"{k} = {v!r}\n" for k, v in values.items()))
    result = subprocess.run(["vvp", "-n", str(ramp_binary)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert read_figure(result.stdout, "negative_on_s") == pytest.approx(5e-6, abs=30e-9)
    assert read_figure(result.stdout, "positive_on_s") == pytest.approx(2e-6, abs=30e-9)
    assert read_figure(result.stdout, "sign_on_a") == pytest.approx(-1e-6, abs=2e-9)
    assert read_figure(result.stdout, "sign_off_a") == pytest.approx(-0.5e-6, abs=2e-9)
    assert read_figure(result.stdout, "out_a") == pytest.approx(2e-6 * 1.01, rel=1e-6)
