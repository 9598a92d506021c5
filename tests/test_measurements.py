import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from compose import inline  # noqa: E402
from read_figure import read_figure  # noqa: E402
from thd_post import largest_thd  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


# thd_post

def test_thd_known_report():
    assert largest_thd(case("fourier_two.log"), expected=2) == pytest.approx(1.5)


def test_thd_picks_the_larger_in_both_orders():
    text = case("fourier_two.log")
    first, second = text.split("Fourier analysis for", 2)[1:]
    swapped = "Fourier analysis for" + second + "Fourier analysis for" + first
    assert largest_thd(text, expected=2) == largest_thd(swapped, expected=2) == pytest.approx(1.5)


def test_thd_missing_report_fails():
    text = case("fourier_two.log").split("Fourier analysis for")[1]
    with pytest.raises(ValueError):
        largest_thd(text, expected=2)


def test_thd_garbled_value_fails():
    with pytest.raises(ValueError):
        largest_thd(case("fourier_garbled.log"), expected=2)


def test_thd_post_fails_without_log(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "thd_post.py")],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "thd_pct" not in result.stdout


# read_figure

def test_figure_known_value():
    assert read_figure(case("gain_dc.log"), "err_cal_max_pct") == pytest.approx(1.07485)


def test_figure_is_not_confused_with_a_longer_name():
    assert read_figure(case("gain_dc.log"), "err_cal_low_max_pct") == pytest.approx(0.881564)


def test_figure_negative_sign_kept():
    assert read_figure("offset = -2.5\n", "offset") == -2.5


def test_figure_missing_fails():
    with pytest.raises(ValueError):
        read_figure(case("gain_dc.log"), "trim_code")


def test_figure_twice_fails():
    with pytest.raises(ValueError):
        read_figure("trim_code = 31\ntrim_code = 32\n", "trim_code")


def test_figure_garbled_fails():
    with pytest.raises(ValueError):
        read_figure("trim_code = 3l\n", "trim_code")
    with pytest.raises(ValueError):
        read_figure("trim_code = nan\n", "trim_code")


def test_read_figure_refuses_an_ngspice_error(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: no such vector as code.\ntrim_code = 31\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "read_figure.py"),
                             str(log), "trim_code"], capture_output=True, text=True)
    assert result.returncode != 0


def test_read_figure_rounds_the_code(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trim_code = 44.9999\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "read_figure.py"),
                             str(log), "trim_code"], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.strip() == "45"


# compose

def test_inline_replaces_root_and_nests(tmp_path):
    (tmp_path / "inner.sp").write_text("x1 a b $ROOT/model\n")
    (tmp_path / "outer.sp").write_text("* title\n.include $ROOT/inner.sp\nr1 a 0 1k\n")
    lines = inline(str(tmp_path / "outer.sp"), str(tmp_path), set())
    assert lines == ["* title\n", f"x1 a b {tmp_path}/model\n", "r1 a 0 1k\n"]


def test_inline_swaps_one_include(tmp_path):
    (tmp_path / "cell.sp").write_text("r1 a b 1k\n")
    (tmp_path / "other.sp").write_text("r1 a b 2k\n")
    (tmp_path / "deck.sp").write_text("* title\n.include $ROOT/cell.sp\n")
    lines = inline(str(tmp_path / "deck.sp"), str(tmp_path), set(), {"cell.sp": str(tmp_path / "other.sp")})
    assert lines == ["* title\n", "r1 a b 2k\n"]


def test_inline_refuses_a_loop(tmp_path):
    (tmp_path / "a.sp").write_text("* a\n.include $ROOT/a.sp\n")
    with pytest.raises(ValueError):
        inline(str(tmp_path / "a.sp"), str(tmp_path), set())


def test_inline_missing_file_fails(tmp_path):
    (tmp_path / "a.sp").write_text("* a\n.include $ROOT/none.sp\n")
    with pytest.raises(OSError):
        inline(str(tmp_path / "a.sp"), str(tmp_path), set())


