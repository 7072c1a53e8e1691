#!/usr/bin/env python3
"""Parameters of the real-number model from the drawn blocks, and renvar_cal run on the model."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time as clock

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from top_figures import MeasureError, fundamental_power, average, read_waveforms  # noqa: E402

F0 = 2.4e9
PERIOD = 1 / F0
TRIP_VDD = 2.2
BENCH_CODES = (15, 12, 8, 4, 2, 0)
ALL_CODES = tuple(range(15, -1, -1))

# schedule, seconds
RELEASE = 2e-9
CYCLE = 10e-9
STROBE = 4e-9
STEP = 2 * CYCLE + STROBE
SETTLE_STEP = 3 * CYCLE
SETTLE = 100e-9
HELD_SETTLE = 100e-9
HELD_WINDOW = 10e-9
EDGE = 50e-12

WAKE_START = 0.05
SETTLED_LSB = 0.1
CODE_MIN_LSB = 0.5
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

COLUMNS = ["time", "drain", "rf_out", "hold", "ref", "strobe", "cmp_out", "regen_n", "regen_p",
           "rf_src", "i(vpa)", "i(vdrv)", "i(vaux)", "i(vrf)"]
SAVED = ["v(xdut.drain)", "v(rf_out)", "v(xdut.xdet.peak)", "v(xdut.xdet.ref)",
         "v(xdut.xdet.xcmp.strobe)", "v(cmp_out)", "v(xdut.xdet.xcmp.on)", "v(xdut.xdet.xcmp.op)",
         "v(rf_src)", "vpa#branch", "vdrv#branch", "vaux#branch", "vrf#branch"]
WRITTEN = ["drain", "rf_out", "hold", "ref", "strobe", "cmp_out", "regen_n", "regen_p", "rf_src",
           "vpa#branch", "vdrv#branch", "vaux#branch", "vrf#branch"]
SIM_ERRORS = re.compile(r"timestep too small|singular matrix|^\s*error|fatal|aborted|"
                        r"could not find|no such", re.IGNORECASE | re.MULTILINE)


class Schedule:
    """Times of the controls: pd falls at RELEASE, and after the settle each code gets one
    detector step, a reset and an acquisition cycle as renvar_cal drives them, and a strobe
    of STROBE. The figures are read at the strobe's edge, so the shorter strobe cycle does
    not enter them, and cmp_out has settled well before its end.

    In the settle, the detector runs two steps at the first code: one strobed while det_rst
    is still high, and a presence step with ref_sel high."""

    def __init__(self, codes, settle=SETTLE, detector=True):
        if not codes:
            raise MeasureError("no codes to simulate")
        self.codes = list(codes)
        self.settle = settle
        self.detector = detector
        self.first = RELEASE + settle
        self.starts = [self.first + index * STEP for index in range(len(self.codes))]
        self.stop = self.first + len(self.codes) * STEP if detector else self.first + HELD_WINDOW
        self.cleared = self.first - 2 * SETTLE_STEP
        self.presence = self.first - SETTLE_STEP

    def window(self, index):
        start = self.starts[index] + CYCLE
        return start, start + CYCLE

    def strobe_after(self, index):
        return self.starts[index] + 2 * CYCLE


def pwl(points):
    """ngspice pwl from (time, level) pairs, each change a ramp of EDGE."""
    text = [f"0 {points[0][1]:.6g}"]
    level = points[0][1]
    for moment, value in points[1:]:
        if value == level:
            continue
        text.append(f"{moment:.6e} {level:.6g} {moment + EDGE:.6e} {value:.6g}")
        level = value
    return "pwl(" + " ".join(text) + ")"


def deck(schedule, vdd, header, netlist, reltol, title, trtol):
    high = vdd
    lines = [title,
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT}/spice/ind_q10.sp",
             f".include {ROOT}/spice/outnet.sp",
             f".include {ROOT}/spice/detector.sp",
             f".include {ROOT}/spice/renvar.sp",
             "",
             "* supplies",
             f"vpa vdd_pa 0 {vdd}",
             f"vdrv vdd_drv 0 {vdd}",
             f"vaux vdd_aux 0 {vdd}",
             f"vlogic vdd_logic 0 {vdd}",
             "",
             "* rf clock through 50 ohm",
             f"vrf rf_src 0 pulse(0 {vdd} 0 30p 30p 178.33p 416.67p)",
             "rrf rf_src rf_in 50",
             "",
             "* controls through a logic driver's impedance",
             f"vpd pd_src 0 {pwl([(0, high), (RELEASE, 0)])}",
             "rpd pd_src pd 100"]

    first_code = schedule.codes[0]
    for bit in range(4):
        points = [(0, high * ((first_code >> bit) & 1))]
        points += [(start, high * ((code >> bit) & 1))
                   for start, code in zip(schedule.starts, schedule.codes)]
        lines += [f"vc{bit} c{bit}_src 0 {pwl(points)}", f"rc{bit} c{bit}_src code{bit} 100"]

    if schedule.detector:
        reset = [(0, 0), (schedule.cleared, high), (schedule.presence, high),
                 (schedule.presence + CYCLE, 0)]
        strobe = [(0, 0), (schedule.cleared + 2 * CYCLE, high), (schedule.presence, 0),
                  (schedule.presence + 2 * CYCLE, high), (schedule.first, 0)]
        select = [(0, 0), (schedule.presence, high), (schedule.first, 0)]
        for start in schedule.starts:
            reset += [(start, high), (start + CYCLE, 0)]
            strobe += [(start + 2 * CYCLE, high), (start + STEP, 0)]
    else:
        reset, strobe, select = [(0, 0)], [(0, 0)], [(0, 0)]
    lines += [f"vrst rst_src 0 {pwl(reset)}", "rrst rst_src det_rst 100",
              f"vclk clk_src 0 {pwl(strobe)}", "rclk clk_src cmp_clk 100",
              f"vsel sel_src 0 {pwl(select)}", "rsel sel_src ref_sel 100",
              "",
              "xdut rf_in rf_out vdd_pa vdd_drv vdd_aux 0 pd code0 code1 code2 code3 det_rst ref_sel",
              "+ cmp_clk cmp_out renvar",
              "rload rf_out 0 50",
              "",
              "* cmp_out drives the logic's first gate",
              "xcmp_n cmp_inv cmp_out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1",
              "xcmp_p cmp_inv cmp_out vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1",
              "xw_cmp_inv cmp_inv 0 cparasitic c=2f",
              "",
              f".options method=gear reltol={reltol} trtol={trtol}",
              ".save " + " ".join(SAVED),
              f".tran 1p {schedule.stop:.6e} 0 10p",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              "run",
              "let drain = v(xdut.drain)",
              "let hold = v(xdut.xdet.peak)",
              "let ref = v(xdut.xdet.ref)",
              "let strobe = v(xdut.xdet.xcmp.strobe)",
              "let rf_out = v(rf_out)",
              "let cmp_out = v(cmp_out)",
              "let regen_n = v(xdut.xdet.xcmp.on)",
              "let regen_p = v(xdut.xdet.xcmp.op)",
              "let rf_src = v(rf_src)",
              "wrdata run.txt " + " ".join(WRITTEN),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(directory, name, text):
    """One ngspice run in its own folder; returns the waveforms and the run's CPU seconds."""
    folder = os.path.join(directory, name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, "run.log")) as log:
        found = SIM_ERRORS.search(log.read())
    if status != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {status}"
        raise MeasureError(f"ngspice run {name} failed ({reason}), see {folder}/run.log")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return read_waveforms(os.path.join(folder, "run.txt"), COLUMNS, 1000), cpu


