import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

NETLIST = """* extracted
.subckt cell a b g pw
X0 a g b pw nmos ad=1.5 pd=10.3 as=1.5 ps=10.3 w=10 l=0.5
X1 b g a pw nmos ad=1.5 pd=10.3 as=3 ps=20.6 w=10 l=0.5
X2 a g b pw nmos ad=1.5 pd=10.3 as=1.5 ps=10.3 w=10 l=0.5
X3 pw b a pw nmos ad=2 pd=12 as=2 ps=12 w=10 l=0.5
C0 a pw 1.5f
.ends cell
"""


def devices(lines):
    found = []
    for line in lines:
        if line.startswith("X"):
            fields = line.split()
            found.append((fields[1:6], dict(field.split("=") for field in fields[6:])))
    return found


def test_parallel_fingers_merge_whatever_their_orientation():
    merged = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    found = devices(merged)
    assert len(found) == 2
    terminals, parameters = found[0]
    assert terminals == ["a", "g", "b", "pw", "nmos"]
    assert float(parameters["m"]) == 3
    assert float(parameters["w"]) == 10
    # the areas are kept in total: 3 fingers of 1.5 and one extra 1.5 on a shared side
    assert float(parameters["ad"]) * 3 + float(parameters["as"]) * 3 == pytest.approx(10.5)
    assert float(parameters["pd"]) * 3 + float(parameters["ps"]) * 3 == pytest.approx(72.1)
    assert float(found[1][1]["m"]) == 1


def test_other_lines_and_order_are_kept():
    merged = "".join(merge_fingers.merge(NETLIST.splitlines(keepends=True)))
    assert "C0 a pw 1.5f" in merged
    assert merged.index(".subckt") < merged.index("X0") < merged.index(".ends")


def test_existing_multiplier_counts():
    netlist = NETLIST.replace("w=10 l=0.5\nX1", "w=10 l=0.5 m=2\nX1", 1)
    found = devices(merge_fingers.merge(netlist.splitlines(keepends=True)))
    assert float(found[0][1]["m"]) == 4


@pytest.mark.parametrize("damage", ["ad=1.5 pd=10.3 as=1.5 ps=10.3 w=10 l=0.5\nX1", "w=10 l=0.5\nX1"])
def test_garbled_device_fails(tmp_path, damage):
    broken = {"ad=1.5 pd=10.3 as=1.5 ps=10.3 w=10 l=0.5\nX1": "ad=x pd=10.3 as=1.5 ps=10.3 w=10 l=0.5\nX1",
              "w=10 l=0.5\nX1": "l=0.5\nX1"}[damage]
    netlist = NETLIST.replace(damage, broken, 1)
    source = tmp_path / "cell.spice"
    source.write_text(netlist)
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) != 0
    assert not (tmp_path / "out.spice").exists()


def test_missing_or_empty_netlist_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) != 0
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a\n.ends\n")
    assert merge_fingers.main([str(empty), str(tmp_path / "out.spice")]) != 0


def test_command_line(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    result = subprocess.run([sys.executable, "layout/merge_fingers.py", str(source), str(tmp_path / "out.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert len(devices((tmp_path / "out.spice").read_text().splitlines())) == 2