# plot_transfer

sys.path.insert(0, os.path.join(ROOT, "scripts"))
from plot_transfer import read_points  # noqa: E402


def test_points_known_rows():
    rows = read_points(case("gain_points.log"))
    assert rows.shape == (3, 5)
    assert rows[1, 0] == pytest.approx(200e-6)
    assert rows[1, 3] == pytest.approx(59.4e-6)
    assert rows[1, 4] == pytest.approx(-0.9)


def test_points_split_line_fails():
    text = case("gain_points.log").replace("point 1E-06 6E-05", "point 1E-Note: Starting dynamic gmin stepping\n")
    with pytest.raises(ValueError):
        read_points(text)


def test_points_missing_fail():
    with pytest.raises(ValueError):
        read_points("err_cal_max_pct = 0.9\n")


# compare_points

from compare_points import largest_shift  # noqa: E402


def test_shift_known_answer():
    reference = case("gain_points.log")
    changed = reference.replace(" -0.9", " -1.4")
    shift, point = largest_shift(reference, changed)
    assert shift == pytest.approx(-0.5)
    assert point[0] == pytest.approx(200e-6)


def test_shift_picks_the_larger_in_both_orders():
    reference = case("gain_points.log")
    lines = reference.splitlines()
    points = [index for index, line in enumerate(lines) if line.startswith("point ")]
    changed = list(lines)
    changed[points[0]] = lines[points[0]].rsplit(" ", 1)[0] + " 5"
    changed[points[-1]] = lines[points[-1]].rsplit(" ", 1)[0] + " -5"
    first = largest_shift(reference, "\n".join(changed))
    assert first[0] == pytest.approx(-6.7)
    swapped = list(lines)
    swapped[points[0]] = lines[points[0]].rsplit(" ", 1)[0] + " -5"
    swapped[points[-1]] = lines[points[-1]].rsplit(" ", 1)[0] + " 5"
    second = largest_shift(reference, "\n".join(swapped))
    assert second[0] == pytest.approx(-5.2)


def test_shift_of_different_points_fails():
    reference = case("gain_points.log")
    changed = reference.replace("point 1E-06", "point 2E-06", 1)
    with pytest.raises(ValueError):
        largest_shift(reference, changed)


def test_shift_with_a_missing_log_fails():
    with pytest.raises(ValueError):
        largest_shift(case("gain_points.log"), "legs_shift_max_pct = 0.1\n")


# compose: d_cosim arguments

def test_cosim_path_with_capitals_becomes_a_lowercase_link(tmp_path):
    from compose import link_cosim
    target = tmp_path / "Build" / "Logic.vvp"
    target.parent.mkdir()
    target.write_text("vvp")
    line = f'.model rtl d_cosim simulation="ivlng" sim_args=["{target}"]\n'
    out = link_cosim(line, str(tmp_path))
    assert out == '.model rtl d_cosim simulation="ivlng" sim_args=["./logic.vvp"]\n'
    assert os.path.realpath(tmp_path / "logic.vvp") == os.path.realpath(target)


def test_cosim_missing_file_fails(tmp_path):
    from compose import link_cosim
    line = f'.model rtl d_cosim simulation="ivlng" sim_args=["{tmp_path}/none.vvp"]\n'
    with pytest.raises(FileNotFoundError):
        link_cosim(line, str(tmp_path))


def test_line_without_cosim_is_kept(tmp_path):
    from compose import link_cosim
    assert link_cosim("vdd vdd 0 3.3\n", str(tmp_path)) == "vdd vdd 0 3.3\n"


# model_points: the model against the transistors

from model_points import largest_difference  # noqa: E402


