"""Size the four power switches from the device tables and check the closed-form R_OUT."""

import argparse
import math
import sys

from sizing.converter import (Switch, idle_current, optimise_widths, rout_closed_form,
                              segment_widths, total_loss)
from sizing.tables import TABLES, DeviceTables

LOAD = 0.1
PERIOD = 2e-6
C_FLY = 2e-6
C_OUT = 100e-9
ESR_FLY = 0.05
ESR_OUT = 0.05
WIRING = 0.02
DRIVER_FACTOR = 1.4
OVERHEAD = 0.3e-3
IDLE_LIMIT = 1.2e-3
# hold the estimate 0.3 mA under the limit, because it leaves out driver crowbar
# current and the junction charge of CFT, CFB and the well selectors
IDLE_BUDGET = 0.9e-3
LENGTH = 0.5
FINGER = 10.0

SIZING_CORNER = "ss"
SIZING_VIN = 2.5
IDLE_CORNER, IDLE_TEMP, IDLE_VIN = "tt", 27.0, 3.0
INRUSH_CORNER, INRUSH_TEMP, INRUSH_VIN = "ff", -20.0, 3.0
INRUSH_FLOOR = 4.6
LENGTH_GRID = 0.05

# device, c_gs bias, whether the gate drive is VIN - VOUT
SWITCHES = {
    "S1": ("pfet", "s1", False),
    "S2": ("nfet", "mid", True),
    "S3": ("nfet", "mid", True),
    "S4": ("nfet", "s4", False),
}
HAND_ESTIMATE = {"S1": 60.0, "S2": 50.0, "S3": 50.0, "S4": 25.0}
CHECKS = [("tt", 27.0, 3.0), ("ss", -20.0, 2.5), ("ss", -20.0, 3.0),
          ("ss", 85.0, 2.5), ("ss", 85.0, 3.0), ("ff", 85.0, 3.0)]


def drive(name, vin, vout):
    return vin - vout if SWITCHES[name][2] else vin


def switch_resistance(tables, name, width, corner, temp, vin, vout, first_length):
    """On-resistance of the whole switch, segment 1 at its own length."""
    device = SWITCHES[name][0]
    vgs = drive(name, vin, vout)
    first = tables.ron_w(device, corner, temp, vgs, first_length)
    rest = tables.ron_w(device, corner, temp, vgs, LENGTH)
    return 1.0 / (width / 16 / first + 15 * width / 16 / rest)


def output_resistance(tables, widths, corner, temp, vin, first_length, load=LOAD):
    vout = vin / 2
    for _ in range(30):
        resistance = {name: switch_resistance(tables, name, widths[name], corner, temp, vin, vout,
                                              first_length if name == "S1" else LENGTH)
                      for name in SWITCHES}
        phase1 = resistance["S1"] + resistance["S3"] + ESR_FLY + 2 * WIRING
        phase2 = resistance["S2"] + resistance["S4"] + ESR_FLY + 2 * WIRING
        r_total = (phase1 + phase2) / 2
        rout = rout_closed_form(r_total, C_FLY, C_OUT, ESR_OUT, PERIOD)
        vout = vin / 2 - load * rout
    return rout, r_total, phase1, phase2, vout, resistance


def worst_temperature(tables, name):
    device = SWITCHES[name][0]
    vgs = drive(name, SIZING_VIN, SIZING_VIN / 2)
    values = {temp: tables.ron_w(device, SIZING_CORNER, temp, vgs) for temp in (-20.0, 85.0)}
    return max(values, key=values.get), values


def build_switches(tables, temperatures, first_length):
    switches = []
    for name, (device, bias, _) in SWITCHES.items():
        temp = temperatures[name]
        vgs = drive(name, SIZING_VIN, SIZING_VIN / 2)
        first_length_here = first_length if name == "S1" else LENGTH

        def blend(function):
            return function(first_length_here) / 16 + 15 * function(LENGTH) / 16

        conductance = blend(lambda length: 1 / tables.ron_w(device, SIZING_CORNER, temp, vgs, length))
        switches.append(Switch(
            name=name,
            ron_w=1 / conductance,
            cgs=blend(lambda length: tables.cgs(bias, SIZING_CORNER, temp, SIZING_VIN, length)),
            cgs_idle=blend(lambda length: tables.cgs(bias, IDLE_CORNER, IDLE_TEMP, IDLE_VIN, length)),
        ))
    return switches


def inrush_path(tables, widths, first_length):
    s1 = tables.ron_w("pfet", INRUSH_CORNER, INRUSH_TEMP, INRUSH_VIN, first_length) / (widths["S1"] / 16)
    s3 = tables.ron_w("nfet", INRUSH_CORNER, INRUSH_TEMP, INRUSH_VIN, LENGTH) / (widths["S3"] / 16)
    return s1 + s3 + ESR_FLY + 2 * WIRING, s1, s3