def period_peaks(time, value, start, stop):
    """Largest value in each whole period from start to stop, each refined by a parabola
    through its neighbours, with its time."""
    periods = int(math.floor((stop - start) / PERIOD + 1e-6))
    if periods < 1:
        raise MeasureError(f"window {start} to {stop} holds no whole period")
    if time[0] > start + 1e-12 or time[-1] < start + periods * PERIOD - 1e-12:
        raise MeasureError(f"window {start} to {stop} lies outside the run")
    times, peaks = [], []
    for k in range(periods):
        first = np.searchsorted(time, start + k * PERIOD)
        last = np.searchsorted(time, start + (k + 1) * PERIOD)
        if last - first < 3:
            raise MeasureError(f"too few time points in the period at {start + k * PERIOD:.4e} s")
        i = first + int(np.argmax(value[first:last]))
        peak, moment = value[i], time[i]
        if 0 < i < len(time) - 1:
            x = time[i - 1:i + 2] - time[i]
            a, b, c = np.polyfit(x, value[i - 1:i + 2], 2)
            if a < 0 and x[0] <= -b / (2 * a) <= x[2]:
                peak, moment = c - b * b / (4 * a), time[i] - b / (2 * a)
        times.append(moment)
        peaks.append(peak)
    return np.array(times), np.array(peaks)


