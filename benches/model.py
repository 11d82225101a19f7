import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import deadtime  # noqa: E402
import rawfile  # noqa: E402
from sizing.converter import rout_closed_form  # noqa: E402

OSDI = ROOT / "build" / "model" / "arosc.osdi"
SPICE = ROOT / "spice"
TOP = "arosc_core"
KIT_PREFIX = "sky130_"

# operating point of the comparison and the bench parts
VIN = 3.0
LOAD = 0.1
RATIO = 0.5
PERIOD = 2e-6
CF = 2e-6
CO = 100e-9
ESR_F = 50e-3
ESR_O = 50e-3

LIGHT = 0.01
SWEEP = np.geomspace(1e-3, LOAD, 25)

# run lengths, the clock starting at 1 us and run at 0.5 us
# every run starts cf at its settled voltage and measures its last periods from the middle of phase 1, the
# switches over the last three; the tolerance reference (SIGNOFF_REFERENCE=1) runs the earlier lengths, tightly
LOADED_MEASURED = 3
MEASURED_PERIODS = 3
REFERENCE_MEASURED = 10
RUN_STOP = 12.5e-6
REFERENCE_LIGHT_STOP = 81e-6
REFERENCE_STEADY_STOP = 40e-6
STEP_AT = 2e-6
STEP_EDGE = 10e-9
STEP_STOP = 8e-6

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa", "set numdgt=10"]


class ModelBenchError(Exception):
    pass


# measurements

def energy_resistance(time, drop, current, mask):
    """Resistance that dissipates the same energy as the branch over the masked samples."""
    charge = np.trapezoid(current ** 2 * mask, time)
    if not charge > 0:
        raise ModelBenchError("no current flows in the measured window")
    resistance = float(np.trapezoid(drop * current * mask, time) / charge)
    if not resistance > 0:
        raise ModelBenchError(f"branch resistance {resistance!r} ohm is not positive")
    return resistance


def inside(time, intervals, start):
    mask = np.zeros(time.shape)
    for begin, finish in intervals:
        if begin >= start and np.isfinite(finish):
            mask[(time >= begin) & (time <= finish)] = 1.0
    if not mask.any():
        raise ModelBenchError(f"no whole phase after {start * 1e6:g} us")
    return mask


def branch_resistances(vectors, start, esr_fly=ESR_F):
    """Each switch branch, pin to pin with its wiring, over its own phase after start."""
    time = np.asarray(vectors["time"].real)
    vin, vout, cft, cfb = (np.asarray(vectors[name].real) for name in ("vin", "vout", "cft", "cfb"))
    fly = (cft - np.asarray(vectors["cfi"].real)) / esr_fly
    phases = deadtime.phase_intervals(deadtime.switch_intervals(vectors, deadtime.find_segments(vectors), 0.5))

    # phase 2 discharges cf, so its current is reversed and cfb sits below ground
    branches = {"s1": (1, vin - cft, fly), "s3": (1, cfb - vout, fly),
                "s2": (2, cft - vout, -fly), "s4": (2, -cfb, -fly)}
    return {name: energy_resistance(time, drop, current, inside(time, phases[phase], start))
            for name, (phase, drop, current) in branches.items()}


def total_resistance(r_s1, r_s2, r_s3, r_s4, esr_fly):
    """R_T is the mean of phase 1 (S1, S3) and phase 2 (S2, S4), each with ESR_F."""
    for name, value in (("S1", r_s1), ("S2", r_s2), ("S3", r_s3), ("S4", r_s4), ("ESR_F", esr_fly)):
        if not (value >= 0 and math.isfinite(value)):
            raise ModelBenchError(f"resistance of {name} is {value!r}")
    phase1 = r_s1 + r_s3 + esr_fly
    phase2 = r_s2 + r_s4 + esr_fly
    return (phase1 + phase2) / 2, phase1, phase2


