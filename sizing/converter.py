"""Closed-form output resistance and switch-width optimum of the 2:1 series-parallel stage."""

import math
from dataclasses import dataclass


def rout_closed_form(r_total, c_fly, c_out, esr_out, period):
    """R_OUT of Converter topologies for power distribution in the SLHC trackers, section SCCs with M=0.5: analysis."""
    if min(r_total, c_fly, c_out, period) <= 0 or esr_out < 0:
        raise ValueError("R_T, CF, CO and T_C must be positive")
    ratio = c_out / c_fly
    alpha = esr_out / r_total
    tau = (1 + alpha) * r_total * c_out * c_fly / (c_out + c_fly)
    x = period / (4 * tau)
    bracket = 1 + (ratio / (1 + ratio)) ** 2 * (1 + alpha) * (x / math.tanh(x) - 1)
    return r_total * bracket


@dataclass
class Switch:
    name: str
    ron_w: float        # ohm mm at the sizing point
    cgs: float          # fF/um at the sizing point
    cgs_idle: float     # fF/um at the no-load point


def switch_loss(switch, width_mm, current, period, vgg, driver_factor):
    """One switch's share of (2 r_on/W + ESR_F) I_O^2 + 4 c_gs W V_GG^2 / T_C, in W."""
    conduction = switch.ron_w / (2 * width_mm) * current ** 2
    gate = driver_factor * switch.cgs * 1e-12 * width_mm * vgg ** 2 / period
    return conduction + gate


def total_loss(switches, widths_mm, current, period, vgg, driver_factor, esr_fly):
    """Four equal switches with driver_factor 1 give the specification's expression exactly."""
    gate_and_switch = sum(switch_loss(switch, width, current, period, vgg, driver_factor)
                          for switch, width in zip(switches, widths_mm))
    return gate_and_switch + esr_fly * current ** 2


def minimise_scalar(function, low, high, steps=200):
    """Golden-section search on log width, for a function with one minimum."""
    golden = (math.sqrt(5) - 1) / 2
    a, b = math.log(low), math.log(high)
    c = b - golden * (b - a)
    d = a + golden * (b - a)
    fc, fd = function(math.exp(c)), function(math.exp(d))
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - golden * (b - a)
            fc = function(math.exp(c))
        else:
            a, c, fc = c, d, fd
            d = a + golden * (b - a)
            fd = function(math.exp(d))
    return math.exp((a + b) / 2)


def idle_current(switches, widths_mm, vin, frequency, driver_factor, overhead):
    """No-load input current in A: gate charge of switches and drivers times f, plus the fixed overhead."""
    charge = sum(driver_factor * switch.cgs_idle * 1e-12 * width * vin
                 for switch, width in zip(switches, widths_mm))
    return charge * frequency + overhead


def optimise_widths(switches, current, period, vgg, driver_factor,
                    idle_vin, idle_limit, overhead, low=0.1, high=1000.0):
    """Minimise the loss of each switch, then hold the no-load current to its limit.

    The budget enters as a price on gate charge, found by bisection, so every switch
    gives up width where it costs least.
    """
    frequency = 1 / period

    def widths_at(price):
        widths = []
        for switch in switches:
            charge_per_mm = driver_factor * switch.cgs_idle * 1e-12 * idle_vin * frequency

            def cost(width, switch=switch, charge_per_mm=charge_per_mm):
                return (switch_loss(switch, width, current, period, vgg, driver_factor)
                        + price * charge_per_mm * width)

            widths.append(minimise_scalar(cost, low, high))
        return widths

    free = widths_at(0.0)
    if idle_current(switches, free, idle_vin, frequency, driver_factor, overhead) <= idle_limit:
        return free, False

    if idle_current(switches, [low] * len(switches), idle_vin, frequency, driver_factor, overhead) > idle_limit:
        raise ValueError("the no-load limit cannot be met at any width")
    lower, upper = 0.0, 1.0
    while idle_current(switches, widths_at(upper), idle_vin, frequency, driver_factor, overhead) > idle_limit:
        upper *= 2
    for _ in range(60):
        middle = (lower + upper) / 2
        if idle_current(switches, widths_at(middle), idle_vin, frequency, driver_factor, overhead) > idle_limit:
            lower = middle
        else:
            upper = middle
    return widths_at(upper), True


def segment_widths(width):
    """Segment 1 is W/16, segments 2 to 8 are 15W/112 each."""
    return [width / 16] + [15 * width / 112] * 7