def first_crossing(time, value, level, after):
    """First time after `after` at which value reaches level from the side where it starts,
    linearly interpolated."""
    index = np.nonzero(time >= after)[0]
    if len(index) < 2:
        raise MeasureError(f"nothing to read after {after} s")
    t, v = time[index], value[index]
    rising = level >= v[0]
    reached = v >= level if rising else v <= level
    hits = np.nonzero(reached)[0]
    if len(hits) == 0:
        raise MeasureError(f"the waveform never reaches {level:.4g} after {after} s")
    i = hits[0]
    if i == 0:
        return float(t[0])
    return float(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))


def rising_edge(time, value, level, after):
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    if len(index) == 0:
        raise MeasureError(f"no rising edge through {level:.3g} after {after} s")
    i = index[0]
    return float(time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i]))


def point(wave, window, vdd):
    """Settled figures of one code over a window of whole periods."""
    start, stop = window
    time = wave["time"]
    _, peaks = period_peaks(time, wave["drain"], start, stop)
    ppa = average(time, -vdd * wave["i(vpa)"], start, stop)
    pdrv = average(time, -vdd * wave["i(vdrv)"], start, stop)
    paux = average(time, -vdd * wave["i(vaux)"], start, stop)
    pin = average(time, -wave["rf_src"] * wave["i(vrf)"], start, stop)
    if min(ppa, pdrv, paux) <= 0:
        raise MeasureError("a supply delivers no power")
    pout = fundamental_power(time, wave["rf_out"], start, stop)
    if not pout > 0:
        raise MeasureError("no output power")
    return {"peak_v": float(np.mean(peaks)), "pout_dbm": 10 * math.log10(pout * 1e3),
            "p_pa_mw": ppa * 1e3, "p_drv_mw": pdrv * 1e3, "p_aux_mw": paux * 1e3,
            "pin_mw": pin * 1e3}


def detector_step(wave, strobe_after, vdd):
    """Drain peak over the half cycle before the strobe, and hold less reference at the strobe,
    as the det bench reads them."""
    time = wave["time"]
    strobe = rising_edge(time, wave["strobe"], vdd / 2, strobe_after - CYCLE / 2)
    _, drain = period_peaks(time, wave["drain"], strobe - CYCLE / 2, strobe)
    hold = float(np.interp(strobe, time, wave["hold"]))
    ref = float(np.interp(strobe, time, wave["ref"]))
    return {"strobe": strobe, "drain": float(np.mean(drain)), "hold": hold, "ref": ref,
            "difference": hold - ref}


def trip(drain, difference):
    """Drain peak at which hold less reference is zero: interpolated between the two peaks
    around it, else extrapolated along the line through the two nearest peaks. Also returns
    how far it was extrapolated, in volts."""
    order = np.argsort(drain)
    drain = np.asarray(drain, float)[order]
    difference = np.asarray(difference, float)[order]
    if len(drain) < 2:
        raise MeasureError("the trip needs at least two detector steps")
    if np.any(np.diff(drain) <= 0):
        raise MeasureError("two steps have the same drain peak")
    if np.any(np.diff(difference) <= 0):
        raise MeasureError("hold less reference does not rise with the drain peak")
    above = difference >= 0
    if above.all():
        i = 0
    elif not above.any():
        i = len(drain) - 2
    else:
        i = int(np.nonzero(above)[0][0]) - 1
    share = -difference[i] / (difference[i + 1] - difference[i])
    value = drain[i] + share * (drain[i + 1] - drain[i])
    beyond = max(drain[0] - value, value - drain[-1], 0.0)
    return float(value), float(beyond)


def interpolate(codes, values, code):
    order = np.argsort(codes)
    return float(np.interp(code, np.asarray(codes, float)[order], np.asarray(values, float)[order]))


