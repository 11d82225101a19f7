import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from model import ModelBenchError  # noqa: E402
from sizing.converter import rout_closed_form  # noqa: E402

LIBRARY_CELLS = {
    "arosc_sw_high", "arosc_seg_mid", "arosc_sw_mid_first", "arosc_mid_junctions", "arosc_sw_low",
    "arosc_drv_high", "arosc_drv_low_front",
    "arosc_drv_high_pre", "arosc_drv_low_pre", "arosc_level_shifter", "arosc_phase_gate",
    "arosc_vdd18_detect", "arosc_precharge_comp", "arosc_inv18", "arosc_nor3", "arosc_discharge",
    "arosc_clock_watchdog", "arosc_cf_discharge",
}


# switch and phase resistances

def test_energy_resistance_known_answer():
    time = np.linspace(0, 1e-6, 10001)
    current = 0.1 + 0.2 * np.exp(-time / 30e-9)
    mask = np.ones_like(time)
    assert model.energy_resistance(time, 0.13 * current, current, mask) == pytest.approx(0.13, rel=1e-9)

    # outside the mask counts for nothing
    mask[time > 0.5e-6] = 0.0
    drop = np.where(time > 0.5e-6, 5.0, 0.13 * current)
    assert model.energy_resistance(time, drop, current, mask) == pytest.approx(0.13, rel=1e-9)


def test_energy_resistance_rejects_reversed_or_absent_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, 0.1)
    with pytest.raises(ModelBenchError):
        model.energy_resistance(time, -0.13 * current, current, np.ones_like(time))
    with pytest.raises(ModelBenchError):
        model.energy_resistance(time, 0.13 * current, current, np.zeros_like(time))
    with pytest.raises(ModelBenchError):
        model.energy_resistance(time, 0.13 * current, np.full_like(time, np.nan), np.ones_like(time))


def loaded_vectors(resistances, drop=None, reverse_s4=False):
    """Gate waveforms of gate_vectors with branch drops that follow a known resistance in each phase."""
    vectors = gate_vectors(5e-9, 9e-9, last=2.8e-6)
    time = vectors["time"]
    phase1 = vectors["xcore.xseg1.g3"] > 1.5
    phase2 = vectors["xcore.xseg1.g2"] > 1.5
    current = 0.1 + 0.15 * np.exp(-(time % 1e-6) / 30e-9)
    fly = np.where(phase1, current, np.where(phase2, -current, 0.0))
    vout = np.full_like(time, 1.47)
    cft = np.where(phase1, 3.0 - resistances["s1"] * current, vout + resistances["s2"] * current)
    cfb = np.where(phase1, vout + resistances["s3"] * current, -resistances["s4"] * current)
    if reverse_s4:
        cfb = np.where(phase2, resistances["s4"] * current, cfb)
    vectors["vout"] = vout
    vectors["cft"] = cft
    vectors["cfb"] = cfb
    vectors["cfi"] = cft - 0.05 * fly
    if drop:
        del vectors[drop]
    return vectors


def test_branch_resistances_known_answer():
    known = {"s1": 0.15, "s2": 0.11, "s3": 0.13, "s4": 0.075}
    found = model.branch_resistances(loaded_vectors(known), 0.5e-6)
    assert found == pytest.approx(known, rel=0.02)

    # s2 and s3 unequal in both orders
    swapped = dict(known, s2=0.13, s3=0.11)
    found = model.branch_resistances(loaded_vectors(swapped), 0.5e-6)
    assert found == pytest.approx(swapped, rel=0.02)


def test_branch_resistances_reject_bad_records():
    known = {"s1": 0.15, "s2": 0.11, "s3": 0.13, "s4": 0.075}
    with pytest.raises(ModelBenchError):
        model.branch_resistances(loaded_vectors(known, reverse_s4=True), 0.5e-6)
    with pytest.raises(KeyError):
        model.branch_resistances(loaded_vectors(known, drop="cfi"), 0.5e-6)
    with pytest.raises(ModelBenchError):
        model.branch_resistances(loaded_vectors(known), 2.5e-6)


