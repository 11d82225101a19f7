import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import tolerance  # noqa: E402
from tolerance import ToleranceError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "tolerance"
CONFIG = CASES / "config.toml"


def by_figure(lines):
    return {(cells[0], cells[1]): cells[2:] for cells in lines}


def test_known_difference_and_margin():
    lines = by_figure(tolerance.compare(CASES / "known", CONFIG))
    # the ff_hot row at 3.9 ns does not judge tt
    assert lines[("phases tt", "dead_ns")] == ["4", "3.6", "-0.4", "3", "0.133, flagged"]
    assert lines[("phases tt", "dead_max_ns")] == ["5", "5.5", "+0.5", "10", "0.050"]
    assert len(lines) == 2


def test_nearer_limit_and_rows_by_condition():
    lines = by_figure(tolerance.compare(CASES / "minmax", CONFIG))
    assert lines[("steady tt duty=0.5 iload=0.1 vin=3.0", "ratio")] == ["0.485", "0.4856", "+0.0006", "0.005",
                                                                       "0.120, flagged"]
    assert lines[("steady tt duty=0.5 iload=0.1 vin=2.5", "ratio")] == ["0.497", "0.4968", "-0.0002", "0.003",
                                                                       "0.067"]
    assert lines[("steady tt duty=0.5 iload=0.1 vin=3.0", "ripple_mv")][3:] == ["20", "0.050"]
    # away from the deck's duty only the duty row judges, and the ratio row none
    assert lines[("steady tt duty=0.49 iload=0.1 vin=3.0", "ripple_mv")][3:] == ["5", "0.200, flagged"]
    assert lines[("steady tt duty=0.49 iload=0.1 vin=3.0", "ratio")][3:] == ["", ""]


def test_margin_in_both_orders():
    both = {"min": 0.48, "max": 0.5}
    assert tolerance.margin([both], 0.485) == pytest.approx(0.005)
    assert tolerance.margin([both], 0.497) == pytest.approx(0.003)
    rows = [{"max": 90}, {"max": 80}]
    assert tolerance.margin(rows, 75) == 5
    assert tolerance.margin(rows[::-1], 75) == 5
    assert tolerance.margin([{"min": 1}], 0.5) == -0.5
    assert tolerance.margin([], 0.5) is None


@pytest.mark.parametrize("case, message", [
    ("one_side", "dead_max_ns is in"),
    ("garbled", "4.0.0"),
    ("missing_pair", "no reference=0 run"),
    ("absent", "no run folders"),
])
def test_broken_inputs_fail(case, message, capsys):
    with pytest.raises(ToleranceError, match=message):
        tolerance.compare(CASES / case, CONFIG)
    assert tolerance.main([str(CASES / case), "--config", str(CONFIG)]) == 1
    assert message in capsys.readouterr().err


def test_folder_names():
    corners = {"tt": {}, "ff_hot": {}}
    assert tolerance.parse_folder("ff_hot_reference_1.0", corners) == ("ff_hot", {"reference": "1.0"})
    assert tolerance.parse_folder("tt_iload_0_reference_0.0_vin_3.0", corners) == (
        "tt", {"iload": "0", "reference": "0.0", "vin": "3.0"})
    with pytest.raises(ToleranceError):
        tolerance.parse_folder("nokit_reference_1.0", corners)
    with pytest.raises(ToleranceError):
        tolerance.parse_folder("tt_reference", corners)


def test_numbers():
    assert tolerance.number("10n") == pytest.approx(1e-8)
    assert tolerance.number("3.0") == 3.0
    with pytest.raises(ToleranceError):
        tolerance.number("4.0.0")


def test_command_bench_log():
    lines = by_figure(tolerance.compare(CASES / "command", CONFIG))
    assert lines[("phases tt", "dead_ns")] == ["4", "3.8", "-0.2", "3", "0.067"]
    assert lines[("phases tt", "dead_max_ns")][:3] == ["5", "5", "+0"]