def lsb_at(codes, peaks, level):
    """Step of drain peak per code on the segment where the peak crosses level."""
    order = np.argsort(codes)
    codes = np.asarray(codes, float)[order]
    peaks = np.asarray(peaks, float)[order]
    below = np.nonzero(peaks <= level)[0]
    i = len(codes) - 2 if len(below) == 0 else min(max(int(below[0]) - 1, 0), len(codes) - 2)
    step = (peaks[i] - peaks[i + 1]) / (codes[i + 1] - codes[i])
    if not step > 0:
        raise MeasureError("the drain peak does not fall with the code")
    return float(step)


def settle_time(time, value, start, initial, final, share):
    """Time after start at which value has moved the given share from initial to final."""
    return first_crossing(time, value, initial + share * (final - initial), start) - start


def settled_after(time, value, start, final, band):
    """Time after start from which value stays within band of final."""
    keep = time >= start
    time, value = time[keep], value[keep]
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(value) - 1:
        raise MeasureError(f"the waveform is still {abs(value[-1] - final):.4g} from {final:.4g} "
                           f"at the end of its window")
    return float(time[outside[-1] + 1] - start)


def time_constant(settled, step, band):
    """Time constant of an exponential that comes within band of its end after a step of
    the given size at the time `settled`, so that the model settles when the transistors do."""
    if abs(step) <= band:
        return PERIOD / 2
    return max(settled / math.log(abs(step) / band), PERIOD / 2)


def settling_band(wave, window, settled, lsb):
    """SETTLED_LSB steps, or the drain peak's own spread about its mean over the window
    where it is read, whichever is larger. At ff_cold the peak still drifts by a few mV
    over that window after a code change, so a tighter band is never reached."""
    _, peaks = period_peaks(wave["time"], wave["drain"], *window)
    return max(SETTLED_LSB * lsb, float(np.max(np.abs(peaks - settled))))


def wake(wave, schedule, settled, vdd, lsb):
    """Delay from the fall of pd to the first RF at the drain (its envelope rising through
    WAKE_START of the settled swing), and the envelope's time constant from there, set by the time at which
    it stays within settling_band of its settled peak, read up to the end of the first
    code's window."""
    release = RELEASE + EDGE / 2
    times, peaks = period_peaks(wave["time"], wave["drain"], release, schedule.window(0)[1])
    swing = settled - vdd
    if not swing > 0:
        raise MeasureError("the settled drain peak lies below the supply")
    # the bank's return to its code kicks the drain as pd falls, so the rise is the last
    # crossing of WAKE_START before the envelope passes half its swing
    half = np.nonzero(peaks - vdd >= 0.5 * swing)[0]
    if len(half) == 0:
        raise MeasureError("the drain's envelope never reaches half its settled swing")
    quiet = np.nonzero(peaks[:half[0]] - vdd < WAKE_START * swing)[0]
    if len(quiet) == 0:
        raise MeasureError("the drain swings from the fall of pd on")
    delay = settle_time(times, peaks, times[quiet[-1]], vdd, settled, WAKE_START) + times[quiet[-1]] - release
    band = settling_band(wave, schedule.window(0), settled, lsb)
    tau = time_constant(settled_after(times, peaks, release + delay, settled, band), swing, band)
    return delay, tau


def code_settling(wave, schedule, points, lsb):
    """Slowest time constant of the drain's envelope after a code change of at least
    CODE_MIN_LSB steps, from the code's edge at the macro's inputs to the time at which it
    stays within settling_band of the new code's settled peak."""
    slowest = None
    for index in range(1, len(schedule.codes)):
        before, after = points[index - 1]["peak_v"], points[index]["peak_v"]
        if abs(after - before) < CODE_MIN_LSB * lsb:
            continue
        band = settling_band(wave, schedule.window(index), after, lsb)
        edge = schedule.starts[index] + EDGE / 2
        times, peaks = period_peaks(wave["time"], wave["drain"], edge - 2 * PERIOD,
                                    schedule.window(index)[1])
        value = time_constant(settled_after(times, peaks, edge, after, band), after - before, band)
        slowest = value if slowest is None else max(slowest, value)
    if slowest is None:
        raise MeasureError(f"no code change moves the drain peak by {CODE_MIN_LSB} steps")
    return slowest