def dead_time_resistance(rt, cf, co, esr_o, tc, tdead):
    """Same expression as the Verilog-A model's rdead."""
    if min(rt, cf, co, tc) <= 0 or esr_o < 0 or tdead < 0 or 2 * tdead >= tc:
        raise ValueError("R_T, CF, CO and T_C must be positive and the dead time under half a period")
    ratio = co / cf
    alpha = esr_o / rt
    return 2 * tdead / tc * (1 + alpha) * rt + (ratio * tdead + tdead ** 2 / tc) / ((1 + ratio) * co)


def output_resistance(vin, vout, current, ratio=RATIO):
    if not current > 0:
        raise ModelBenchError(f"load current {current!r} A is not positive")
    return (ratio * vin - vout) / current


def transistor_efficiency(vout, load, power_in):
    if not (load > 0 and power_in > 0 and vout > 0):
        raise ModelBenchError(f"efficiency needs a positive load, output and input power, got {load!r} A, "
                              f"{vout!r} V, {power_in!r} W")
    efficiency = 100 * vout * load / power_in
    if efficiency > 100:
        raise ModelBenchError(f"efficiency {efficiency:.2f}% is over 100%")
    return efficiency


def start_voltages(vin, load, duty=0.5, period=PERIOD, co=CO, phase_drop=0.3):
    """CF and VOUT once settled, as the steady bench starts them: the longer phase's share, and the offsets of
    settled tt runs at no load and per ampere, the latter growing as VIN falls."""
    if not (vin > 0 and load >= 0 and 0 < duty < 1 and period > 0 and co > 0):
        raise ModelBenchError("start voltages need a positive VIN, period and CO, a load of at least 0 and a duty in (0, 1)")
    vcf = vin / 2 + load * (1 - 2 * duty) * period / (4 * co) + 0.77e-3 - load * (0.05 + 0.053 * (3.0 - vin))
    return vcf, vin - vcf - phase_drop * load