def test_total_resistance_is_mean_of_the_phases():
    rt, phase1, phase2 = model.total_resistance(0.15, 0.11, 0.10, 0.07, 0.05)
    assert phase1 == pytest.approx(0.30)
    assert phase2 == pytest.approx(0.23)
    assert rt == pytest.approx(0.265)

    # s1 and s2 swapped move the phases but not the mean
    _, swapped1, swapped2 = model.total_resistance(0.11, 0.15, 0.10, 0.07, 0.05)
    assert (swapped1, swapped2) == pytest.approx((0.26, 0.27))


@pytest.mark.parametrize("bad", [float("nan"), -0.1, None])
def test_total_resistance_rejects_bad_input(bad):
    with pytest.raises((ModelBenchError, TypeError)):
        model.total_resistance(0.15, bad, 0.10, 0.07, 0.05)


# dead-time term

def test_dead_time_term_known_answer():
    # 0.008 (1 + 0.05/0.29) 0.29 + (0.05 8n + 64a/2u) / (1.05 100n)
    term = model.dead_time_resistance(0.29, 2e-6, 100e-9, 0.05, 2e-6, 8e-9)
    assert term == pytest.approx(2.72e-3 + 4.1143e-3, rel=1e-4)
    assert model.dead_time_resistance(0.29, 2e-6, 100e-9, 0.05, 2e-6, 0.0) == 0.0


@pytest.mark.parametrize("arguments", [
    (0.0, 2e-6, 100e-9, 0.05, 2e-6, 8e-9),
    (0.29, 2e-6, 100e-9, 0.05, 2e-6, -1e-9),
    (0.29, 2e-6, 100e-9, 0.05, 2e-6, 1.2e-6),
    (0.29, 2e-6, 0.0, 0.05, 2e-6, 8e-9),
])
def test_dead_time_term_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        model.dead_time_resistance(*arguments)


def expm(matrix):
    """Scaled Taylor series, exact enough for the small steps used here."""
    scale = max(0, int(np.ceil(np.log2(max(np.abs(matrix).sum(), 1e-30)))) + 1)
    scaled = matrix / 2 ** scale
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 12):
        term = term @ scaled / order
        result = result + term
    for _ in range(scale):
        result = result @ result
    return result


def stage_rout(rt, cf, co, esr, period, dead, vin=3.0, load=0.1, step=0.1e-9):
    """Periodic steady state of the ideal-switch 2:1 stage with dead time; returns (vin/2 - mean vout)/load."""
    def mode(kind):
        # states vcf, vco and a constant 1
        augmented = np.zeros((3, 3))
        conductance = 1 / (rt + esr)
        if kind == "dead":
            augmented[1, 2] = -load / co
        elif kind == 1:
            # ico = (vin - vcf - vco - load rt) g, dvcf = (ico + load)/cf
            row = np.array([-conductance, -conductance, (vin - load * rt) * conductance])
            augmented[0] = (row + [0, 0, load]) / cf
            augmented[1] = row / co
        else:
            row = np.array([conductance, -conductance, -load * rt * conductance])
            augmented[0] = -(row + [0, 0, load]) / cf
            augmented[1] = row / co
        return expm(augmented * step)

    steps_dead = int(round(dead / step))
    steps_on = int(round(period / 2 / step)) - steps_dead
    sequence = [(mode("dead"), steps_dead), (mode(1), steps_on), (mode("dead"), steps_dead), (mode(2), steps_on)]
    whole = np.eye(3)
    for matrix, count in sequence:
        whole = np.linalg.matrix_power(matrix, count) @ whole
    state = np.linalg.solve(np.eye(2) - whole[:2, :2], whole[:2, 2])

    # mean of vco equals the mean pin voltage, because the mean of ico is zero
    state = np.append(state, 1.0)
    total = 0.0
    count_all = 0
    for matrix, count in sequence:
        for _ in range(count):
            following = matrix @ state
            total += (state[1] + following[1]) / 2
            state = following
            count_all += 1
    return (vin / 2 - total / count_all) / load