def hold_settling(wave, schedule, vdd, gain, lsb, peaks):
    """Time constant of the model's hold, which starts from zero at the drain's scale: from
    the slowest time after det_rst falls from which hold less reference stays within
    SETTLED_LSB steps of its value at the strobe, over the ref_sel-low steps."""
    time = wave["time"]
    slowest = 0.0
    for index, start in enumerate(schedule.starts):
        release = start + CYCLE + EDGE / 2
        strobe = rising_edge(time, wave["strobe"], vdd / 2, schedule.strobe_after(index) - CYCLE / 2)
        inside = (time >= release) & (time <= strobe)
        if np.count_nonzero(inside) < 10:
            raise MeasureError(f"too few time points in the acquisition of step {index}")
        difference = wave["hold"] - wave["ref"]
        final = float(np.interp(strobe, time, difference))
        band = SETTLED_LSB * lsb * gain
        outside = np.nonzero(np.abs(difference[inside] - final) > band)[0]
        settled = time[inside][outside[-1] + 1] - release if len(outside) else 0.0
        slowest = max(slowest, time_constant(settled, peaks[index], SETTLED_LSB * lsb))
    return slowest


def comparator_delay(wave, strobes, clock_edges, vdd):
    """Slowest time from cmp_clk's edge at the macro to cmp_out at half the supply, over the
    strobes at which cmp_out changes. Where none changes it (every peak over the trip), the
    slowest regeneration of the latch stands in, one of whose nodes rises at every strobe,
    and the second value says so."""
    time = wave["time"]
    delays, regeneration = [], []
    for edge, strobe in zip(clock_edges, strobes):
        before = float(np.interp(strobe - 0.5e-9, time, wave["cmp_out"]))
        after = float(np.interp(strobe + STROBE - 0.5e-9, time, wave["cmp_out"]))
        regen = np.maximum(wave["regen_n"], wave["regen_p"])
        regeneration.append(rising_edge(time, regen, vdd / 2, strobe - 0.2e-9) - edge)
        if (before > vdd / 2) != (after > vdd / 2):
            delays.append(first_crossing(time, wave["cmp_out"], vdd / 2, strobe - 0.5e-9) - edge)
    if delays:
        return max(delays), False
    return max(regeneration), True


def derive(wave, schedule, vdd, temp):
    """Every key of the parameter file from the stepped run, with the figures behind them."""
    points = [point(wave, schedule.window(index), vdd) for index in range(len(schedule.codes))]
    steps = [detector_step(wave, schedule.strobe_after(index), vdd)
             for index in range(len(schedule.codes))]
    presence = detector_step(wave, schedule.presence + 2 * CYCLE, vdd)
    cleared = detector_step(wave, schedule.cleared + 2 * CYCLE, vdd)

    drain = [step["drain"] for step in steps]
    difference = [step["difference"] for step in steps]
    codes = schedule.codes
    peaks = [p["peak_v"] for p in points]

    # A detector that reads high at every step (a broken divider) has no trip within the run, and its
    # hold may saturate, so the level is written one step below the lowest peak that read high.
    below_range = min(difference) > 0
    if below_range:
        lsb = lsb_at(codes, peaks, min(peaks))
        trip_v, beyond = min(drain) - lsb, lsb
        trip_low_v = min(trip_v, presence["drain"] - lsb) if presence["difference"] > 0 else None
    else:
        trip_v, beyond = trip(drain, difference)
        lsb = lsb_at(codes, peaks, trip_v)
        trip_low_v = None

    # the presence level lies below every drain peak, so it is extrapolated from the presence
    # step along the slope of the steps with the lowest peaks
    if trip_low_v is None:
        lowest = np.argsort(drain)[:3]
        slope = np.polyfit(np.array(drain)[lowest], np.array(difference)[lowest], 1)[0]
        if not slope > 0:
            raise MeasureError("the hold does not rise with the drain peak")
        trip_low_v = presence["drain"] - presence["difference"] / slope
    gain = np.polyfit(drain, difference, 1)[0]

    wake_delay, wake_tau = wake(wave, schedule, points[0]["peak_v"], vdd, lsb)
    clock_edges = [schedule.cleared + 2 * CYCLE + EDGE / 2, schedule.presence + 2 * CYCLE + EDGE / 2]
    clock_edges += [start + 2 * CYCLE + EDGE / 2 for start in schedule.starts]
    strobes = [cleared["strobe"], presence["strobe"]] + [step["strobe"] for step in steps]

    cmp_delay, from_latch = comparator_delay(wave, strobes, clock_edges, vdd)
    order = np.argsort(codes)
    params = {
        "vdd": vdd,
        "temp": temp,
        "points": [(codes[i], points[i]) for i in order],
        "pin_mw": float(np.mean([p["pin_mw"] for p in points])),
        "trip_vdd": trip_v / vdd,
        "trip_low_vdd": trip_low_v / vdd,
        "lsb_vdd": lsb / vdd,
        "cmp_delay_ns": cmp_delay * 1e9,
        "hold_tau_ns": hold_settling(wave, schedule, vdd, gain, lsb, peaks) * 1e9,
        "wake_delay_ns": wake_delay * 1e9,
        "wake_tau_ns": wake_tau * 1e9,
        "code_tau_ns": code_settling(wave, schedule, points, lsb) * 1e9,
    }
    extra = {"trip_extrapolated_v": beyond, "trip_below_range": float(below_range),
             "presence_difference_v": presence["difference"], "cmp_delay_from_latch": float(from_latch)}
    return params, extra


