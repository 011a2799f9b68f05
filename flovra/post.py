"""Bench post-processing: reads the raw files a deck wrote in $SIGNOFF_DIR and prints figures."""
import os
import pathlib
import sys

import numpy as np

from flovra.measure import (edge_time, gain_error_pct, last_rise, nonlinearity_pct, power_down_tail,
                            settling_time, worst)
from flovra.raw import read_raw, trace

FULL_SCALE_V = 0.8
WAKE_BAND = 0.01


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def report(name, value):
    if not np.isfinite(value):
        raise SystemExit(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


# lin.sp: the sweep reaches -full scale at its third point and +full scale at its last, 41 points on
LIN_FIRST = 2
LIN_POINTS = 41


def lin(folder):
    for gain in (8, 32):
        plot = read_raw(folder / f"lin{gain}.raw")
        # the sweep's first two points only lead the solver out to -full scale
        x = (trace(plot, "v(inp)") - trace(plot, "v(inn)"))[LIN_FIRST:]
        y = (trace(plot, "v(out)") - trace(plot, "v(vref)"))[LIN_FIRST:]
        if x.size != LIN_POINTS:
            raise SystemExit(f"lin{gain}.raw holds {x.size + LIN_FIRST} points, not {LIN_POINTS + LIN_FIRST}")
        report(f"nl{gain}_pct", nonlinearity_pct(x, y, FULL_SCALE_V))

        # NW against the terminals' midpoint, largest over the sweep; the trim pair's square law
        # shows at the ends of the sweep
        midpoint = 0.5 * (trace(plot, "v(xdut.ra)") + trace(plot, "v(xdut.rb)"))[LIN_FIRST:]
        report(f"nwmid{gain}_mv", 1e3 * np.max(np.abs(trace(plot, "v(xdut.nw)")[LIN_FIRST:] - midpoint)))


# the resistor and replica p+ nodes whose junctions face NW
P_PLUS = ("ra", "rb", "xa", "xb", "q", "pm")


def wake(folder):
    for gain in (8, 32):
        plot = read_raw(folder / f"wake{gain}.raw")
        report(f"t{gain}_us", 1e6 * wake_time(plot))
        t, t_enable = enable_edge(plot)

        # largest forward bias of a resistor p+ diffusion into its well
        well = trace(plot, "v(xdut.nw)")
        after = t >= t_enable
        bias = max(np.max(trace(plot, f"v(xdut.{node})")[after] - well[after]) for node in P_PLUS)
        report(f"pfwd{gain}_mv", 1e3 * bias)

        # NW against the input common mode once settled, at the end of the record
        common = 0.5 * (trace(plot, "v(inp)")[-1] + trace(plot, "v(inn)")[-1])
        report(f"nwcm{gain}_mv", 1e3 * abs(well[-1] - common))


def enable_edge(plot):
    t = trace(plot, "time")
    enable = trace(plot, "v(en)")
    return t, edge_time(t, enable, 0.5 * enable.max())


def wake_time(plot):
    t, t_enable = enable_edge(plot)
    signal = trace(plot, "v(out)") - trace(plot, "v(vref)")
    return settling_time(t, signal, t_enable, WAKE_BAND * abs(signal[-1]))


def wake_ic(folder):
    times = {start: wake_time(read_raw(folder / f"wake_ic_{start}.raw")) for start in ("low", "high")}
    for start, value in times.items():
        report(f"t_{start}_us", 1e6 * value)
    report("spread_us", 1e6 * abs(times["high"] - times["low"]))


def wake_ramp(folder):
    for gain in (8, 32):
        times = []
        biases = []
        for speed in ("slow", "fast"):
            plot = read_raw(folder / f"wake_ramp{gain}_{speed}.raw")
            t = trace(plot, "time")
            supply = trace(plot, "v(supply)")

            # from VDD at 90 % of its final value to the output within 1 % of its final step
            t_supply = edge_time(t, supply, 0.9 * supply[-1])
            signal = trace(plot, "v(out)") - trace(plot, "v(vref)")
            band = WAKE_BAND * abs(signal[-1])
            times.append(settling_time(t, signal, t_supply, band))
            report(f"t{gain}_{speed}_us", 1e6 * times[-1])

            # the same from the end of the ramp, for reading a miss
            t_end = edge_time(t, supply, 0.999 * supply[-1])
            report(f"t{gain}_{speed}_end_us", 1e6 * settling_time(t, signal, t_end, band))

            # supply at which RUN released the servo
            t_run = last_rise(t, trace(plot, "v(xdut.run)"), 0.5 * supply)
            report(f"run_vdd{gain}_{speed}_v", np.interp(t_run, t, supply))

            # largest forward bias of a resistor p+ diffusion into its well, over the whole ramp
            well = trace(plot, "v(xdut.nw)")
            biases.append(max(np.max(trace(plot, f"v(xdut.{node})") - well) for node in P_PLUS))
        report(f"t{gain}_us", 1e6 * max(times))
        report(f"pfwd{gain}_mv", 1e3 * max(biases))


# read times and nominal gains of the duty-cycled sequence in func.sp
FUNC_READS = ((7.9e-6, 8), (15.4e-6, 8), (22.9e-6, 32), (30.4e-6, 32))


def func(folder):
    plot = read_raw(folder / "func.raw")
    t = trace(plot, "time")
    errors = []
    for when, gain in FUNC_READS:
        if not t[0] <= when <= t[-1]:
            raise SystemExit(f"read at {when} s lies outside the record")
        vin = np.interp(when, t, trace(plot, "v(inp)") - trace(plot, "v(inn)"))
        vout = np.interp(when, t, trace(plot, "v(out)") - trace(plot, "v(vref)"))
        errors.append(100.0 * (vout - gain * vin) / FULL_SCALE_V)
        print(f"read at gain {gain}, {1e3 * vin:+.1f} mV in: gain error {gain_error_pct(vout / vin, gain):.3f} %")
    report("err_pct", abs(worst(errors)))


# supply.sp: EN falls at SUPPLY_OFF, RANGE toggles inside SUPPLY_RANGE, the last SUPPLY_TAIL is settled
SUPPLY_OFF = 9e-6
SUPPLY_RANGE = (5e-6, 9e-6)
SUPPLY_TAIL = 5e-6
SUPPLY_BAND = 0.1e-6
SUPPLY_PARKED = ("nw", "ra", "rb", "q", "p", "pm")


def supply(folder):
    plot = read_raw(folder / "supply.raw")
    t = trace(plot, "time")
    idd = -trace(plot, "i(vsup)")
    well = trace(plot, "v(xdut.nw)")

    # settled power-down current, then the time and charge to get there
    _, t_off, q_off = power_down_tail(t, idd, SUPPLY_OFF, SUPPLY_TAIL, SUPPLY_BAND)
    report("t_off_us", 1e6 * t_off)
    report("q_off_pc", 1e12 * q_off)
    off = t >= SUPPLY_OFF

    # NW above VDD after EN falls, zero when it stays below
    rise = np.max(well[off] - trace(plot, "v(vdd)")[off])
    report("nw_over_vdd_mv", 1e3 * max(rise, 0.0))

    # parked group after EN falls: its lowest and highest voltage, and how far it rises over VDD
    group = np.array([trace(plot, f"v(xdut.{node})")[off] for node in SUPPLY_PARKED])
    report("parked_low_v", np.min(group))
    report("parked_high_v", np.max(group))
    report("parked_over_vdd_mv", 1e3 * max(np.max(group - trace(plot, "v(vdd)")[off]), 0.0))

    # largest NW move away from its level before the range toggles
    toggles = (t >= SUPPLY_RANGE[0]) & (t <= SUPPLY_RANGE[1])
    before = np.interp(SUPPLY_RANGE[0], t, well)
    report("nw_range_mv", 1e3 * np.max(np.abs(well[toggles] - before)))


STEPS = {"lin": lin, "wake": wake, "wake_ic": wake_ic, "wake_ramp": wake_ramp, "func": func, "supply": supply}


def main(argv):
    if len(argv) != 2 or argv[1] not in STEPS:
        raise SystemExit(f"usage: python3 -m flovra.post {{{'|'.join(STEPS)}}}")
    STEPS[argv[1]](run_dir())


if __name__ == "__main__":
    main(sys.argv)
