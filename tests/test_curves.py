import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import curves  # noqa: E402
import rawfile  # noqa: E402
from curves import CurveError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def folder(run, bench, corner):
    path = run / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    return path


# raw files and logs

def test_raw_missing_garbled_or_short(tmp_path):
    with pytest.raises(CurveError, match="absent.raw"):
        curves.read_raw(tmp_path / "absent.raw", ["vout"])

    path = tmp_path / "garbled.raw"
    path.write_text("Title: none\nthis is not a raw file\n")
    with pytest.raises(CurveError, match="garbled.raw"):
        curves.read_raw(path, ["vout"])

    time = np.linspace(0, 1e-6, 11)
    rawfile.write(path, {"time": time, "vout": np.ones(11)})
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(CurveError, match="truncated"):
        curves.read_raw(path, ["vout"])

    rawfile.write(path, {"time": time, "vout": np.ones(11)})
    with pytest.raises(CurveError, match="no vector pgood"):
        curves.read_raw(path, ["vout", "pgood"])

    rawfile.write(path, {"time": time[::-1], "vout": np.ones(11)})
    with pytest.raises(CurveError, match="increasing"):
        curves.read_raw(path, ["vout"])


def test_log_value(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("rout                =  4.029750e-01\necho \"rout_ohm = $&rout\"\nrout_ohm = 0.402975\n")
    assert curves.read_log_value(path, "rout_ohm") == pytest.approx(0.402975, rel=1e-9)
    assert curves.read_log_value(path, "rout") == pytest.approx(0.402975, rel=1e-9)

    # a measure and its echo under one name, the echo last
    path.write_text("vin_avg             =  2.498995e+00 from=  2.0e-05 to=  4.0e-05\nvin_avg = 2.4989950000e+00\n")
    assert curves.read_log_value(path, "vin_avg") == pytest.approx(2.498995, rel=1e-9)

    with pytest.raises(CurveError, match="no line rise_v"):
        curves.read_log_value(path, "rise_v")
    path.write_text("rise_v = 1.0995.3\n")
    with pytest.raises(CurveError, match="cannot read rise_v"):
        curves.read_log_value(path, "rise_v")
    path.write_text("rise_v = nan\n")
    with pytest.raises(CurveError):
        curves.read_log_value(path, "rise_v")
    with pytest.raises(CurveError, match="absent.log"):
        curves.read_log_value(tmp_path / "absent.log", "rise_v")


# cold start and wake-up

def startup_raw(path, drop=None):
    time = np.linspace(0, 100e-6, 1001)
    vectors = {"time": time, "vout": 1.5 * (1 - np.exp(-time / 20e-6)),
               "i(vmeas_vin)": np.where(np.isclose(time, 20e-6), 0.25, 0.01),
               "pgood": np.where(time > 80e-6, 1.8, 0.0), "vdd18": np.full_like(time, 1.8)}
    for bit in range(8):
        vectors[f"xdut.en{bit}"] = np.where(time >= (10 + 5 * bit) * 1e-6, 1.8, 0.0)
    if drop:
        del vectors[drop]
    rawfile.write(path, vectors)


def test_startup_counts_segments_and_scales_current(tmp_path):
    startup_raw(folder(tmp_path, "startup", "tt") / "curves.raw")
    data = curves.read_startup(tmp_path)
    time = data["time_us"]
    assert time[-1] == pytest.approx(100)
    enabled = dict(zip(np.round(time, 3), data["enabled"]))
    assert (enabled[9.9], enabled[10.0], enabled[27.0], enabled[44.9], enabled[45.0]) == (0, 1, 4, 7, 8)
    assert data["iin_ma"].max() == pytest.approx(250)
    assert data["iin_ma"][0] == pytest.approx(10)
    assert data["vout"][-1] == pytest.approx(1.5 * (1 - np.exp(-5)))


def test_startup_enable_below_half_vdd18_is_off(tmp_path):
    path = folder(tmp_path, "startup", "tt") / "curves.raw"
    startup_raw(path)
    vectors = dict(rawfile.read(path))
    vectors = {"time": vectors["time"], **{key: value for key, value in vectors.items() if key != "time"}}
    vectors["xdut.en7"] = 0.8 * (vectors["xdut.en7"] > 0)
    rawfile.write(path, vectors)
    assert curves.read_startup(tmp_path)["enabled"].max() == 7


def test_startup_missing_vector_or_file(tmp_path):
    with pytest.raises(CurveError, match="startup/tt/curves.raw"):
        curves.read_startup(tmp_path)
    startup_raw(folder(tmp_path, "startup", "tt") / "curves.raw", drop="xdut.en5")
    with pytest.raises(CurveError, match="xdut.en5"):
        curves.read_startup(tmp_path)


def test_wakeup(tmp_path):
    time = np.linspace(0, 100e-6, 501)
    pd = np.where((time >= 10e-6) & (time < 60e-6), 1.8, 0.0)
    rawfile.write(folder(tmp_path, "powerdown", "tt") / "curves.raw",
                  {"time": time, "vout": np.where(pd > 0, 0.0, 1.5), "i(vmeas_vin)": np.where(pd > 0, 1e-6, 2e-3),
                   "pd": pd, "pgood": np.zeros_like(time)})
    data = curves.read_wakeup(tmp_path)
    at_30 = np.argmin(abs(data["time_us"] - 30))
    at_80 = np.argmin(abs(data["time_us"] - 80))
    assert (data["pd"][at_30], data["pd"][at_80]) == (1.8, 0.0)
    assert (data["vout"][at_30], data["vout"][at_80]) == (0.0, 1.5)
    assert data["iin_ma"][at_30] == pytest.approx(1e-3)
    assert data["iin_ma"][at_80] == pytest.approx(2)

    (tmp_path / "spec/powerdown/tt/curves.raw").write_bytes(b"")
    with pytest.raises(CurveError, match="empty"):
        curves.read_wakeup(tmp_path)


# power-good loop

def pgood_run(run, thresholds, stop=600e-6):
    time = np.arange(0, stop, 0.1e-6)
    vout = np.interp(time, [0, 5e-6, 15e-6, 255e-6, 265e-6, 545e-6, 600e-6],
                     [1.0, 1.0, 1.04, 1.16, 1.16, 1.02, 1.02])
    rise, fall = thresholds["tt"]
    pgood = np.where(((time < 260e-6) & (vout > rise)) | ((time >= 260e-6) & (vout > fall)), 1.8, 0.0)
    rawfile.write(folder(run, "pgood", "tt") / "curves.raw", {"time": time, "vout": vout, "pgood": pgood})
    for corner, (up, down) in thresholds.items():
        (folder(run, "pgood", corner) / "run.log").write_text(f"voutrise = {up}\nrise_v = {up}\nfall_v = {down}\n")


THRESHOLDS = {"tt": (1.0995, 1.0714), "ss_cold": (1.0989, 1.0720), "ss_hot": (1.1026, 1.0684),
              "ff_cold": (1.0974, 1.0736), "ff_hot": (1.1001, 1.0710)}


def test_pgood_loop_and_thresholds(tmp_path):
    pgood_run(tmp_path, THRESHOLDS)
    data = curves.read_pgood(tmp_path)
    assert data["thresholds"] == THRESHOLDS

    # the rising branch turns on at the upper threshold, the falling one off at the lower
    vout, pgood = data["up"]
    assert vout[np.argmax(pgood > 0.9)] == pytest.approx(1.0995, abs=1e-3)
    assert vout[0] < vout[-1]
    vout, pgood = data["down"]
    assert vout[np.argmax(pgood < 0.9)] == pytest.approx(1.0714, abs=1e-3)
    assert vout[0] > vout[-1]


def test_pgood_failures(tmp_path):
    swapped = dict(THRESHOLDS, ss_hot=(1.0684, 1.1026))
    pgood_run(tmp_path, swapped)
    with pytest.raises(CurveError, match="ss_hot"):
        curves.read_pgood(tmp_path)

    pgood_run(tmp_path, THRESHOLDS)
    (tmp_path / "spec/pgood/ff_hot/run.log").unlink()
    with pytest.raises(CurveError, match="ff_hot/run.log"):
        curves.read_pgood(tmp_path)

    shutil.rmtree(tmp_path / "spec")
    pgood_run(tmp_path, THRESHOLDS, stop=300e-6)
    with pytest.raises(CurveError, match="both ramps"):
        curves.read_pgood(tmp_path)


# output resistance

def rout_run(run, values):
    for corner, pair in values.items():
        for vin, rout in zip((2.5, 3.0), pair):
            path = folder(run, "steady", f"{corner}_iload_0.1_vin_{vin}") / "run.log"
            path.write_text(f"ripple_mv = 67.6\nrout_ohm = {rout}\neff_pct = 96.3\n")


def test_rout_by_corner_and_vin(tmp_path):
    values = {corner: (0.4 + 0.01 * index, 0.3 + 0.01 * index) for index, corner in enumerate(CORNERS)}
    values["ss_cold"] = (0.31, 0.44)
    rout_run(tmp_path, values)
    assert curves.read_rout(tmp_path) == {corner: pytest.approx(list(pair)) for corner, pair in values.items()}


def test_rout_failures(tmp_path):
    values = {corner: (0.4, 0.3) for corner in CORNERS}
    rout_run(tmp_path, values)
    shutil.rmtree(tmp_path / "spec/steady/ff_cold_iload_0.1_vin_3.0")
    with pytest.raises(CurveError, match="ff_cold_iload_0.1_vin_3.0/run.log"):
        curves.read_rout(tmp_path)

    rout_run(tmp_path, values)
    (tmp_path / "spec/steady/tt_iload_0.1_vin_2.5/run.log").write_text("rout_ohm = \n")
    with pytest.raises(CurveError, match="tt_iload_0.1_vin_2.5"):
        curves.read_rout(tmp_path)


# model load step

def loadstep_run(run, drops, stop=8e-6):
    time = np.linspace(0, stop, 801)
    for corner, drop in drops.items():
        vout = np.where(time < 2e-6, 1.5, 1.5 - drop)
        rawfile.write(folder(run, "model", corner) / "loadstep.raw",
                      {"time": time, "mean_vin": np.full_like(time, 3.0), "vin": np.full_like(time, 3.0), "vout": vout})


def test_loadstep_change_in_mv(tmp_path):
    drops = {corner: 0.025 + 0.003 * index for index, corner in enumerate(CORNERS)}
    loadstep_run(tmp_path, drops)
    data = curves.read_loadstep(tmp_path)
    for corner, drop in drops.items():
        time_us, change_mv = data[corner]
        assert time_us[-1] == pytest.approx(8)
        assert change_mv[0] == 0
        assert change_mv[-1] == pytest.approx(-1e3 * drop)


def test_loadstep_failures(tmp_path):
    drops = {corner: 0.03 for corner in CORNERS}
    loadstep_run(tmp_path, drops)
    (tmp_path / "spec/model/ss_hot/loadstep.raw").unlink()
    with pytest.raises(CurveError, match="ss_hot/loadstep.raw"):
        curves.read_loadstep(tmp_path)

    loadstep_run(tmp_path, drops, stop=1.5e-6)
    with pytest.raises(CurveError, match="step"):
        curves.read_loadstep(tmp_path)


# efficiency

@pytest.fixture
def model_run(tmp_path):
    shutil.copytree(CASES / "curves_model", tmp_path / "run")
    return tmp_path / "run"


LIGHT = CASES / "curves_light"


def test_efficiency_tables(model_run):
    data = curves.read_efficiency(model_run, LIGHT)
    loads, values = data["model"]["ss_hot"]
    assert list(loads) == pytest.approx([1, 3.16228, 10, 31.6228, 100])
    assert list(values) == [57, 77, 87, 92, 94]
    loads, values = data["model"]["ff_cold"]
    assert list(values) == [61, 81, 91, 96, 98]

    # the 1 mA point from the extra run is sorted first, its log's last line read
    loads, values = data["transistor"]["tt"]
    assert list(loads) == [1, 10, 100]
    assert list(values) == [58, 89, 96]
    loads, values = data["transistor"]["ss_cold"]
    assert (list(loads), list(values)) == ([10, 100], [87, 94])


@pytest.mark.parametrize("corner, name, text, message", [
    ("ff_hot", "efficiency.csv", None, "ff_hot/efficiency.csv"),
    ("tt", "transistor.csv", "load_ma,transistor_pct\n1,58\n100,96\n", "no row at 10 mA"),
    ("ss_cold", "transistor.csv", "load_ma,transistor_pct\n10,89\n", "no row at 100 mA"),
    ("ss_hot", "efficiency.csv", "load_ma,model_pct\n1,60\n10,9O\n", "line 3"),
    ("ss_hot", "efficiency.csv", "load,model_pct\n1,60\n10,90\n", "header"),
    ("ss_hot", "efficiency.csv", "load_ma,model_pct\n", "no rows"),
    ("ff_cold", "efficiency.csv", "load_ma,model_pct\n1,60\n10,90,3\n", "line 3 has 3 fields"),
    ("ff_cold", "transistor.csv", "load_ma,transistor_pct\n10,89\n100,960\n", "outside 0 to 100"),
    ("tt", "efficiency.csv", "load_ma,model_pct\n1,60\n1,61\n100,97\n", "distinct"),
])
def test_efficiency_failures(model_run, corner, name, text, message):
    path = model_run / "spec" / "model" / corner / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(CurveError, match=message):
        curves.read_efficiency(model_run, LIGHT)


def test_efficiency_summary_reads_the_model_at_each_point(model_run):
    data = curves.read_efficiency(model_run, LIGHT)
    lines = curves.efficiency_summary(data)
    assert "tt 1 mA: model 60.00%, transistors 58.00%, difference +2.00 points" in lines
    assert "ss_cold 100 mA: model 95.00%, transistors 94.00%, difference +1.00 points" in lines
    data["transistor"]["ff_hot"] = (np.array([0.5]), np.array([40.0]))
    with pytest.raises(CurveError, match="outside the model sweep"):
        curves.efficiency_summary(data)


def test_light_point_missing_or_garbled(model_run, tmp_path):
    with pytest.raises(CurveError, match="needs --light"):
        curves.read_efficiency(model_run)
    with pytest.raises(CurveError, match="found 0"):
        curves.read_efficiency(model_run, tmp_path)
    log = tmp_path / "spec" / "steady" / "tt_iload_0.001_vin_3.0" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("eff_pct = 5.8e\n")
    with pytest.raises(CurveError, match="cannot read eff_pct"):
        curves.read_efficiency(model_run, tmp_path)
    log.write_text("eff_pct = 158\n")
    with pytest.raises(CurveError, match="outside"):
        curves.read_efficiency(model_run, tmp_path)


# command line

def test_main_writes_nothing_when_an_input_fails(tmp_path, capsys):
    rout_run(tmp_path, {corner: (0.4, 0.3) for corner in CORNERS if corner != "ff_hot"})
    out = tmp_path / "out"
    assert curves.main(["--run", str(tmp_path), "--name", "CI run of 0000000", "--out", str(out), "rout"]) == 1
    assert "ff_hot_iload_0.1_vin_2.5/run.log" in capsys.readouterr().err
    assert not out.exists()

    assert curves.main(["--run", str(tmp_path / "absent"), "--name", "x", "--out", str(out)]) == 1
    with pytest.raises(SystemExit):
        curves.main(["--run", str(tmp_path), "--name", "x", "--out", str(out), "ripple"])