SCALAR_KEYS = ["vdd", "temp", "pin_mw", "trip_vdd", "trip_low_vdd", "lsb_vdd", "cmp_delay_ns",
               "hold_tau_ns", "wake_delay_ns", "wake_tau_ns", "code_tau_ns"]


def write_params(path, params, comments):
    lines = [f"# {line}" for line in comments]
    lines.append("# point: code, drain peak V, pout dBm, p_pa mW, p_drv mW, p_aux mW")
    lines.append(f"vdd {params['vdd']:.6g}")
    lines.append(f"temp {params['temp']:.6g}")
    for code, values in params["points"]:
        lines.append(f"point {code} {values['peak_v']:.6g} {values['pout_dbm']:.6g} "
                     f"{values['p_pa_mw']:.6g} {values['p_drv_mw']:.6g} {values['p_aux_mw']:.6g}")
    for key in SCALAR_KEYS[2:]:
        lines.append(f"{key} {params[key]:.6g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_params(path):
    """The points and scalars of a parameter file, for comparisons outside the model."""
    points, scalars = [], {}
    with open(path) as handle:
        for line in handle:
            words = line.split("#")[0].split()
            if not words:
                continue
            try:
                numbers = [float(word) for word in words[1:]]
            except ValueError:
                raise MeasureError(f"{path}: unreadable line {line.strip()!r}") from None
            if words[0] == "point":
                if len(numbers) != 6:
                    raise MeasureError(f"{path}: a point needs six numbers")
                points.append(numbers)
            elif len(numbers) == 1:
                scalars[words[0]] = numbers[0]
            else:
                raise MeasureError(f"{path}: unreadable line {line.strip()!r}")
    if len(points) < 3:
        raise MeasureError(f"{path} holds {len(points)} points")
    return np.array(points), scalars


def run_icarus(directory, sources, arguments, name):
    """Compiles and runs an Icarus bench; returns its output lines and CPU seconds."""
    binary = os.path.join(directory, f"{name}.vvp")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", binary] + arguments, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(directory, f"{name}.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise MeasureError(f"{name} failed in Icarus: {(run.stdout + run.stderr).strip()[-400:]}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return run.stdout.splitlines(), cpu


def named_values(lines, names):
    values = {}
    for line in lines:
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unreadable value in {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"the Icarus bench printed no {', '.join(missing)}")
    return values


CAL_FIGURES = ["calibrated_code", "cal_done", "cal_err", "crossing_code", "crossing_inside",
               "model_pout_dbm", "model_peak_v"]


def calibrate(directory, params_path, vdd):
    lines, _ = run_icarus(directory, [f"{ROOT}/rtl/renvar_cal.sv", f"{ROOT}/model/renvar_model.sv",
                                      f"{ROOT}/bench/model_cal.sv"],
                          [f"+params={params_path}", f"+vdd={vdd}"], "model_cal")
    return named_values(lines, CAL_FIGURES)


LAST_CODE = 15


def checked_calibration(cal):
    """The calibration on the model as a code error: the calibrated code less the model's
    fractional 2.2 VDD crossing. A calibration that ends with done low or cal_err high gives
    no code, so it is scored at the code of the range farthest from the crossing, which lies
    at least 7.5 LSB away, and the row fails with a figure. Refused where the crossing lies
    outside the range."""
    if not cal["crossing_inside"]:
        raise MeasureError("the model's drain peak does not cross 2.2 vdd between two codes")
    crossing = cal["crossing_code"]
    if not cal["cal_done"] or cal["cal_err"]:
        print(f"model_bench: the calibration on the model ended with done {cal['cal_done']:.0f} "
              f"and cal_err {cal['cal_err']:.0f} at code {cal['calibrated_code']:.0f}, scored at "
              "the code farthest from the crossing", file=sys.stderr)
        return LAST_CODE - crossing if LAST_CODE - crossing >= crossing else -crossing
    return cal["calibrated_code"] - crossing


def model_sweep(directory, params_path, vdd):
    """The model's settled figures at every code, from its own outputs in Icarus."""
    lines, cpu = run_icarus(directory, [f"{ROOT}/model/renvar_model.sv", f"{ROOT}/bench/model_sweep.sv"],
                            [f"+params={params_path}", f"+vdd={vdd}"], "model_sweep")
    rows = []
    for line in lines:
        if line.startswith("sweep "):
            words = line.split()[1:]
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"unreadable sweep line {line!r}") from None
    if sorted(int(row[0]) for row in rows) != list(range(16)) or any(len(row) != 5 for row in rows):
        raise MeasureError("the model sweep did not print 16 codes of 5 figures")
    return sorted(rows), cpu


def project_path(path):
    """A path as the project names it, relative to its root, so that a generated file carries
    no machine's folder."""
    return os.path.relpath(os.path.abspath(path), ROOT)


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "."], cwd=ROOT).returncode
    except (OSError, subprocess.CalledProcessError):
        return "unknown revision"
    return head + ("-dirty" if dirty else "")


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    return {name[8:].lower(): os.environ[name] for name in names}


