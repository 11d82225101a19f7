#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rawfile  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green", "ff_hot": "tab:red"}
SCHEMATIC = "schematic with the extracted middle-switch segment"
SEGMENTS = 8

# pgood bench ramps of vout
RAMP_UP = (15e-6, 255e-6)
RAMP_DOWN = (265e-6, 545e-6)

STEP_AT = 2e-6
ROUT_VIN = (2.5, 3.0)
EFFICIENCY_LOADS = (10.0, 100.0)
LIGHT_LOAD_TT = 1.0


class CurveError(Exception):
    pass


# readers

def read_raw(path, names):
    try:
        vectors = rawfile.read(path)
    except rawfile.RawFileError as error:
        raise CurveError(str(error)) from error
    result = {}
    for name in ("time",) + tuple(names):
        if name not in vectors:
            raise CurveError(f"{path}: no vector {name}")
        values = np.array(np.real(vectors[name]), dtype=float)
        if not np.all(np.isfinite(values)):
            raise CurveError(f"{path}: vector {name} holds values that are not finite")
        result[name] = values
    time = result["time"]
    if len(time) < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise CurveError(f"{path}: time is not an increasing scale")
    return result


def read_log_value(path, name):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from error

    # ngspice prints a measure and an echo of the same name, so the last line wins
    lines = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
    if not lines:
        raise CurveError(f"{path}: no line {name} = ...")
    try:
        value = float(lines[-1])
    except ValueError as error:
        raise CurveError(f"{path}: cannot read {name} from {lines[-1]!r}") from error
    if not math.isfinite(value):
        raise CurveError(f"{path}: {name} is {lines[-1]}")
    return value


def read_table(path, header):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from error
    except csv.Error as error:
        raise CurveError(f"{path}: {error}") from error
    if not rows or [cell.strip() for cell in rows[0]] != list(header):
        raise CurveError(f"{path}: header is not {','.join(header)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(header):
            raise CurveError(f"{path}: line {number} has {len(row)} fields, expected {len(header)}")
        try:
            values.append([float(cell) for cell in row])
        except ValueError as error:
            raise CurveError(f"{path}: line {number}: {error}") from error
    if not values:
        raise CurveError(f"{path}: no rows")
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise CurveError(f"{path}: values that are not finite")
    return table


def efficiency_table(path, header):
    table = read_table(path, header)
    table = table[np.argsort(table[:, 0])]
    loads, efficiency = table[:, 0], table[:, 1]
    if np.any(loads <= 0) or np.any(np.diff(loads) <= 0):
        raise CurveError(f"{path}: loads are not positive and distinct")
    if np.any(efficiency <= 0) or np.any(efficiency > 100):
        raise CurveError(f"{path}: efficiency outside 0 to 100%")
    return loads, efficiency


def bench_folder(run, bench, corner):
    return Path(run) / "spec" / bench / corner


def read_startup(run):
    path = bench_folder(run, "startup", "tt") / "curves.raw"
    enables = [f"xdut.en{bit}" for bit in range(SEGMENTS)]
    vectors = read_raw(path, ["vout", "i(vmeas_vin)", "pgood", "vdd18"] + enables)
    threshold = 0.5 * vectors["vdd18"]
    enabled = sum((vectors[name] > threshold).astype(int) for name in enables)
    return {
        "time_us": vectors["time"] * 1e6,
        "vout": vectors["vout"],
        "pgood": vectors["pgood"],
        "iin_ma": vectors["i(vmeas_vin)"] * 1e3,
        "enabled": enabled,
    }


def read_wakeup(run):
    path = bench_folder(run, "powerdown", "tt") / "curves.raw"
    vectors = read_raw(path, ["vout", "i(vmeas_vin)", "pd", "pgood"])
    return {
        "time_us": vectors["time"] * 1e6,
        "vout": vectors["vout"],
        "pd": vectors["pd"],
        "pgood": vectors["pgood"],
        "iin_ma": vectors["i(vmeas_vin)"] * 1e3,
    }


def read_pgood(run):
    path = bench_folder(run, "pgood", "tt") / "curves.raw"
    vectors = read_raw(path, ["vout", "pgood"])
    time = vectors["time"]
    rising = (time >= RAMP_UP[0]) & (time <= RAMP_UP[1])
    falling = (time >= RAMP_DOWN[0]) & (time <= RAMP_DOWN[1])
    if time[0] > RAMP_UP[0] or time[-1] < RAMP_DOWN[1]:
        raise CurveError(f"{path}: the run does not cover both ramps")

    thresholds = {}
    for corner in CORNERS:
        log = bench_folder(run, "pgood", corner) / "run.log"
        rise = read_log_value(log, "rise_v")
        fall = read_log_value(log, "fall_v")
        if rise <= fall:
            raise CurveError(f"{log}: rising threshold {rise} V is not above the falling one {fall} V")
        thresholds[corner] = (rise, fall)
    return {
        "up": (vectors["vout"][rising], vectors["pgood"][rising]),
        "down": (vectors["vout"][falling], vectors["pgood"][falling]),
        "thresholds": thresholds,
    }


def read_rout(run):
    rout = {}
    for corner in CORNERS:
        values = []
        for vin in ROUT_VIN:
            log = bench_folder(run, "steady", f"{corner}_iload_0.1_vin_{vin:.1f}") / "run.log"
            value = read_log_value(log, "rout_ohm")
            if value <= 0:
                raise CurveError(f"{log}: rout_ohm is {value}")
            values.append(value)
        rout[corner] = values
    return rout


def read_loadstep(run):
    steps = {}
    for corner in CORNERS:
        path = bench_folder(run, "model", corner) / "loadstep.raw"
        vectors = read_raw(path, ["vout", "vin"])
        time = vectors["time"]
        before = time < STEP_AT
        if not before.any() or time[-1] <= STEP_AT:
            raise CurveError(f"{path}: the run does not span the step at {STEP_AT * 1e6:g} us")
        base = vectors["vout"][before][-1]
        steps[corner] = (time * 1e6, (vectors["vout"] - base) * 1e3)
    return steps


def read_light_point(light):
    """Efficiency of the extra steady run at tt and 1 mA, from its signoff sim folder."""
    if light is None:
        raise CurveError("the efficiency plot needs --light, the steady run at tt and 1 mA")
    logs = sorted(Path(light).glob("spec/steady/tt*iload_0.001*/run.log"))
    if len(logs) != 1:
        raise CurveError(f"{light}: expected one steady run at tt and 1 mA, found {len(logs)}")
    value = read_log_value(logs[0], "eff_pct")
    if not 0 < value <= 100:
        raise CurveError(f"{logs[0]}: efficiency {value:g}% outside 0 to 100%")
    return value


def read_efficiency(run, light=None):
    model = {}
    transistor = {}
    for corner in CORNERS:
        folder = bench_folder(run, "model", corner)
        model[corner] = efficiency_table(folder / "efficiency.csv", ("load_ma", "model_pct"))
        path = folder / "transistor.csv"
        loads, values = efficiency_table(path, ("load_ma", "transistor_pct"))
        for load in EFFICIENCY_LOADS:
            if not np.any(np.isclose(loads, load, rtol=1e-3)):
                raise CurveError(f"{path}: no row at {load:g} mA")
        transistor[corner] = (loads, values)
    loads, values = transistor["tt"]
    order = np.argsort(np.append(loads, LIGHT_LOAD_TT))
    transistor["tt"] = (np.append(loads, LIGHT_LOAD_TT)[order], np.append(values, read_light_point(light))[order])
    return {"model": model, "transistor": transistor}


# plots

def new_chart(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 7})
    chart, axes = plt.subplots(rows, 1, figsize=(5, 3.2), dpi=100, sharex=True, squeeze=False)
    return chart, list(axes[:, 0])