@pytest.mark.parametrize("rt, esr", [(0.29, 0.05), (0.5, 0.02)])
def test_closed_form_and_dead_time_term_match_the_stage(rt, esr):
    cf, co, period = 2e-6, 100e-9, 2e-6
    base = stage_rout(rt, cf, co, esr, period, 0.0)
    assert base == pytest.approx(rout_closed_form(rt, cf, co, esr, period), rel=1e-3)
    for dead in (8e-9, 30e-9):
        added = stage_rout(rt, cf, co, esr, period, dead) - base
        assert added == pytest.approx(model.dead_time_resistance(rt, cf, co, esr, period, dead), rel=0.08)


# output resistance and agreement

def test_output_resistance_known_answer():
    assert model.output_resistance(3.0, 1.47, 0.1) == pytest.approx(0.3)
    assert model.output_resistance(2.5, 1.2, 0.1) == pytest.approx(0.5)
    # output above half the input reads negative, never as a positive drop
    assert model.output_resistance(3.0, 1.53, 0.1) == pytest.approx(-0.3)


@pytest.mark.parametrize("current", [0.0, -0.1, float("nan")])
def test_output_resistance_needs_a_load(current):
    with pytest.raises(ModelBenchError):
        model.output_resistance(3.0, 1.47, current)


def test_error_pct_both_orders():
    assert model.error_pct(0.33, 0.30) == pytest.approx(10.0)
    assert model.error_pct(0.27, 0.30) == pytest.approx(10.0)
    assert model.error_pct(0.30, 0.33) == pytest.approx(100 * 0.03 / 0.33)


@pytest.mark.parametrize("model_value, transistor", [(0.3, 0.0), (0.3, float("nan")), (float("nan"), 0.3)])
def test_error_pct_rejects_bad_input(model_value, transistor):
    with pytest.raises(ModelBenchError):
        model.error_pct(model_value, transistor)


# load step

def step_record(drop, settle=1.5, tau=40e-9):
    time = np.linspace(0, 4e-6, 4001)
    vout = np.full_like(time, settle)
    after = time >= 2e-6
    vout[after] = settle - drop * (1 - np.exp(-(time[after] - 2e-6) / tau))
    return time, vout


def test_step_deviation_down_and_up():
    time, vout = step_record(0.031)
    assert model.step_deviation(time, vout, 2e-6) == pytest.approx(0.031, rel=1e-3)
    time, vout = step_record(-0.012)
    assert model.step_deviation(time, vout, 2e-6) == pytest.approx(0.012, rel=1e-3)


def test_step_deviation_is_from_the_pre_step_value():
    # start-up far below the pre-step value must not count
    time, vout = step_record(0.031)
    vout[time < 1e-6] = 0.0
    assert model.step_deviation(time, vout, 2e-6) == pytest.approx(0.031, rel=1e-3)


@pytest.mark.parametrize("damage", ["short", "nan", "mismatch", "empty", "flat"])
def test_step_deviation_rejects_bad_records(damage):
    time, vout = step_record(0.031)
    if damage == "short":
        time, vout = time[time > 1.9e-6], vout[time > 1.9e-6]
    elif damage == "nan":
        vout[3000] = np.nan
    elif damage == "mismatch":
        vout = vout[:-1]
    elif damage == "flat":
        vout = np.full_like(time, 1.5)
    else:
        time, vout = time[:0], vout[:0]
    with pytest.raises(ModelBenchError):
        model.step_deviation(time, vout, 2e-6)


# dead time from gate waveforms

def gate_vectors(dead12, dead21, vin=3.0, edge=1e-9, drop=None, last=9.0):
    """Two segments, phase 1 on from 0 to 1 us, phase 2 from 1 us + dead12 to 2 us, phase 1 again after dead21."""
    time = np.linspace(0, 3e-6, 300001)

    def pulse(start, stop):
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - stop) / edge, 0, 1)
        return vin * (rise - fall)

    phase1 = pulse(-1.0, 1e-6) + pulse(2e-6 + dead21, last)
    phase2 = pulse(1e-6 + dead12, 2e-6)
    vectors = model.rawfile.Vectors()
    vectors.points = len(time)
    vectors["time"] = time
    vectors["vin"] = np.full_like(time, vin)
    # the middle switches' terminals at ground, against which the gate waveforms are drawn
    for name in ("cft", "cfb", "vout"):
        vectors[name] = np.zeros_like(time)
    for segment in ("xcore.xseg1", "xcore.xseg2"):
        vectors[f"{segment}.g1"] = vin - phase1
        vectors[f"{segment}.g3"] = phase1
        vectors[f"{segment}.g2"] = phase2
        vectors[f"{segment}.g4"] = phase2
    if drop:
        del vectors[drop]
    return vectors


