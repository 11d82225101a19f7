import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import deadtime  # noqa: E402
import rawfile  # noqa: E402
import stress  # noqa: E402

STRESS_NODES = ("in", "out", "vin", "vdd", "a", "b", "xtop.mid", "xtop.bias", "xtop.xinv.n1")
SLOPE = 3e9
SEGMENTS = ("xcore.xseg1", "xcore.xseg3")


def figures(text):
    values = {}
    for line in text.splitlines():
        if "=" in line:
            name, _, value = line.partition("=")
            values[name.strip()] = float(value)
    return values


# raw file reader

@pytest.fixture(scope="module")
def ngspice_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "meas_raw.sp", folder)
    result = subprocess.run(["ngspice", "-b", "meas_raw.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "meas_raw.raw").is_file():
        pytest.fail("ngspice failed on meas_raw.sp:\n" + result.stdout + result.stderr)
    return folder


def test_reads_binary_raw_from_ngspice(ngspice_raw):
    vectors = rawfile.read(ngspice_raw / "meas_raw.raw")
    time = vectors["time"]
    assert time[-1] == pytest.approx(1e-6)
    assert vectors["in"] == pytest.approx(2e6 * time, abs=1e-9)

    # 1k + 1k over 2k, then halved inside the nested instance
    assert vectors["xouter.node"] == pytest.approx(0.5 * vectors["in"], abs=1e-9)
    assert vectors["xouter.xa.mid"] == pytest.approx(0.75 * vectors["in"], abs=1e-9)
    assert vectors["V(xouter.xa.mid)"] is vectors["xouter.xa.mid"]
    assert np.all(vectors["0"] == 0) and len(vectors["gnd"]) == len(time)
    assert "i(v1)" in vectors
    with pytest.raises(KeyError):
        vectors["xouter.xa.nothing"]


def test_ascii_raw_matches_binary(ngspice_raw):
    binary = rawfile.read(ngspice_raw / "meas_raw.raw")
    text = rawfile.read(ngspice_raw / "meas_raw.txt")
    assert list(binary) == list(text)
    for name in binary:
        assert text[name] == pytest.approx(binary[name], rel=1e-12, abs=1e-15)


@pytest.mark.parametrize("damage", ["truncate", "cut header", "bad count", "junk tail", "empty", "not raw"])
def test_damaged_raw_fails(ngspice_raw, tmp_path, damage):
    data = (ngspice_raw / "meas_raw.raw").read_bytes()
    marker = data.index(b"Binary:\n")
    damaged = {
        "truncate": data[:-12],
        "cut header": data[:marker - 40],
        "bad count": data.replace(b"No. Points:", b"No. Points: x", 1),
        "junk tail": data + b"\x01\x02\x03garbage",
        "empty": b"",
        "not raw": b"\x89PNG\r\n" + bytes(range(256)) * 8,
    }[damage]
    path = tmp_path / "damaged.raw"
    path.write_bytes(damaged)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_truncated_ascii_raw_fails(ngspice_raw, tmp_path):
    text = (ngspice_raw / "meas_raw.txt").read_text().splitlines()
    path = tmp_path / "damaged.txt"
    path.write_text("\n".join(text[:-5]) + "\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")


# device stress

def stress_folder(tmp_path, peaks, replace=None, drop=()):
    """Every node at 0 V except the given (node, volts, seconds) peaks, each one sample wide."""
    run = (CASES / "meas_stress_run.sp").read_text()
    if replace:
        run = run.replace(*replace)
    (tmp_path / "run.sp").write_text(run)
    shutil.copy(CASES / "meas_stress_cells.spice", tmp_path / "cells.spice")
    time = np.linspace(0, 10e-9, 101)
    vectors = {"time": time}
    for node in STRESS_NODES:
        if node not in drop:
            vectors[node] = np.zeros_like(time)
    for node, volts, seconds in peaks:
        vectors[node][int(round(seconds / 1e-10))] = volts
    rawfile.write(tmp_path / "stress.raw", vectors)
    return tmp_path


def run_stress(folder, monkeypatch, capsys, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = stress.main(list(arguments))
    output = capsys.readouterr()
    return code, output.out, output.err


def test_flattened_device_nodes():
    top, globals_ = stress.read_netlist([(CASES / "meas_stress_run.sp", True),
                                         (CASES / "meas_stress_cells.spice", False)])
    devices = {device.path: (device.model, device.nodes) for device in stress.flatten(top, globals_)}
    assert devices == {
        "xtop.xclamp.xd": ("sky130_fd_pr__diode_pw2nd_05v5", ["out", "0"]),
        "xtop.xinv.xn1": ("sky130_fd_pr__nfet_01v8", ["xtop.mid", "in", "xtop.xinv.n1", "0"]),
        "xtop.xinv.xn2": ("sky130_fd_pr__nfet_01v8", ["xtop.xinv.n1", "in", "0", "0"]),
        "xtop.xinv.xp": ("sky130_fd_pr__pfet_01v8", ["xtop.mid", "in", "vdd", "vdd"]),
        "xtop.xhv": ("sky130_fd_pr__nfet_g5v0d10v5", ["out", "xtop.bias", "vin", "0"]),
        "xtop.xr": ("sky130_fd_pr__res_high_po", ["out", "0"]),
        "xlone": ("sky130_fd_pr__pfet_01v8_lvt", ["a", "b", "0", "0"]),
    }


def test_core_device_at_90_percent(tmp_path, monkeypatch, capsys):
    folder = stress_folder(tmp_path, [("xtop.xinv.n1", 1.755, 5e-9)])
    code, out, _ = run_stress(folder, monkeypatch, capsys)
    assert code == 0
    assert figures(out) == {"stress_pct": pytest.approx(90.0, abs=0.01)}
    assert "xtop.xinv.n1" in out and "5.0000 us" not in out and "0.0050 us" in out


def test_core_device_terminals(tmp_path, monkeypatch, capsys):
    folder = stress_folder(tmp_path, [("a", 1.755, 5e-9)])
    code, out, _ = run_stress(folder, monkeypatch, capsys)
    assert code == 0
    assert figures(out)["stress_pct"] == pytest.approx(90.0, abs=0.01)
    assert "worst xlone (sky130_fd_pr__pfet_01v8_lvt) d-g between a and b: 1.7550 V" in out


def test_thick_gate_at_54_percent(tmp_path, monkeypatch, capsys):
    folder = stress_folder(tmp_path, [("xtop.bias", 3.0, 4e-9)])
    code, out, _ = run_stress(folder, monkeypatch, capsys)
    assert code == 0
    assert figures(out)["stress_pct"] == pytest.approx(100 * 3.0 / 5.5, abs=0.01)
    assert "xtop.xhv" in out and re.search(r" (g-[dsb]|[dsb]-g) ", out)


def test_thick_drain_rated_apart_from_gate(tmp_path, monkeypatch, capsys):
    folder = stress_folder(tmp_path, [("out", 6.0, 4e-9), ("xtop.bias", 3.0, 4e-9)])
    code, out, _ = run_stress(folder, monkeypatch, capsys)
    assert code == 0
    assert figures(out)["stress_pct"] == pytest.approx(100 * 6.0 / 10.5, abs=0.01)


@pytest.mark.parametrize("core, thick, percent, worst", [
    (1.5, 5.0, 100 * 5.0 / 5.5, "xtop.xhv"),
    (1.8, 4.4, 100 * 1.8 / 1.95, "xlone"),
])
def test_worst_device_either_order(tmp_path, monkeypatch, capsys, core, thick, percent, worst):
    folder = stress_folder(tmp_path, [("a", core, 3e-9), ("xtop.bias", thick, 7e-9)])
    code, out, _ = run_stress(folder, monkeypatch, capsys)
    assert code == 0
    assert figures(out)["stress_pct"] == pytest.approx(percent, abs=0.01)
    assert f"worst {worst} " in out


def test_start_time_skips_settling(tmp_path, monkeypatch, capsys):
    folder = stress_folder(tmp_path, [("xtop.xinv.n1", 1.9, 1e-9), ("xtop.xinv.n1", 1.755, 5e-9)])
    code, out, _ = run_stress(folder, monkeypatch, capsys, "2n")
    assert code == 0 and figures(out)["stress_pct"] == pytest.approx(90.0, abs=0.01)
    code, out, _ = run_stress(folder, monkeypatch, capsys)
    assert code == 0 and figures(out)["stress_pct"] == pytest.approx(100 * 1.9 / 1.95, abs=0.01)


@pytest.mark.parametrize("case", ["missing node", "missing raw", "unknown device", "undefined cell",
                                  "bare kit model"])
def test_stress_failures(tmp_path, monkeypatch, capsys, case):
    replace = {
        "unknown device": ("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pnp_05v5_w0p68l0p68"),
        "undefined cell": ("meas_inv wn=2", "meas_absent wn=2"),
        "bare kit model": ("vsupply vin", "m1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\nvsupply vin"),
    }.get(case)
    drop = ("xtop.xinv.n1",) if case == "missing node" else ()
    folder = stress_folder(tmp_path, [("a", 1.0, 3e-9)], replace=replace, drop=drop)
    if case == "missing raw":
        (folder / "stress.raw").unlink()
    code, out, err = run_stress(folder, monkeypatch, capsys)
    assert code != 0
    assert "stress_pct" not in out
    assert err.strip()


def test_stress_command_line(tmp_path):
    folder = stress_folder(tmp_path, [("xtop.xinv.n1", 1.755, 5e-9)])
    result = subprocess.run([sys.executable, "benches/stress.py"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"stress_pct": pytest.approx(90.0, abs=0.01)}


def test_write_command_lists_rated_nodes(tmp_path, monkeypatch, capsys):
    folder = stress_folder(tmp_path, [])
    code, out, _ = run_stress(folder, monkeypatch, capsys, "--write-command", "stress.raw")
    assert code == 0
    lines = out.splitlines()
    assert lines[1:4:2] == [".control", ".endc"]
    words = lines[2].split()
    assert words[:2] == ["write", "stress.raw"]
    # every rated terminal once, no ground, nothing else
    assert sorted(words[2:]) == sorted(f"v({node})" for node in STRESS_NODES)


def test_write_command_fails_on_garbled_netlist(tmp_path, monkeypatch, capsys):
    folder = stress_folder(tmp_path, [], replace=("meas_inv wn=2", "meas_absent wn=2"))
    code, out, err = run_stress(folder, monkeypatch, capsys, "--write-command", "stress.raw")
    assert code != 0 and "write" not in out and err.strip()


def test_write_command_in_ngspice(tmp_path):
    """The printed block, sourced after a run, writes the rated nodes alone, no model-internal ones."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    (tmp_path / "run.sp").write_text((CASES / "stress_write_run.sp").read_text())
    (tmp_path / "cells.spice").write_text(f".lib {kit} tt\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "ROOT": str(ROOT)})
    assert (tmp_path / "stress.raw").exists(), result.stdout[-2000:]
    vectors = rawfile.read(tmp_path / "stress.raw")
    assert sorted(set(vectors.columns) - {"time"}) == ["a", "vdd", "x1.n1", "y"]


# dead time

def on_level(time, intervals):
    """Gate drive of an nmos crossing 0.5 V at each interval edge, with 1 ns ramps between 0 and 3 V."""
    level = np.zeros_like(time)
    for start, stop in intervals:
        edge = np.minimum(0.5 + SLOPE * (time - start), 0.5 - SLOPE * (time - stop))
        level = np.maximum(level, np.clip(edge, 0.0, 3.0))
    return level


def phases_folder(tmp_path, switches, supply=3.0, drop=(), bottom=None):
    end = max(stop for intervals in switches.values() for _, stop in intervals) + 20e-9
    time = np.arange(0, end, 0.05e-9)
    # the gate levels are drawn against ground, so the middle switches' terminals sit there too
    vectors = {"time": time, "vin": np.full_like(time, supply), "cft": np.zeros_like(time),
               "cfb": np.zeros_like(time) if bottom is None else bottom(time), "vout": np.zeros_like(time)}
    for segment in SEGMENTS:
        for switch in (1, 2, 3, 4):
            level = on_level(time, switches.get((segment, switch), []))
            # s1 is the pmos, so it is on when its gate falls below vin - vt
            gate = np.maximum(supply - level, 0.0) if switch == 1 else level
            vectors[f"{segment}.g{switch}"] = gate
    for name in drop:
        del vectors[name]
    rawfile.write(tmp_path / "phases.raw", vectors)
    return tmp_path


def clocked(period, dead_12, dead_21, cycles=4):
    """Alternating phases with the given dead times, set by a different switch and segment at each edge."""
    switches = {}

    def add(segment, switch, start, stop):
        switches.setdefault((SEGMENTS[segment], switch), []).append((start, stop))

    start = 10e-9
    for _ in range(cycles):
        stop = start + period / 2
        add(0, 3, start, stop - 2e-9)
        add(0, 1, start + 0.4e-9, stop)
        add(1, 3, start + 0.6e-9, stop - 1.5e-9)
        add(1, 1, start + 0.5e-9, stop - 1e-9)

        start = stop + dead_12
        stop = start + period / 2
        add(0, 4, start + 0.3e-9, stop - 1e-9)
        add(0, 2, start + 0.5e-9, stop - 0.5e-9)
        add(1, 4, start, stop - 2e-9)
        add(1, 2, start + 0.2e-9, stop)
        start = stop + dead_21
    return switches


def run_deadtime(folder, monkeypatch, capsys, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = deadtime.main(list(arguments))
    output = capsys.readouterr()
    return code, output.out, output.err


@pytest.mark.parametrize("dead_12, dead_21", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_dead_time_each_direction(tmp_path, monkeypatch, capsys, dead_12, dead_21):
    folder = phases_folder(tmp_path, clocked(100e-9, dead_12, dead_21))
    code, out, _ = run_deadtime(folder, monkeypatch, capsys)
    assert code == 0
    assert figures(out) == {"dead_ns": pytest.approx(3.0, abs=0.01), "dead_max_ns": pytest.approx(5.0, abs=0.01)}
    assert f"phase 1 to 2: 4 transitions, {dead_12 * 1e9:.3f} to {dead_12 * 1e9:.3f} ns" in out
    assert f"phase 2 to 1: 3 transitions, {dead_21 * 1e9:.3f} to {dead_21 * 1e9:.3f} ns" in out


def test_overlap_is_negative(tmp_path, monkeypatch, capsys):
    folder = phases_folder(tmp_path, clocked(100e-9, -2e-9, 4e-9))
    code, out, _ = run_deadtime(folder, monkeypatch, capsys)
    assert code == 0
    assert figures(out) == {"dead_ns": pytest.approx(-2.0, abs=0.01), "dead_max_ns": pytest.approx(4.0, abs=0.01)}


def test_pmos_threshold_follows_vin(tmp_path, monkeypatch, capsys):
    folder = phases_folder(tmp_path, clocked(100e-9, 3e-9, 5e-9), supply=2.5)
    code, out, _ = run_deadtime(folder, monkeypatch, capsys)
    assert code == 0
    assert figures(out) == {"dead_ns": pytest.approx(3.0, abs=0.01), "dead_max_ns": pytest.approx(5.0, abs=0.01)}


def test_inverted_pmos_gate_reads_as_overlap(tmp_path, monkeypatch, capsys):
    switches = clocked(100e-9, 3e-9, 5e-9)
    folder = phases_folder(tmp_path, switches)
    vectors = rawfile.read(folder / "phases.raw")
    written = {name: np.array(vectors[name]) for name in vectors}
    for segment in SEGMENTS:
        written[f"{segment}.g1"] = 3.0 - written[f"{segment}.g1"]
    rawfile.write(folder / "phases.raw", written)
    code, out, _ = run_deadtime(folder, monkeypatch, capsys)
    assert code == 0
    assert figures(out)["dead_ns"] < -40.0


def test_start_time_and_long_gap(tmp_path, monkeypatch, capsys):
    switches = clocked(100e-9, 3e-9, 5e-9)
    last_off = max(stop for _, stop in switches[(SEGMENTS[1], 2)])
    switches[(SEGMENTS[0], 1)].append((last_off + 2e-6, last_off + 2.05e-6))
    folder = phases_folder(tmp_path, switches)
    code, out, _ = run_deadtime(folder, monkeypatch, capsys, "--from", "150n")
    assert code == 0
    assert figures(out) == {"dead_ns": pytest.approx(3.0, abs=0.01), "dead_max_ns": pytest.approx(5.0, abs=0.01)}
    assert "phase 1 to 2: 3 transitions" in out and "phase 2 to 1: 2 transitions" in out
    assert "long gap from phase 2" in out and "(2.0000 us)" in out


def conducts(out, phase):
    match = re.search(rf"phase {phase} conducts (\d+) times, (\S+) to (\S+) ns", out)
    assert match, out
    return int(match.group(1)), float(match.group(2)), float(match.group(3))


def test_conduction_needs_both_switches(tmp_path, monkeypatch, capsys):
    folder = phases_folder(tmp_path, clocked(100e-9, 3e-9, 5e-9))
    code, out, _ = run_deadtime(folder, monkeypatch, capsys)
    assert code == 0
    assert conducts(out, 1) == (3, pytest.approx(48.1, abs=0.01), pytest.approx(48.1, abs=0.01))
    assert conducts(out, 2) == (3, pytest.approx(48.8, abs=0.01), pytest.approx(48.8, abs=0.01))
    assert "phase 1 conducts -0.700 ns longer than phase 2" in out


@pytest.mark.parametrize("cycle", [1, 2])
def test_conduction_range_either_order(tmp_path, monkeypatch, capsys, cycle):
    switches = clocked(100e-9, 3e-9, 5e-9)
    for segment in SEGMENTS:
        start, stop = switches[(segment, 4)][cycle]
        switches[(segment, 4)][cycle] = (start, stop - 10e-9)
    folder = phases_folder(tmp_path, switches)
    code, out, _ = run_deadtime(folder, monkeypatch, capsys)
    assert code == 0
    assert conducts(out, 2) == (3, pytest.approx(38.8, abs=0.01), pytest.approx(48.8, abs=0.01))


def test_conduction_cut_by_clock_stop_left_out(tmp_path, monkeypatch, capsys):
    switches = clocked(100e-9, 3e-9, 5e-9)
    last_off = max(stop for _, stop in switches[(SEGMENTS[1], 2)])
    switches[(SEGMENTS[0], 1)].append((last_off + 2e-6, last_off + 2.02e-6))
    switches[(SEGMENTS[0], 3)].append((last_off + 2e-6, last_off + 2.02e-6))
    folder = phases_folder(tmp_path, switches)
    code, out, _ = run_deadtime(folder, monkeypatch, capsys, "--from", "150n")
    assert code == 0
    assert conducts(out, 1) == (2, pytest.approx(48.1, abs=0.01), pytest.approx(48.1, abs=0.01))
    assert conducts(out, 2) == (2, pytest.approx(48.8, abs=0.01), pytest.approx(48.8, abs=0.01))


def test_phase_that_never_conducts_fails(tmp_path, monkeypatch, capsys):
    switches = clocked(100e-9, 3e-9, 5e-9)
    for segment in SEGMENTS:
        switches[(segment, 3)] = [(start - 30e-9, start - 25e-9) for start, _ in switches[(segment, 1)]]
    folder = phases_folder(tmp_path, switches)
    code, out, err = run_deadtime(folder, monkeypatch, capsys)
    assert code != 0
    assert "dead_ns" not in out
    assert "phase 1 never conducts" in err


def test_off_s3_conducts_from_cfb_below_ground(tmp_path, monkeypatch, capsys):
    # cfb pulled 0.7 v below ground at 100 ns, while phase 2 is on until 113 ns and s3's gate is at 0
    switches = clocked(100e-9, 3e-9, 5e-9)
    folder = phases_folder(tmp_path, switches,
                           bottom=lambda time: np.where((time > 100e-9) & (time < 103e-9), -0.7, 0.0))
    code, out, _ = run_deadtime(folder, monkeypatch, capsys)
    assert code == 0
    assert figures(out)["dead_ns"] == pytest.approx(-13.0, abs=0.1)


def test_s2_reference_is_its_own_lower_terminal(tmp_path, monkeypatch, capsys):
    # cft below ground at 40 ns turns on s2 inside phase 1, which lasts until 60 ns
    switches = clocked(100e-9, 3e-9, 5e-9)
    folder = phases_folder(tmp_path, switches)
    vectors = rawfile.read(folder / "phases.raw")
    written = {name: np.array(vectors[name]) for name in vectors}
    time = written["time"]
    written["cft"] = np.where((time > 40e-9) & (time < 42e-9), -0.7, written["cft"])
    rawfile.write(folder / "phases.raw", written)
    code, out, _ = run_deadtime(folder, monkeypatch, capsys)
    assert code == 0
    assert figures(out)["dead_ns"] == pytest.approx(-20.0, abs=0.1)


@pytest.mark.parametrize("case", ["missing gate", "missing vin", "missing cfb", "one phase only", "missing raw"])
def test_deadtime_failures(tmp_path, monkeypatch, capsys, case):
    switches = clocked(100e-9, 3e-9, 5e-9)
    if case == "one phase only":
        switches = {key: value for key, value in switches.items() if key[1] in (2, 4)}
    drop = {"missing gate": ("xcore.xseg3.g2",), "missing vin": ("vin",), "missing cfb": ("cfb",)}.get(case, ())
    folder = phases_folder(tmp_path, switches, drop=drop)
    if case == "missing raw":
        (folder / "phases.raw").unlink()
    code, out, err = run_deadtime(folder, monkeypatch, capsys)
    assert code != 0
    assert "dead_ns" not in out
    assert err.strip()


def test_deadtime_command_line(tmp_path):
    folder = phases_folder(tmp_path, clocked(100e-9, 3e-9, 5e-9))
    result = subprocess.run([sys.executable, "benches/deadtime.py", "--vt", "0.5", "--max-gap", "1u"], cwd=ROOT,
                            capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"dead_ns": pytest.approx(3.0, abs=0.01),
                                      "dead_max_ns": pytest.approx(5.0, abs=0.01)}


def test_raw_repeated_current_names_load_but_repeated_nodes_fail(tmp_path):
    body = np.arange(6, dtype="<f8").tobytes()
    def header(second, kind):
        return ("Title: t\nDate: none\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
                f"No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\t{second}\t{kind}\n\t2\t{second}\t{kind}\n"
                "Binary:\n").encode("ascii")
    currents = tmp_path / "currents.raw"
    currents.write_bytes(header("i(a.bridge)", "current") + body)
    vectors = rawfile.read(currents)
    assert list(vectors["i(a.bridge)"]) == [1.0, 4.0]
    assert list(vectors["i(a.bridge)#2"]) == [2.0, 5.0]
    nodes = tmp_path / "nodes.raw"
    nodes.write_bytes(header("v(n1)", "voltage") + body)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(nodes)