def scaled(text, factors):
    """the gain_points case with the Iout of its 5 uA and 200 uA points scaled"""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "point" and fields[1] in factors:
            fields[4] = f"{float(fields[4]) * factors[fields[1]]:.9g}"
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def test_model_points_known_answer():
    transistors = case("gain_points.log")
    difference, point = largest_difference(transistors, scaled(transistors, {"5E-06": 1.01}))
    assert difference == pytest.approx(1.0, rel=1e-3)
    assert point[0] == pytest.approx(5e-6)


def test_model_points_low_model_counts_too():
    transistors = case("gain_points.log")
    difference, point = largest_difference(transistors, scaled(transistors, {"0.0002": 0.98}))
    assert difference == pytest.approx(2.0, rel=1e-3)
    assert point[0] == pytest.approx(200e-6)


def test_model_points_picks_the_larger_in_both_orders():
    transistors = case("gain_points.log")
    first = largest_difference(transistors, scaled(transistors, {"5E-06": 1.003, "0.0002": 0.995}))
    second = largest_difference(transistors, scaled(transistors, {"5E-06": 1.005, "0.0002": 0.997}))
    assert first[0] == pytest.approx(0.5, rel=1e-3) and first[1][0] == pytest.approx(200e-6)
    assert second[0] == pytest.approx(0.5, rel=1e-3) and second[1][0] == pytest.approx(5e-6)


def test_model_points_leave_out_the_1_ua_end():
    transistors = case("gain_points.log")
    difference, _ = largest_difference(transistors, scaled(transistors, {"1E-06": 1.5}))
    assert difference == pytest.approx(0.0)


def test_model_points_missing_point_fails():
    transistors = case("gain_points.log")
    model = "\n".join(line for line in transistors.splitlines() if not line.startswith("point 5E-06"))
    with pytest.raises(ValueError):
        largest_difference(transistors, model)


def test_model_points_garbled_line_fails():
    transistors = case("gain_points.log")
    with pytest.raises(ValueError):
        largest_difference(transistors, transistors.replace("point 5E-06 6E-05", "point 5E-06"))


def test_model_points_empty_model_fails():
    with pytest.raises(ValueError):
        largest_difference(case("gain_points.log"), "points = 0\n")


# same_draw

def sampled_deck(path, prefix):
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    lines = ["* deck", f".lib {models}/cornerMOShv.lib mos_tt_mismatch", ".option seed=3",
             ".subckt pair d1 d2", "x1 d1 d1 0 0 sg13_hv_nmos w=1u l=1u", "x2 d2 d2 0 0 sg13_hv_nmos w=1u l=1u",
             ".ends"]
    lines += [f"x{index} e{index} e{index} 0 0 sg13_hv_nmos w=2u l=1u" for index in range(prefix)]
    lines += ["i1 0 d1 10u", "i2 0 d2 10u", "xtop d1 d2 pair", ".control", "op", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def same_draw(*arguments):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "same_draw.py"), *arguments],
                          capture_output=True, text=True, env=environment)


@pytest.fixture
def spiceinit(tmp_path):
    init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    (tmp_path / ".spiceinit").write_text(open(init).read())
    return tmp_path


def test_same_draw_with_the_same_devices_before(spiceinit):
    first = sampled_deck(spiceinit / "first.sp", 1)
    second = sampled_deck(spiceinit / "second.sp", 1)
    result = same_draw(first, "xtop", second, "xtop")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "2 devices drawn alike"


def test_same_draw_fails_with_a_device_more_before(spiceinit):
    first = sampled_deck(spiceinit / "first.sp", 1)
    second = sampled_deck(spiceinit / "second.sp", 2)
    result = same_draw(first, "xtop", second, "xtop")
    assert result.returncode != 0
    assert "2 of 2 devices differ" in result.stderr


def test_same_draw_fails_on_a_missing_top_or_deck(spiceinit):
    first = sampled_deck(spiceinit / "first.sp", 1)
    assert same_draw(first, "xtop", first, "xother").returncode != 0
    assert same_draw(first, "xtop", str(spiceinit / "none.sp"), "xtop").returncode != 0
    assert same_draw(first, "xtop").returncode != 0