def test_mean_dead_time_known_answer():
    # 0.5 v thresholds on 1 ns edges of 3 v shorten each gap by 2/3 ns
    dead, edges = model.mean_dead_time(gate_vectors(5e-9, 9e-9), 0.5e-6)
    assert edges == 2
    assert dead == pytest.approx(7e-9 - 2 / 3 * 1e-9, abs=0.02e-9)
    dead, _ = model.mean_dead_time(gate_vectors(9e-9, 5e-9), 0.5e-6)
    assert dead == pytest.approx(7e-9 - 2 / 3 * 1e-9, abs=0.02e-9)


def test_mean_dead_time_needs_both_edges_and_every_gate():
    with pytest.raises(ModelBenchError):
        model.mean_dead_time(gate_vectors(5e-9, 9e-9), 1.5e-6)
    with pytest.raises(model.deadtime.DeadTimeError):
        model.mean_dead_time(gate_vectors(5e-9, 9e-9, drop="xcore.xseg2.g4"), 0.5e-6)


# deck output

def test_results_reads_echoed_values():
    text = "noise\nvin = 1.0\nresult_vin = 2.99767\nresult_icft = 9.94133e-02\nresult_other = 1\n"
    values = model.results(text, ("vin", "icft"))
    assert values["vin"] == pytest.approx(2.99767)
    assert values["icft"] == pytest.approx(0.0994133)


@pytest.mark.parametrize("text", [
    "result_vin = 2.99767\n",
    "result_vin = 2.99767\nresult_icft = nan\n",
    "result_vin = 2.99767\nresult_icft = garbled\n",
    "result_vin = 2.99767\nicft = 0.1\n",
    "",
])
def test_results_rejects_missing_values(text):
    with pytest.raises(ModelBenchError):
        model.results(text, ("vin", "icft"))


# netlist hierarchy

def test_levels_above_the_leaf_cells():
    levels = [path.stem for path in model.levels_above("arosc_core", LIBRARY_CELLS, ROOT / "spice")]
    assert levels[-1] == "arosc_core"
    assert {"arosc_nonoverlap", "arosc_slice", "arosc_slice_first"} <= set(levels)
    assert not set(levels) & LIBRARY_CELLS


