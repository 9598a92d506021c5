import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic_cases  # noqa: E402
from logic_figures import combine, main  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


# logic_figures

def test_totals_known_answer():
    total, notes = combine([(6, case("logic_sweep.log")), (4, case("logic_sequence.log"))])
    assert total == {"cases": 10, "beyond_range": 2, "residual_max_lsb": pytest.approx(0.491), "failures": 3}
    assert len(notes) == 4
    assert notes[0].startswith("miss sweep_lsb0.27mv")


def test_largest_residual_in_both_orders():
    forward, _ = combine([(6, case("logic_sweep.log")), (4, case("logic_sequence.log"))])
    backward, _ = combine([(4, case("logic_sequence.log")), (6, case("logic_sweep.log"))])
    assert forward["residual_max_lsb"] == backward["residual_max_lsb"] == pytest.approx(0.491)


def test_missing_figure_fails():
    text = case("logic_sequence.log").replace("failures = 1\n", "")
    with pytest.raises(ValueError):
        combine([(4, text)])


def test_repeated_figure_fails():
    with pytest.raises(ValueError):
        combine([(4, case("logic_sequence.log") + "failures = 0\n")])


def test_garbled_count_fails():
    with pytest.raises(ValueError):
        combine([(4, case("logic_sequence.log").replace("failures = 1", "failures = 1.5"))])
    with pytest.raises(ValueError):
        combine([(4, case("logic_sequence.log").replace("residual_max_lsb = 0.101", "residual_max_lsb = nan"))])


def test_cases_that_did_not_run_fail():
    with pytest.raises(ValueError):
        combine([(5, case("logic_sequence.log"))])


def test_failures_without_a_named_case_fail():
    text = "\n".join(line for line in case("logic_sequence.log").splitlines() if not line.startswith("miss"))
    with pytest.raises(ValueError):
        combine([(4, text)])


def test_beyond_range_lines_must_match_their_count():
    text = case("logic_sweep.log").replace("beyond_range = 2", "beyond_range = 3")
    with pytest.raises(ValueError):
        combine([(6, text)])


def test_missing_log_fails(tmp_path):
    (tmp_path / "cases.txt").write_text("a sweep 0 0\n")
    with pytest.raises(OSError):
        main([str(tmp_path)])


# logic_cases

def test_every_case_holds_the_forty_three_parameters_once(tmp_path):
    for group, cases in logic_cases.GROUPS.items():
        count = logic_cases.write(str(tmp_path / group), cases())
        listing = (tmp_path / group / "cases.txt").read_text().splitlines()
        assert len(listing) == count
        for index in (0, count - 1):
            lines = (tmp_path / group / f"case_{index:04d}.params").read_text().splitlines()
            names = [line.split(" = ")[0] for line in lines]
            assert len(names) == len(set(names)) == 43


def test_sweep_crosses_the_trim_range_in_quarter_steps():
    for lsb, _ in logic_cases.STEPS:
        offsets = [values["vos_v"] / lsb for name, kind, _, _, values in logic_cases.sweep()
                   if values["trim_v_0"] == pytest.approx(-lsb)]
        offsets = sorted(set(round(value, 6) for value in offsets))
        steps = [b - a for a, b in zip(offsets, offsets[1:])]
        assert max(steps) <= 0.25
        assert offsets[0] < -64 and offsets[-1] > 0