def first_segment_length(tables, widths):
    _, _, s3 = inrush_path(tables, widths, LENGTH)
    needed = INRUSH_FLOOR - s3 - ESR_FLY - 2 * WIRING
    length = tables.length_for_ron_w("pfet", INRUSH_CORNER, INRUSH_TEMP, INRUSH_VIN, needed * widths["S1"] / 16)
    return max(LENGTH, math.ceil(length / LENGTH_GRID - 1e-9) * LENGTH_GRID)


def size(tables, idle_limit=IDLE_BUDGET):
    temperatures = {}
    for name in SWITCHES:
        temperatures[name], _ = worst_temperature(tables, name)

    first_length = LENGTH
    history = []
    for _ in range(20):
        switches = build_switches(tables, temperatures, first_length)
        widths, constrained = optimise_widths(switches, LOAD, PERIOD, SIZING_VIN, DRIVER_FACTOR,
                                              IDLE_VIN, idle_limit, OVERHEAD)
        widths = dict(zip(SWITCHES, widths))
        history.append((first_length, dict(widths), constrained))
        following = first_segment_length(tables, widths)
        if abs(following - first_length) < 1e-9:
            break
        first_length = following
    else:
        raise RuntimeError("segment-1 length did not settle")
    return temperatures, switches, widths, constrained, first_length, history


def summary(tables, temperatures, widths, first_length):
    switches = build_switches(tables, temperatures, first_length)
    values = [widths[name] for name in SWITCHES]
    idle = idle_current(switches, values, IDLE_VIN, 1 / PERIOD, DRIVER_FACTOR, OVERHEAD)
    loss = total_loss(switches, values, LOAD, PERIOD, SIZING_VIN, DRIVER_FACTOR, ESR_FLY)
    slow = output_resistance(tables, widths, "ss", 85.0, SIZING_VIN, first_length)[0]
    return idle, loss, slow