def test_levels_above_fails_on_a_missing_cell(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt top a b\nx1 a b\n+ absent w=1\n.ends\n")
    with pytest.raises(ModelBenchError):
        model.levels_above("top", set(), tmp_path)


def test_core_instance_ties_every_enable():
    ports = model.core_ports(ROOT / "spice")
    line = model.core_instance(ports).split()
    assert line[0] == "xcore" and line[-1] == "arosc_core"
    assert len(line) == len(ports) + 2
    for port, node in zip(ports, line[1:-1]):
        if port.startswith("en"):
            assert node == "ctl"
    assert node_of(ports, line, "gnd") == "0"
    assert node_of(ports, line, "vout") == "vout"
    with pytest.raises(ModelBenchError):
        model.core_instance([port for port in ports if port != "cfb"])


def node_of(ports, line, port):
    return line[1 + ports.index(port)]


# compiled model

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("osdi")
    result = subprocess.run(["openvaf", str(ROOT / "model" / "arosc.va"), "-o", str(folder / "arosc.osdi")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail("openvaf failed:\n" + result.stdout + result.stderr)
    return folder / "arosc.osdi"


def test_compiled_model_output_and_input_currents(osdi, tmp_path):
    rt, dead, load = 0.28, 8e-9, 0.05
    deck = f"""arosc model at a fixed load
.model amodel arosc ratio=0.5 rt={rt} cf=2u co=100n esr_o=50m tc=2u tdead={dead} istandby=0.7m istandby18=0.2m
vin vin 0 3.0
vdd vdd18 0 1.8
n1 vin vdd18 vout 0 amodel
iload vout 0 {load}
.control
op
let result_vout = v(vout)
let result_iin = -i(vin)
let result_i18 = -i(vdd)
print result_vout result_iin result_i18
.endc
.end
"""
    (tmp_path / "check.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"set numdgt=10\nosdi '{osdi}'\n")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = model.results(result.stdout, ("vout", "iin", "i18"))

    rout = rout_closed_form(rt, 2e-6, 100e-9, 0.05, 2e-6) + model.dead_time_resistance(rt, 2e-6, 100e-9, 0.05, 2e-6, dead)
    assert 0.29 < rout < 0.31
    assert values["vout"] == pytest.approx(1.5 - load * rout, abs=1e-6)
    assert values["iin"] == pytest.approx(0.5 * load + 0.7e-3, rel=1e-6)
    assert values["i18"] == pytest.approx(0.2e-3, rel=1e-6)


# efficiency

def test_transistor_efficiency_known_answer():
    assert model.transistor_efficiency(1.47, 0.1, 0.16) == pytest.approx(91.875)
    assert model.transistor_efficiency(1.49, 0.01, 0.0168) == pytest.approx(100 * 0.0149 / 0.0168)


@pytest.mark.parametrize("vout, load, power", [(1.5, 0.0, 0.01), (1.5, 0.01, 0.0), (-1.5, 0.01, 0.02),
                                               (1.5, 0.1, 0.1), (1.5, 0.01, float("nan"))])
def test_transistor_efficiency_refuses_impossible_inputs(vout, load, power):
    with pytest.raises(ModelBenchError):
        model.transistor_efficiency(vout, load, power)


def test_write_table_round_trip(tmp_path):
    path = tmp_path / "efficiency.csv"
    model.write_table(path, ("load_ma", "model_pct"), [(1.0, 61.25), (100.0, 97.0)])
    assert path.read_text() == "load_ma,model_pct\n1,61.25\n100,97\n"


# start voltages and the tolerance reference

def test_start_voltages_known_answer():
    vcf, vout = model.start_voltages(3.0, 0.1, duty=0.49)
    assert vcf == pytest.approx(1.5 + 0.01 + 0.77e-3 - 0.005, abs=1e-9)
    assert vout == pytest.approx(3.0 - vcf - 0.03, abs=1e-9)
    assert model.start_voltages(2.5, 0.1)[0] == pytest.approx(1.25 + 0.77e-3 - 0.1 * (0.05 + 0.053 * 0.5), abs=1e-9)


def test_start_voltages_follow_the_longer_phase():
    longer_phase1, _ = model.start_voltages(3.0, 0.1, duty=0.49)
    longer_phase2, _ = model.start_voltages(3.0, 0.1, duty=0.51)
    assert longer_phase1 - longer_phase2 == pytest.approx(0.02, abs=1e-9)
    assert model.start_voltages(3.0, 0.0)[0] == pytest.approx(1.50077, abs=1e-9)


@pytest.mark.parametrize("arguments", [(0.0, 0.1), (3.0, -0.1), (3.0, 0.1, 0.0), (3.0, 0.1, 1.0)])
def test_start_voltages_refuse_bad_input(arguments):
    with pytest.raises(ModelBenchError):
        model.start_voltages(*arguments)


@pytest.mark.parametrize("value, expected", [("1", True), ("0", False), ("1.0", True), (None, False)])
def test_reference_run_reads_the_parameter(monkeypatch, value, expected):
    if value is None:
        monkeypatch.delenv("SIGNOFF_REFERENCE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_REFERENCE", value)
    assert model.reference_run() is expected


@pytest.mark.parametrize("value", ["2", "yes", ""])
def test_reference_run_refuses_other_values(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_REFERENCE", value)
    with pytest.raises(ModelBenchError):
        model.reference_run()
