import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "reduce.py")
CASE = os.path.join(ROOT, "tests", "cases", "reduce_fingers.spice")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import reduce  # noqa: E402


def devices(text):
    """name: (nodes and model, parameters) of every X line"""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, nodes, model, params = reduce.parse_device(line)
            found[name] = (nodes + [model], params)
    return found


def reduced():
    with open(CASE) as handle:
        return reduce.reduce(handle.read())


def test_fingers_in_both_orders_become_one_device_with_m_2():
    text, read, written, dropped = reduced()
    nmos = [d for d in devices(text).values() if d[0][-1] == "sg13_hv_nmos"]
    assert len(nmos) == 1
    nodes, params = nmos[0]
    assert nodes[:4] == ["A", "G", "VSS", "VSS"]
    assert reduce.number(params["m"]) == 2
    assert params["w"] == "10u" and params["l"] == "2u"


def test_areas_follow_their_nodes_and_keep_their_sums():
    nodes, params = [d for d in devices(reduced()[0]).values() if d[0][-1] == "sg13_hv_nmos"][0]
    # A side 1.9p in both fingers, VSS side 3.4p in both, whichever node a finger calls its drain
    assert reduce.number(params["ad"]) == pytest.approx(1.9e-12, rel=1e-6, abs=0)
    assert reduce.number(params["as"]) == pytest.approx(3.4e-12, rel=1e-6, abs=0)
    assert reduce.number(params["pd"]) == pytest.approx(10.38e-6, rel=1e-6, abs=0)
    assert reduce.number(params["ps"]) == pytest.approx(20.68e-6, rel=1e-6, abs=0)


def test_the_same_fingers_listed_in_the_other_order_give_the_same_device():
    with open(CASE) as handle:
        lines = handle.read().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    first = devices(reduced()[0])
    second = devices(reduce.reduce("\n".join(lines))[0])
    assert sorted(map(str, first.values())) == sorted(map(str, second.values()))


def test_shorted_dummies_are_dropped_and_npn_units_kept_apart():
    text, read, written, dropped = reduced()
    found = devices(text)
    assert (read, dropped, written) == (7, 2, 4)
    assert "X3" not in found and "X6" not in found
    assert [name for name, d in found.items() if d[0][-1] == "npn13g2"] == ["X4", "X5"]
    assert "Cw0 A B 1.5e-15" in text


def test_spice_numbers():
    assert reduce.number("1.9p") == pytest.approx(1.9e-12, rel=1e-6, abs=0)
    assert reduce.number("10u") == pytest.approx(1e-5, rel=1e-6, abs=0)
    assert reduce.number("2meg") == pytest.approx(2e6, rel=1e-6, abs=0)
    assert reduce.number("3") == 3


@pytest.mark.parametrize("text", [
    ".subckt blk A B\nX0 A G B B sg13_hv_nmos w=1u l=1u\n",             # no .ends
    ".subckt blk A B\nX0 A G B B sg13_hv_nmos w=1u =1u\n.ends blk\n",     # garbled parameter
    ".subckt blk A B\nM0 A G B B nmos w=1u\n.ends blk\n",                 # a line it does not know
    ".subckt blk A B\nX0 A G B sg13_hv_nmos w=1u l=1u\n.ends blk\n",      # a MOS with three nodes
    "* nothing\n",                                                       # no device
])
def test_garbled_netlists_fail(text):
    with pytest.raises(ValueError):
        reduce.reduce(text)


def test_the_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "none.spice" in result.stderr


def test_the_command_writes_the_reduced_netlist(tmp_path):
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, SCRIPT, CASE, str(out)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "7 devices read, 2 shorted dropped, 4 written" in out.read_text()