def report(tables, idle_budget=IDLE_BUDGET):
    print(f"sizing point: {SIZING_CORNER}, VIN {SIZING_VIN} V, I_O {LOAD * 1e3:g} mA, "
          f"T_C {PERIOD * 1e6:g} us, L {LENGTH} um, driver factor {DRIVER_FACTOR}")

    print("\nchannel length at tt, 27 C: r_on W times c_gs in ohm fF, lower is better")
    for device, bias, vgs in (("pfet", "s1", 3.0), ("nfet", "mid", 1.5), ("nfet", "s4", 3.0)):
        figures = [f"L {length:g} {tables.ron_w(device, 'tt', 27.0, vgs, length) * 1e3 * tables.cgs(bias, 'tt', 27.0, 3.0, length):.0f}"
                   for length in (0.5, 0.6, 0.8, 1.0)]
        print(f"  {device} VGS {vgs} V: " + ", ".join(figures))

    print("\nworst temperature at the sizing point")
    temperatures = {}
    for name in SWITCHES:
        temperatures[name], values = worst_temperature(tables, name)
        vgs = drive(name, SIZING_VIN, SIZING_VIN / 2)
        print(f"  {name} VGS {vgs:.2f} V: r_on W {values[-20.0]:.3f} ohm mm at -20 C, "
              f"{values[85.0]:.3f} at 85 C, sized at {temperatures[name]:g} C")

    print("\ncandidates (loss expression at the sizing point, R_OUT at ss, 85 C, 2.5 V)")
    print("  candidate              S1_mm   S2_mm   S3_mm   S4_mm   seg1_l_um  noload_ma  loss_mw  rout_ohm")
    free_switches = build_switches(tables, temperatures, LENGTH)
    free, _ = optimise_widths(free_switches, LOAD, PERIOD, SIZING_VIN, DRIVER_FACTOR,
                              IDLE_VIN, float("inf"), OVERHEAD)
    candidates = [("unconstrained", dict(zip(SWITCHES, free)), LENGTH)]
    for label, budget in (("held at 1.2 mA limit", IDLE_LIMIT), (f"held at {idle_budget * 1e3:g} mA", idle_budget)):
        _, _, widths, _, first_length, _ = size(tables, budget)
        candidates.append((label, widths, first_length))
    hand = dict(HAND_ESTIMATE)
    candidates.append(("hand estimate", hand, first_segment_length(tables, hand)))
    for label, widths, first_length in candidates:
        idle, loss, slow = summary(tables, temperatures, widths, first_length)
        print(f"  {label:21s}" + "".join(f"  {widths[name]:6.1f}" for name in SWITCHES) +
              f"  {first_length:9.2f}  {idle * 1e3:9.3f}  {loss * 1e3:7.2f}  {slow:8.3f}")

    temperatures, switches, widths, constrained, first_length, history = size(tables, idle_budget)
    idle, loss, _ = summary(tables, temperatures, widths, first_length)

    print("\nfigures used, per width, with segment 1 of S1 at its own length")
    for switch in switches:
        print(f"  {switch.name}: r_on W {switch.ron_w:.3f} ohm mm and c_gs {switch.cgs:.3f} fF/um at the sizing point, "
              f"c_gs {switch.cgs_idle:.3f} fF/um at {IDLE_CORNER}, {IDLE_VIN} V")

    state = "held to" if constrained else "within"
    print(f"\nchosen widths, {state} a no-load budget of {idle_budget * 1e3:g} mA (limit {IDLE_LIMIT * 1e3:g} mA)")
    print("  switch  total_mm  segment1_mm  segment1_l_um  segments2to8_mm  fingers_of_10um")
    for name, width in widths.items():
        segments = segment_widths(width)
        length = first_length if name == "S1" else LENGTH
        print(f"  {name:6s}  {width:8.2f}  {segments[0]:11.3f}  {length:13.2f}  {segments[1]:15.3f}  "
              f"{round(segments[0] * 1e3 / FINGER)} + 7 x {round(segments[1] * 1e3 / FINGER)}")
    print(f"  loss expression at the sizing point: {loss * 1e3:.2f} mW")
    print(f"  predicted no-load current at {IDLE_CORNER}, {IDLE_TEMP:g} C, {IDLE_VIN} V: {idle * 1e3:.3f} mA "
          f"(gate charge {(idle - OVERHEAD) * 1e3:.3f} mA, overhead {OVERHEAD * 1e3:g} mA)")

    print("\nclosed-form R_OUT at 100 mA")
    print("  corner  temp_c  vin_v  S1_ohm  S2_ohm  S3_ohm  S4_ohm  phase1  phase2  R_T     R_OUT   vout_v")
    for corner, temp, vin in CHECKS:
        rout, r_total, phase1, phase2, vout, resistance = output_resistance(tables, widths, corner, temp, vin, first_length)
        flag = "" if rout <= 0.8 else "  over 0.8 ohm"
        print(f"  {corner:6s}  {temp:6g}  {vin:5.2f}  " +
              "  ".join(f"{resistance[name]:6.3f}" for name in SWITCHES) +
              f"  {phase1:6.3f}  {phase2:6.3f}  {r_total:6.3f}  {rout:6.3f}  {vout:6.3f}{flag}")
    for load in (0.1, 0.01):
        vout = output_resistance(tables, widths, IDLE_CORNER, IDLE_TEMP, IDLE_VIN, first_length, load)[4]
        efficiency = vout * load / (IDLE_VIN * (load / 2 + idle))
        print(f"  efficiency from R_OUT and no-load current alone, {IDLE_CORNER}, {IDLE_VIN} V, "
              f"{load * 1e3:g} mA: {efficiency * 100:.1f}%")

    path, s1, s3 = inrush_path(tables, widths, LENGTH)
    print(f"\nsegment-1 path at {INRUSH_CORNER}, {INRUSH_TEMP:g} C, {INRUSH_VIN} V with every L at {LENGTH} um: "
          f"S1 {s1:.3f} + S3 {s3:.3f} + ESR_F {ESR_FLY} + wiring {2 * WIRING} = {path:.3f} ohm, "
          f"{'meets' if path >= INRUSH_FLOOR else 'below'} the {INRUSH_FLOOR} ohm floor")
    path, s1, s3 = inrush_path(tables, widths, first_length)
    print(f"segment 1 of S1 at L {first_length:.2f} um: S1 {s1:.3f} + S3 {s3:.3f} + {ESR_FLY + 2 * WIRING:.2f} "
          f"= {path:.3f} ohm, first peak {INRUSH_VIN / path * 1e3:.0f} mA")
    if path < INRUSH_FLOOR:
        raise RuntimeError("segment-1 path is below its floor")
    return widths, first_length


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--idle-budget-ma", type=float, default=IDLE_BUDGET * 1e3,
                        help="no-load current the widths are held to")
    args = parser.parse_args(argv)
    if args.idle_budget_ma > IDLE_LIMIT * 1e3:
        parser.error(f"the budget must stay within the {IDLE_LIMIT * 1e3:g} mA limit")
    report(DeviceTables(args.tables), args.idle_budget_ma * 1e-3)


if __name__ == "__main__":
    sys.exit(main())