def print_values(values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def bench(args, env):
    """The model bench: parameters, a calibration on the model and the transistors at its code."""
    directory, vdd, temp = env["dir"], float(env["vdd"]), float(env["temp"])
    title = f"renvar model bench at {env['corner']}: wake, code steps and detector steps"
    schedule = Schedule(args.codes)
    wave, cpu_steps = simulate(directory, "steps", deck(schedule, vdd, env["header"], env["netlist"],
                                                        args.reltol, title, args.trtol))
    params, extra = derive(wave, schedule, vdd, temp)
    params_path = os.path.join(directory, "params.txt")
    write_params(params_path, params, [
        f"renvar_model parameters at {env['corner']}, {vdd:g} V, {temp:g} C, written by "
        f"bench/model_bench.py on revision {revision()}",
        f"from {project_path(directory)}: drawn blocks extracted, codes {','.join(map(str, args.codes))}, "
        f"reltol {args.reltol:g}"])

    cal = calibrate(directory, params_path, vdd)
    code_error = checked_calibration(cal)
    code = int(cal["calibrated_code"])
    held = Schedule([code], settle=HELD_SETTLE, detector=False)
    held_wave, cpu_held = simulate(directory, "held", deck(held, vdd, env["header"], env["netlist"],
                                                          args.reltol, f"renvar at code {code}, held", args.trtol))
    transistor = point(held_wave, (held.first, held.stop), vdd)

    figures = {
        "code_error_lsb": code_error,
        "pout_error_db": cal["model_pout_dbm"] - transistor["pout_dbm"],
        "calibrated_code": cal["calibrated_code"],
        "crossing_code": cal["crossing_code"],
        "cal_done": cal["cal_done"],
        "cal_err": cal["cal_err"],
        "model_pout_dbm": cal["model_pout_dbm"],
        "transistor_pout_dbm": transistor["pout_dbm"],
        "model_peak_v": cal["model_peak_v"],
        "transistor_peak_v": transistor["peak_v"],
        "trip_vdd": params["trip_vdd"],
        "trip_error_lsb": (params["trip_vdd"] - TRIP_VDD) / params["lsb_vdd"],
        "trip_low_vdd": params["trip_low_vdd"],
        "lsb_vdd": params["lsb_vdd"],
        "trip_extrapolated_mv": extra["trip_extrapolated_v"] * 1e3,
        "trip_below_range": extra["trip_below_range"],
        "wake_delay_ns": params["wake_delay_ns"],
        "wake_tau_ns": params["wake_tau_ns"],
        "code_tau_ns": params["code_tau_ns"],
        "hold_tau_ns": params["hold_tau_ns"],
        "cmp_delay_ns": params["cmp_delay_ns"],
        "cmp_delay_from_latch": extra["cmp_delay_from_latch"],
        "steps_cpu_s": cpu_steps,
        "held_cpu_s": cpu_held,
    }
    return figures


def direct(args, env):
    """Every code on transistors in one stepped run, against the interpolation from the bench's
    codes of the same run, and the same sweep's time on the model."""
    directory, vdd, temp = env["dir"], float(env["vdd"]), float(env["temp"])
    schedule = Schedule(ALL_CODES)
    title = f"renvar model bench at {env['corner']}: every code stepped"
    wave, cpu = simulate(directory, "all_codes", deck(schedule, vdd, env["header"], env["netlist"],
                                                      args.reltol, title, args.trtol))
    params, _ = derive(wave, schedule, vdd, temp)
    few = dict(params)
    few["points"] = [(code, values) for code, values in params["points"] if code in args.codes]
    few_path = os.path.join(directory, "params_bench_codes.txt")
    write_params(few_path, few, [f"the bench's codes out of the every-code run on revision {revision()}"])
    rows, model_cpu = model_sweep(directory, few_path, vdd)

    codes = [code for code, _ in few["points"]]
    peak_error = pout_error = 0.0
    for code, values in params["points"]:
        peak = interpolate(codes, [v["peak_v"] for _, v in few["points"]], code)
        pout = interpolate(codes, [v["pout_dbm"] for _, v in few["points"]], code)
        peak_error = max(peak_error, abs(peak - values["peak_v"]))
        pout_error = max(pout_error, abs(pout - values["pout_dbm"]))
        print(f"code {code}: direct {values['peak_v']:.4f} V {values['pout_dbm']:.3f} dBm, "
              f"interpolated {peak:.4f} V {pout:.3f} dBm")
    model_error = 0.0
    for row in rows:
        direct_peak = dict((c, v["peak_v"]) for c, v in params["points"])[int(row[0])]
        model_error = max(model_error, abs(row[1] - direct_peak))
    sweep_path = os.path.join(directory, "transistor_all_codes.csv")
    with open(sweep_path, "w") as handle:
        handle.write("code,peak_v,pout_dbm,pae_pct,psupply_mw\n")
        for code, values in params["points"]:
            supply = values["p_pa_mw"] + values["p_drv_mw"] + values["p_aux_mw"]
            pae = 100 * (10 ** (values["pout_dbm"] / 10) - values["pin_mw"]) / supply
            handle.write(f"{code},{values['peak_v']:.6g},{values['pout_dbm']:.6g},{pae:.6g},{supply:.6g}\n")
    return {
        "interp_peak_error_mv": peak_error * 1e3,
        "interp_pout_error_db": pout_error,
        "model_sweep_peak_error_mv": model_error * 1e3,
        "transistor_sweep_cpu_s": cpu,
        "model_sweep_cpu_s": model_cpu,
        "sweep_time_ratio": cpu / model_cpu,
        "trip_vdd": params["trip_vdd"],
    }


def codes_list(text):
    codes = [int(word) for word in text.split(",")]
    if len(set(codes)) != len(codes) or not all(0 <= code <= 15 for code in codes):
        raise argparse.ArgumentTypeError(f"codes {text} are not distinct codes 0 to 15")
    if 0 not in codes or 15 not in codes or len(codes) < 3:
        raise argparse.ArgumentTypeError("codes must include 0 and 15 and hold at least 3")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", type=codes_list, default=list(BENCH_CODES))
    parser.add_argument("--reltol", type=float, default=2e-3)
    # trtol 10 against the default 7 took a fifth off the CPU time at ff_cold and moved the
    # drain peaks by at most 3 mV, the output power by 0.02 dB and the trip by 0.05 LSB
    # (tt and ff_cold, drawn blocks extracted)
    parser.add_argument("--trtol", type=float, default=10)
    parser.add_argument("--direct", action="store_true",
                        help="every code on transistors against the interpolation")
    args = parser.parse_args(argv)
    started = clock.process_time()
    try:
        env = environment()
        figures = direct(args, env) if args.direct else bench(args, env)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures["cpu_s"] = clock.process_time() - started + usage.ru_utime + usage.ru_stime
        print_values(figures)
    except MeasureError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