def write_table(path, header, rows):
    lines = [",".join(header)] + [",".join(f"{value:.6g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def error_pct(model, transistor):
    if not transistor > 0 or not math.isfinite(model):
        raise ModelBenchError(f"cannot compare model {model!r} with transistors {transistor!r}")
    return 100 * abs(model - transistor) / transistor


def step_deviation(time, vout, step_at, before=0.5e-6):
    """Largest departure of vout from its mean over the window just before the step, in V."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if time.shape != vout.shape or time.size < 2 or not np.all(np.isfinite(vout)):
        raise ModelBenchError("load step record is empty or garbled")
    ahead = (time >= step_at - before) & (time < step_at)
    after = time >= step_at
    if time[0] > step_at - before or ahead.sum() < 2 or after.sum() < 2:
        raise ModelBenchError(f"load step record does not span {before * 1e6:g} us either side of {step_at * 1e6:g} us")
    settled = np.trapezoid(vout[ahead], time[ahead]) / (time[ahead][-1] - time[ahead][0])
    deviation = float(np.max(np.abs(vout[after] - settled)))
    if not deviation > 0:
        raise ModelBenchError("output does not move after the load step")
    return deviation


def mean_dead_time(vectors, start):
    """Mean gap between the phases at the switch gates, over every edge after start, in s."""
    segments = deadtime.find_segments(vectors)
    phases = deadtime.phase_intervals(deadtime.switch_intervals(vectors, segments, 0.5))
    end = float(vectors["time"].real[-1])
    found, _ = deadtime.transitions(phases, start, end, 1e-6)
    directions = {item[:2] for item in found}
    if directions != {(1, 2), (2, 1)}:
        raise ModelBenchError(f"dead time needs edges of both directions after {start * 1e6:g} us, found {len(found)}")
    return float(np.mean([item[4] for item in found])), len(found)


def report(*names):
    return "\n".join([f"let result_{name} = {name}" for name in names] + ["print " + " ".join(f"result_{name}" for name in names)])


def mean_measures(start, stop, currents=False):
    """ngspice measures of the mean input and output over a window, and the names that they print."""
    names = ["mean_vin", "mean_vout"] + (["mean_iin", "mean_i18"] if currents else []) + ["mean_pin"]
    window = f"from={start:.6g} to={stop:.6g}"
    lines = [f"meas tran mean_vin avg v(vin) {window}", f"meas tran mean_vout avg v(vout) {window}"]
    if currents:
        lines += [f"meas tran mean_iin avg i(vmeas_vin) {window}", f"meas tran mean_i18 avg i(vmeas_vdd18) {window}"]
    lines += ["let power_in = v(vin)*i(vmeas_vin) + v(vdd18)*i(vmeas_vdd18)", f"meas tran mean_pin avg power_in {window}"]
    return "\n".join(lines + [report(*names)]), tuple(names)


def results(text, names):
    """Values that a deck printed as result_NAME."""
    values = {}
    for match in re.finditer(r"^result_(\w+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ModelBenchError("the deck gave no value for " + ", ".join(missing))
    return values


# netlist

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def defined_cells(text):
    return {line.split()[1].lower() for line in logical_lines(text)
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def instance_cells(text):
    cells = []
    for line in logical_lines(text):
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0].lower() == "x":
            cells.append(words[-1].lower())
    return cells


def levels_above(top, leaves, folder):
    """Files of every cell from top down that the leaf netlist does not define, top last."""
    order = []
    visiting = set()

    def visit(cell):
        if cell in leaves or cell.startswith(KIT_PREFIX) or cell in order:
            return
        if cell in visiting:
            raise ModelBenchError(f"cell {cell} instantiates itself")
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise ModelBenchError(f"cell {cell} is neither in the bench's cells nor in {folder}")
        visiting.add(cell)
        for child in instance_cells(path.read_text()):
            visit(child)
        visiting.discard(cell)
        order.append(cell)

    visit(top)
    return [Path(folder) / f"{cell}.spice" for cell in order]


def core_ports(folder, top=TOP):
    for line in logical_lines((Path(folder) / f"{top}.spice").read_text()):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == top:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise ModelBenchError(f"no .subckt {top} in {folder}")


def core_instance(ports):
    """Core with every enable high, precharge and discharge low, ground on 0."""
    fixed = {"gnd": "0", "pre": "dis", "disch": "dis"}
    nodes = []
    for port in ports:
        if re.fullmatch(r"en\d+", port):
            nodes.append("ctl")
        else:
            nodes.append(fixed.get(port, port))
    for needed in ("vin", "vdd18", "clk", "run", "cft", "cfb", "vout"):
        if needed not in ports:
            raise ModelBenchError(f"{TOP} has no port {needed}")
    return f"xcore {' '.join(nodes)} {TOP}"


def gate_nodes(folder, top=TOP):
    segments = [line.split()[0].lower() for line in logical_lines((Path(folder) / f"{top}.spice").read_text())
                if re.match(r"xseg\w+\s", line, re.IGNORECASE)]
    if not segments:
        raise ModelBenchError(f"{top} has no xseg instances")
    return [f"xcore.{segment}.g{switch}" for segment in segments for switch in (1, 2, 3, 4)]


# decks

class Bench:
    def __init__(self, folder, header, netlist, vdd, reference=False):
        self.folder = Path(folder)
        self.reference = reference
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        leaves = defined_cells(Path(netlist).read_text())
        self.levels = levels_above(TOP, leaves, SPICE)
        self.core = core_instance(core_ports(SPICE))
        self.gates = gate_nodes(SPICE)
        (self.folder / ".spiceinit").write_text("\n".join(SPICEINIT + [f"osdi '{OSDI}'"]) + "\n")

    def transistor_deck(self, title, body):
        includes = [f".include {self.header}", f".include {self.netlist}"]
        includes += [f".include {path}" for path in self.levels]
        return "\n".join([title] + includes + [self.sources(), self.core, body, ".end", ""])

    def supplies(self):
        return f"""* supplies through their source impedance
vsrc vsrc 0 {VIN}
rsrc vsrc vinb 20m
cbyp vinb nbyp 10u
rbyp nbyp 0 5m
vmeas_vin vinb vin 0
vsrc18 vsrc18 0 {self.vdd}
rsrc18 vsrc18 vdd18b 0.5
cbyp18 vdd18b 0 100n
vmeas_vdd18 vdd18b vdd18 0
"""

    def sources(self):
        return f"""
{self.supplies()}
* controls through 50 ohm
vctl ctls 0 {self.vdd}
rctl ctls ctl 50
vrun runs 0 pwl(0 0 0.5u 0 0.502u {self.vdd})
rrun runs run 50
vdis diss 0 0
rdis diss dis 50
"""

    def supply_ic(self):
        return (f".ic v(vinb)={VIN} v(vin)={VIN} v(nbyp)=0 "
                f"v(vdd18b)={self.vdd} v(vdd18)={self.vdd}")

    def run(self, name, deck):
        (self.folder / f"{name}.sp").write_text(deck)
        process = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
        log = process.stdout + process.stderr
        (self.folder / f"{name}.log").write_text(log)
        if process.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE):
            tail = "\n".join(log.splitlines()[-15:])
            raise ModelBenchError(f"ngspice failed on {name}.sp (exit {process.returncode}):\n{tail}")
        return log

    def run_all(self, names):
        """Decks already written, one ngspice each at the same time."""
        processes = [subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=subprocess.PIPE,
                                      stderr=subprocess.STDOUT, text=True) for name in names]
        logs = []
        for name, process in zip(names, processes):
            log = process.communicate()[0]
            (self.folder / f"{name}.log").write_text(log)
            if process.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE):
                tail = "\n".join(log.splitlines()[-15:])
                raise ModelBenchError(f"ngspice failed on {name}.sp (exit {process.returncode}):\n{tail}")
            logs.append(log)
        return logs

    def loaded(self):
        """Branch resistances and dead time over the last few periods of one run at the full load, and its
        output resistance and efficiency over the measured periods."""
        # a static test with one phase held on reads s3 about 20% low, because in operation its well
        # selector leaves the well below the source while both terminals are within a threshold
        start, stop = self.window(REFERENCE_STEADY_STOP)
        branches_from = stop - LOADED_MEASURED * PERIOD
        averages, names = mean_measures(start, stop)
        measure = f"{averages}\nset filetype=binary\nwrite loaded.raw"
        body = self.converter(LOAD, stop, ["vin", "vout", "vdd18", "cft", "cfb", "cfi"] + self.gates, measure)
        log = self.run("loaded", self.transistor_deck("AROSC at the full load", body))
        values = results(log, names)
        values["efficiency"] = transistor_efficiency(values["mean_vout"], LOAD, values["mean_pin"])
        vectors = rawfile.read(self.folder / "loaded.raw")
        return (branch_resistances(vectors, branches_from), mean_dead_time(vectors, branches_from),
                output_resistance(values["mean_vin"], values["mean_vout"], LOAD), values)

    def window(self, reference_stop):
        """Measured window and stop time: the CI run's, or the tolerance reference's earlier length."""
        if self.reference:
            return reference_stop - REFERENCE_MEASURED * PERIOD, reference_stop
        return RUN_STOP - MEASURED_PERIODS * PERIOD, RUN_STOP

    def converter(self, load, stop, save, measure):
        saves = " ".join(f"v({node})" for node in save)
        vcf, vout = start_voltages(VIN, load)
        step = 2.5e-9 if self.reference else 5e-9
        options = "option reltol=1e-4\n" if self.reference else ""
        return f"""
* clock at 500 khz, 1.8 v through 50 ohm
vclk clks 0 pulse(0 {self.vdd} 1u 2n 2n {PERIOD / 2 - 2e-9:.6g} {PERIOD})
rclk clks clk 50

* flying and output capacitors with their esr, and the load stepping on with run
rcf cft cfi {ESR_F}
cf cfi cfb {CF}
rco vout coi {ESR_O}
co coi 0 {CO}
iload vout 0 pwl(0 0 0.5u 0 0.502u {load})

{self.supply_ic()}
+ v(cft)={VIN} v(cfi)={VIN} v(cfb)={VIN - vcf:.6g}
+ v(vout)={vout:.6g} v(coi)={vout:.6g}
.save {saves} i(vmeas_vin) i(vmeas_vdd18)
.tran 2n {stop:.6g} 0 {step:.3g} uic

.control
{options}run
{measure}
.endc
"""

    def light_deck(self, name, load):
        start, stop = self.window(REFERENCE_LIGHT_STOP)
        measure = mean_measures(start, stop, currents=True)[0] + "\n"
        body = self.converter(load, stop, ["vin", "vout", "vdd18"], measure)
        (self.folder / f"{name}.sp").write_text(self.transistor_deck(f"AROSC core at {load * 1e3:g} mA", body))

    def light_runs(self, loads):
        """No-load currents and the efficiency at each light load, the runs side by side."""
        names = {"noload": 0.0} | {f"light_{index}": load for index, load in enumerate(loads)}
        for name, load in names.items():
            self.light_deck(name, load)
        logs = dict(zip(names, self.run_all(list(names))))
        wanted = ("mean_vin", "mean_vout", "mean_iin", "mean_i18", "mean_pin")
        standby = results(logs["noload"], wanted)
        efficiency = {}
        for name, load in names.items():
            if load > 0:
                values = results(logs[name], wanted)
                efficiency[load] = transistor_efficiency(values["mean_vout"], load, values["mean_pin"])
        return standby["mean_iin"], standby["mean_i18"], efficiency

    def model_card(self, rt, tdead, istandby, istandby18):
        return (f".model arosc_avg arosc ratio={RATIO} rt={rt:.6g} cf={CF} co={CO} esr_o={ESR_O} "
                f"tc={PERIOD} tdead={tdead:.6g} istandby={istandby:.6g} istandby18={istandby18:.6g}")

    def model_sources(self, card):
        return f"""{card}
{self.supplies()}nmodel vin vdd18 vout 0 arosc_avg
rco vout coi {ESR_O}
co coi 0 {CO}
"""

    def model_step(self, card):
        body = f"""AROSC averaged model, 0 to 100 mA load step
{self.model_sources(card)}
iload vout 0 pwl(0 0 {STEP_AT:.6g} 0 {STEP_AT + STEP_EDGE:.6g} {LOAD})
.save v(vin) v(vout)
.tran 1n {STEP_STOP:.6g}
.control
run
meas tran mean_vin avg v(vin) from={STEP_STOP - 2e-6:.6g} to={STEP_STOP:.6g}
meas tran mean_vout avg v(vout) from={STEP_STOP - 2e-6:.6g} to={STEP_STOP:.6g}
{report("mean_vin", "mean_vout")}
set filetype=binary
write loadstep.raw
.endc
.end
"""
        log = self.run("model_step", body)
        values = results(log, ("mean_vin", "mean_vout"))
        vectors = rawfile.read(self.folder / "loadstep.raw")
        deviation = step_deviation(vectors["time"].real, vectors["vout"].real, STEP_AT)
        return output_resistance(values["mean_vin"], values["mean_vout"], LOAD), deviation

    def model_efficiency(self, card, loads):
        lines = ["AROSC averaged model, efficiency against load", self.model_sources(card),
                 "iload vout 0 0", ".control"]
        for index, load in enumerate(loads):
            lines += [f"alter iload dc = {load:.6g}", "op",
                      f"let eff = 100*v(vout)*{load:.6g}/(v(vin)*i(vmeas_vin) + v(vdd18)*i(vmeas_vdd18))",
                      f"let result_eff{index} = eff", f"print result_eff{index}"]
        lines += [".endc", ".end", ""]
        log = self.run("model_efficiency", "\n".join(lines))
        values = results(log, [f"eff{index}" for index in range(len(loads))])
        return [values[f"eff{index}"] for index in range(len(loads))]


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelBenchError("not run by signoff: " + ", ".join(missing) + " unset")
    if not OSDI.is_file():
        raise ModelBenchError(f"{OSDI.relative_to(ROOT)} is missing, run make build")
    return {name: os.environ[name] for name in names}


def reference_run():
    """The tolerance study's tight run, from signoff's parameter reference (0 or 1, default 0)."""
    value = os.environ.get("SIGNOFF_REFERENCE", "0")
    try:
        number = float(value)
    except ValueError:
        raise ModelBenchError(f"SIGNOFF_REFERENCE is {value!r}, not 0 or 1") from None
    if number not in (0, 1):
        raise ModelBenchError(f"SIGNOFF_REFERENCE is {value!r}, not 0 or 1")
    return number == 1


def main(arguments=None):
    parser = argparse.ArgumentParser(description="averaged model against the transistors at one corner")
    parser.parse_args(arguments)

    try:
        settings = environment()
        bench = Bench(settings["SIGNOFF_DIR"], settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"],
                      float(settings["SIGNOFF_VDD"]), reference_run())

        # switches in operation at the full load, then the no-load currents and the light load
        switches, (tdead, edges), rout_transistor, steady = bench.loaded()
        rt, phase1, phase2 = total_resistance(switches["s1"], switches["s2"], switches["s3"], switches["s4"], ESR_F)
        istandby, istandby18, light = bench.light_runs([LIGHT])

        # closed form with the dead-time term
        closed = rout_closed_form(rt, CF, CO, ESR_O, PERIOD)
        rdead = dead_time_resistance(rt, CF, CO, ESR_O, PERIOD, tdead)
        card = bench.model_card(rt, tdead, istandby, istandby18)

        for name in ("s1", "s2", "s3", "s4"):
            print(f"r_{name}_ohm = {switches[name]:.5f}")
        print(f"rt_ohm = {rt:.5f}")
        print(f"dead_mean_ns = {tdead * 1e9:.3f}")
        print(f"istandby_ma = {istandby * 1e3:.4f}")
        print(f"istandby18_ua = {istandby18 * 1e6:.3f}")
        print(f"rout_closed_ohm = {closed + rdead:.5f}")
        print(f"phase resistances {phase1:.5f} and {phase2:.5f} ohm, "
              f"dead-time term {rdead * 1e3:.2f} mohm from {edges} edges")

        rout_model, deviation = bench.model_step(card)
        if abs(rout_model - (closed + rdead)) > 1e-3 * (closed + rdead):
            raise ModelBenchError(f"the compiled model gives {rout_model:.5f} ohm against "
                                  f"{closed + rdead:.5f} ohm from the closed form")
        print(f"rout_model_ohm = {rout_model:.5f}")
        print(f"rout_transistor_ohm = {rout_transistor:.5f}")
        print(f"rout_error_pct = {error_pct(rout_model, rout_transistor):.3f}")
        print(f"loadstep_mv = {deviation * 1e3:.3f}")
        print(f"transistor steady state: vin {steady['mean_vin']:.5f} V, vout {steady['mean_vout']:.5f} V at {LOAD * 1e3:g} mA")

        # efficiency from 1 to 100 mA, the light load and the full load against the transistors
        sweep = bench.model_efficiency(card, list(SWEEP))
        model_light = bench.model_efficiency(card, [LIGHT])[0]
        print(f"eff_light_model_pct = {model_light:.3f}")
        print(f"eff_light_transistor_pct = {light[LIGHT]:.3f}")
        print(f"eff_light_error_pt = {abs(model_light - light[LIGHT]):.3f}")
        write_table(bench.folder / "efficiency.csv", ("load_ma", "model_pct"),
                    [(load * 1e3, value) for load, value in zip(SWEEP, sweep)])
        write_table(bench.folder / "transistor.csv", ("load_ma", "transistor_pct"),
                    [(LIGHT * 1e3, light[LIGHT]), (LOAD * 1e3, steady["efficiency"])])
    except (ModelBenchError, ValueError, OSError, KeyError,
            deadtime.DeadTimeError, rawfile.RawFileError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