def finish(chart, footer, path):
    import matplotlib.pyplot as plt

    chart.text(0.01, 0.01, footer, fontsize=5.5, color="0.35")
    chart.tight_layout(rect=(0, 0.04, 1, 1), h_pad=0.3)
    chart.savefig(path, metadata={"Software": "doc/curves.py"})
    plt.close(chart)


def plot_startup(data, name, path):
    chart, (top, middle, bottom) = new_chart(3)
    top.plot(data["time_us"], data["vout"], label="VOUT")
    top.plot(data["time_us"], data["pgood"], label="PGOOD", linestyle="--")
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=6)
    top.set_title("cold start into 30 ohm, tt, VIN 3.0 V", fontsize=8)
    middle.plot(data["time_us"], data["iin_ma"], color="tab:orange", linewidth=0.5)
    middle.set_ylabel("IIN (mA)")
    bottom.step(data["time_us"], data["enabled"], where="post", color="tab:green")
    bottom.set_ylabel("segments on")
    bottom.set_ylim(-0.5, SEGMENTS + 0.5)
    bottom.set_yticks(range(0, SEGMENTS + 1, 2))
    bottom.set_xlabel("time (us)")
    for axes in (top, middle, bottom):
        axes.grid(True, alpha=0.3)
    finish(chart, f"{name}, {SCHEMATIC}", path)


def plot_wakeup(data, name, path):
    chart, (top, middle, bottom) = new_chart(3)
    top.plot(data["time_us"], data["vout"])
    top.set_ylabel("VOUT (V)")
    top.set_title("power-down entry and wake-up, no load, tt, VIN 3.0 V", fontsize=8)
    middle.plot(data["time_us"], data["pd"], label="PD")
    middle.plot(data["time_us"], data["pgood"], label="PGOOD", linestyle="--")
    middle.set_ylabel("V")
    middle.legend(loc="center right", fontsize=6)
    bottom.plot(data["time_us"], data["iin_ma"], color="tab:orange", linewidth=0.5)
    bottom.set_ylabel("IIN (mA)")
    bottom.set_xlabel("time (us)")
    for axes in (top, middle, bottom):
        axes.grid(True, alpha=0.3)
    finish(chart, f"{name}, {SCHEMATIC}", path)


def plot_pgood(data, name, path):
    chart, (axes,) = new_chart()
    axes.plot(*data["up"], label="VOUT rising")
    axes.plot(*data["down"], label="VOUT falling", linestyle="--")
    rise, fall = data["thresholds"]["tt"]
    for level in (rise, fall):
        axes.axvline(level, color="0.6", linewidth=0.6)
    axes.set_xlabel("VOUT (V)")
    axes.set_ylabel("PGOOD (V)")
    axes.set_title("power-good hysteresis, tt", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=6)
    lines = ["thresholds (V)", f"{'corner':<8} {'rise':>6}  {'fall':>6}"]
    lines += [f"{corner:<8} {up:.4f}  {down:.4f}" for corner, (up, down) in data["thresholds"].items()]
    axes.text(0.98, 0.35, "\n".join(lines), transform=axes.transAxes, ha="right", va="center", multialignment="left",
              family="monospace", fontsize=6, bbox={"facecolor": "white", "edgecolor": "0.7"})
    finish(chart, f"{name}, {SCHEMATIC}", path)


def plot_rout(data, name, path):
    chart, (axes,) = new_chart()
    for corner, values in data.items():
        axes.plot(ROUT_VIN, values, marker="o", color=COLORS[corner], label=corner)
    axes.set_xticks(ROUT_VIN)
    axes.set_xlim(ROUT_VIN[0] - 0.1, ROUT_VIN[-1] + 0.1)
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("R_OUT (ohm)")
    axes.set_title("output resistance at 100 mA", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    finish(chart, f"{name}, {SCHEMATIC}", path)


def plot_loadstep(data, name, path):
    chart, (axes,) = new_chart()
    for corner, (time_us, change_mv) in data.items():
        axes.plot(time_us, change_mv, color=COLORS[corner], label=corner)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT change (mV)")
    axes.set_title(f"0 to 100 mA load step at {STEP_AT * 1e6:g} us, averaged model", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    finish(chart, f"{name}, model", path)


def plot_efficiency(data, name, path):
    chart, (axes,) = new_chart()
    for corner in CORNERS:
        loads, values = data["model"][corner]
        axes.semilogx(loads, values, color=COLORS[corner], label=corner)
        loads, values = data["transistor"][corner]
        axes.semilogx(loads, values, linestyle="none", marker="o", markersize=4, color=COLORS[corner])
    axes.plot([], [], linestyle="none", marker="o", color="0.4", label="transistors")
    axes.set_xlabel("load current (mA)")
    axes.set_ylabel("efficiency (%)")
    axes.set_title("efficiency, model curves and transistor points", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=2, loc="lower right")
    finish(chart, f"{name}, model and {SCHEMATIC}", path)


def efficiency_summary(data):
    """Model and transistor efficiency at each transistor point, one line a point."""
    lines = []
    for corner in CORNERS:
        model_loads, model_values = data["model"][corner]
        for load, value in zip(*data["transistor"][corner]):
            if not model_loads[0] <= load <= model_loads[-1]:
                raise CurveError(f"{corner}: transistor point at {load:g} mA is outside the model sweep")
            model = float(np.interp(np.log(load), np.log(model_loads), model_values))
            lines.append(f"{corner} {load:g} mA: model {model:.2f}%, transistors {value:.2f}%, "
                         f"difference {model - value:+.2f} points")
    return lines


PLOTS = {
    "startup": (read_startup, plot_startup),
    "wakeup": (read_wakeup, plot_wakeup),
    "pgood": (read_pgood, plot_pgood),
    "rout": (read_rout, plot_rout),
    "loadstep": (read_loadstep, plot_loadstep),
    "efficiency": (read_efficiency, plot_efficiency),
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet curves from the output folder of a sign-off run")
    parser.add_argument("--run", type=Path, required=True, help="signoff output folder, such as build/signoff/arosc")
    parser.add_argument("--name", required=True, help='run named in the footer, such as "CI run of abc1234"')
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    parser.add_argument("--light", type=Path, help="signoff sim folder of the steady bench at tt and 1 mA, "
                        "for the efficiency plot")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)}, all when none is given")
    options = parser.parse_args(arguments)
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")
    names = options.plots or list(PLOTS)

    # every input is read before the first plot is drawn
    try:
        if not options.run.is_dir():
            raise CurveError(f"{options.run} is not a folder")
        data = {name: PLOTS[name][0](options.run) for name in names if name != "efficiency"}
        if "efficiency" in names:
            data["efficiency"] = read_efficiency(options.run, options.light)
        options.out.mkdir(parents=True, exist_ok=True)
        for name in names:
            path = options.out / f"curve_{name}.png"
            PLOTS[name][1](data[name], options.name, path)
            print(f"wrote {path}")
        if "efficiency" in names:
            print("\n".join(efficiency_summary(data["efficiency"])))
    except (CurveError, OSError, ImportError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
