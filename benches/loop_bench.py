#!/usr/bin/env python3
"""Closed loop at N = 16: the settling run and ten reference cycles on transistors, the same
with the settling run from a cold start (METSYNC_LOOP=cold-start), the whole transistor loop
(METSYNC_LOOP=whole), or the relock run through the transistor helpers (METSYNC_LOOP=relock)."""

import contextlib
import heapq
import itertools
import os
import re
import resource
import subprocess
import sys
import threading
import time
import traceback
from concurrent.futures import Future
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(HERE), str(ROOT)]

import cosim  # noqa: E402
import dco_bench  # noqa: E402
import divider_bench  # noqa: E402
import measure  # noqa: E402
import plot_lock  # noqa: E402
import retime_bench  # noqa: E402
import simulate  # noqa: E402
import tdc_bench  # noqa: E402
from model import calibration, logic  # noqa: E402

N = 16
F_REF = 50e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
BANDS = 16
FTW_MAX = 511
CELLS = ("bias", "dco", "outbuf", "divider", "counter", "dtc", "retime_cell", "tdc")
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4")
FINE_WORDS = list(range(0, 512, 64)) + [FTW_MAX]
# The two-run mode measures the four corner codes, fits a period linear in band and fine word
# to them and measures only the bands that this fit places within BAND_MARGIN of the target.
# The fit came within 1.7% of every measured band end at tt, ss_hot and ff_cold.
CORNER_CODES = ((0, 0), (BANDS - 1, FTW_MAX), (0, FTW_MAX), (BANDS - 1, 0))
BAND_MARGIN = 0.05
FINE_RUNS = 2

# simulations at once, and their order of priority when more are waiting
SIMULATION_SLOTS = 3
CHAIN, BLOCKS, SETTLE = 0, 1, 2

# run plan, in reference cycles unless named otherwise
RESET_RELEASE = 25e-9
FIRST_REF_MARGIN = 1e-9
START_CYCLES = 2
STEP_CYCLES = 10
PHASE_STEP_STEPS = 4
FINAL_PHASE_STEPS = 1.5
SPUR_CYCLES = 6
OPEN_GAIN = 1
SETTLE_DCO_CYCLES = 10
FREQUENCY_DCO_CYCLES = 20
OPEN_LOOP_SPAN = 30e-9
PRE_REF_DELAY = 1e-9
TMAX = 25e-12

# The settling run starts from preset codes with a phase error of four TDC steps. At 2 to
# 2.8 MHz of loop bandwidth that settles within five cycles and the lock flag takes 16 more.
# The run ends 8 cycles after the flag rises, so the lock check's last LOCK_CYCLES periods
# begin about four cycles after the phase came within two steps. 80 cycles leave room for a
# slow start.
SETTLE_PHASE_STEPS = 4
SETTLE_LIMIT_CYCLES = 80
SETTLE_HOLD_CYCLES = 8
# cold start from reset: the relock budget and 20 locked cycles
COLD_START_CYCLES = 400
LOCK_WATCH = 1e-6
# relock run: the DIVIDE write waits for 16 cycles of lock, the run ends once the relock has held
# for 32, and the limit leaves room for a cold start and a relock that both reach the timeout
RELOCK_WAIT_CYCLES = 16
RELOCK_HOLD_CYCLES = 32
RELOCK_LIMIT_CYCLES = 640
# a din level this close to the threshold, as a share of the supply, is not read as a bit
DIN_DOUBT = 0.1
# no ring is simulated, so the time step follows the edges of the transistor blocks
SETTLE_TMAX = 200e-12
# behavioural divider: co-simulation delay, output edge, shortest clock bridge delay
DIVIDER_COSIM_DELAY = 1e-12
DIVIDER_EDGE = 20e-12
DIVIDER_LEAST_DELAY = 1e-12
DIVIDER_BUFFER = "sky130_fd_sc_hd__buf_2"
# The clock bridge takes a DCO edge at the first time point past its threshold, 37 ps after
# the crossing at tt with the settling run's options, so that much is added to the output path.
DIVIDER_SAMPLING = 37e-12

# register writes of the ten-cycle runs, clocked before the reference starts
WRITE_START = 0.2e-9
WRITE_PERIOD = 100e-12
WRITE_EDGE = 20e-12
WRITE_CYCLES = 48
# The DCO starts 8 ns into these runs at tt, because dco_en rises slowly through its kit buffer,
# so the divider leaves reset about 20 ns later, once the ring has settled.
DIVIDER_RELEASE_EDGES = 16

# whole transistor loop
WHOLE_SETTLE_CYCLES = 75
WHOLE_MEASURE_CYCLES = 25
LOCK_CYCLES = 20
DIN_WINDOW = 0.4
PLACEMENT_RUNS = 2

LOOSE = "bypass=1 reltol=5e-3 abstol=1e-10 vntol=1e-5"
# The ten-cycle run keeps default tolerances. With LOOSE the DCO at tt ran 0.08% slower than
# at default tolerances and its frequency at one word moved by up to 0.8 MHz from one reference
# cycle to the next, which set most of the step error. Their operating point fails, so a LOOSE
# run writes the node voltages just after it and the run starts from those.
# trtol goes back to the usual 7, which XSPICE had cut to 1, and halves the run's CPU time. The
# DCO then reads 0.08% slower, which each run measures before the filter acts. At tt the step
# error went from 2.79% to 7.00%, and the trajectories moved by up to 0.35 TDC steps.
STEP_OPTIONS = "xtrtol=7"
SNAPSHOT_TIME = 1e-12
START_FILE = "start.ic"
# XSPICE cuts trtol to 1 wherever an A device is present. With 2 the settling run at tt took
# 0.63 of the CPU time a cycle, settled to the same word and held lock within 1.4 TDC steps.
# With 7 the TDC misread the first phase error and the behavioural oscillator's frequency
# wandered by 0.3 MHz from cycle to cycle.
SETTLE_OPTIONS = LOOSE + " xtrtol=2"

# the logic's tracking gains, normalised
ALPHA = logic.RESET["GAIN_P"] / 256
BETA = logic.RESET["GAIN_I"] / 4096
SAT_STEPS = 20

# supply network of the run: package path of each supply, shared return, on-chip decoupling
PACKAGE_R = 0.5
PACKAGE_L = "1n"
PACKAGE_DAMPING_R = 20
RETURN_R = 0.1
RETURN_L = "0.5n"
DECAP_ESR = 0.2
DECAP_SIDE_UM = {"vdda": 160, "vddd": 220}
REF_SOURCE_R = 100

# ring nodes preset against each other so that the ring starts at once
DCO_START = (("xdco.ring1", 0), ("xdco.ring2", 1), ("xdco.ring3", 0))
LOGIC_PIN_CAP = "3f"

PROBES = ("v(ref)", "v(fb)", "v(dco_out)", "v(dco_out_b)", "v(div_out)", "v(clk_out)", "v(vss_chip)",
          "i(vboard_vdda)", "i(vboard_vddd)")


TIME_REVERSAL = re.compile(r"^Error: time reversal \(\S+ *-> *\S+\) in Icarus Shim VPI!$", re.MULTILINE)
# ngspice reports every stop of the held run as an interrupted analysis, and at tt reported the
# first one as too many iterations although the run resumed from it
STOP_MESSAGE = re.compile(r"^\d+: condition met: stop .*\n(doAnalyses: (pause requested|Too many iterations "
                          r"without convergence)\n)?\s*(tran )?simulation interrupted$", re.MULTILINE)


class LoopError(RuntimeError):
    pass


class Slots:
    """Grants at most `count` simulations at once, the lowest priority number first.

    A thread that holds a slot takes no second one, and cancel() stops every later grant and
    terminates the runs registered with it.
    """

    def __init__(self, count):
        self.free = count
        self.queue = []
        self.tickets = itertools.count()
        self.condition = threading.Condition()
        self.local = threading.local()
        self.cancelled = False
        self.processes = set()
        self.counted_cpu = 0.0

    def priority(self):
        return getattr(self.local, "priority", CHAIN)

    @contextlib.contextmanager
    def hold(self):
        if getattr(self.local, "held", False):
            yield
            return
        ticket = (self.priority(), next(self.tickets))
        with self.condition:
            heapq.heappush(self.queue, ticket)
            self.condition.wait_for(lambda: self.cancelled or (self.free > 0 and self.queue[0] == ticket))
            if self.cancelled:
                self.queue.remove(ticket)
                heapq.heapify(self.queue)
                raise LoopError("cancelled after a failed run")
            heapq.heappop(self.queue)
            self.free -= 1
            self.condition.notify_all()
        self.local.held = True
        try:
            yield
        finally:
            self.local.held = False
            with self.condition:
                self.free += 1
                self.condition.notify_all()

    def register(self, process):
        with self.condition:
            if self.cancelled:
                process.terminate()
            self.processes.add(process)

    def release(self, process, cpu):
        with self.condition:
            self.processes.discard(process)
            self.counted_cpu += cpu

    def cancel(self):
        with self.condition:
            self.cancelled = True
            for process in self.processes:
                process.terminate()
            self.condition.notify_all()


SLOTS = Slots(SIMULATION_SLOTS)


def background(priority, function, *args):
    """A future of function(*args), run in its own thread with its simulations at priority."""
    future = Future()

    def run():
        SLOTS.local.priority = priority
        try:
            future.set_result(function(*args))
        except BaseException as error:
            future.set_exception(error)

    threading.Thread(target=run, name=getattr(function, "__name__", "task")).start()
    return future


def parallel(*calls):
    """Results of (function, *args) calls, run side by side at the caller's priority."""
    futures = [background(SLOTS.priority(), *call) for call in calls]
    return [future.result() for future in futures]


def in_slot(function, *args):
    """function(*args) inside one simulation slot, for benches that run ngspice themselves."""
    with SLOTS.hold():
        return function(*args)


def diagnostic(text):
    """A stderr line that cannot pass for a figure or a tool failure."""
    return text.replace(" = ", " is ").replace("Error", "Fault").replace("ERROR", "FAULT")


STDERR_LOCK = threading.Lock()


def note_line(text):
    """Write one diagnostic line to stderr whole, as runs side by side write theirs."""
    with STDERR_LOCK:
        sys.stderr.write(diagnostic(text) + "\n")
        sys.stderr.flush()


# presets

def choose_band(band_ends_mhz, target_mhz):
    """The band whose fine range holds the target nearest its middle, from the ends of every band
    in order or from a mapping of band to ends."""
    best = None
    bands = band_ends_mhz.items() if hasattr(band_ends_mhz, "items") else enumerate(band_ends_mhz)
    for band, (low, high) in bands:
        if not low < high:
            raise LoopError(f"band {band} is not monotonic: {low:.1f} to {high:.1f} MHz")
        if low <= target_mhz <= high:
            distance = abs((target_mhz - low) / (high - low) - 0.5)
            if best is None or distance < best[1]:
                best = (band, distance)
    if best is None:
        raise LoopError(f"no band reaches {target_mhz:.1f} MHz")
    return best[0]


def fine_word_for(points, target_mhz):
    """(fine word, gain in MHz per LSB) at the target, from (ftw, MHz) points of one band."""
    points = sorted(points)
    words = np.array([word for word, _ in points], dtype=float)
    frequencies = np.array([frequency for _, frequency in points], dtype=float)
    if len(points) < 2 or np.any(np.diff(frequencies) <= 0):
        raise LoopError(f"fine curve is not monotonic: {points}")
    if not frequencies[0] <= target_mhz <= frequencies[-1]:
        raise LoopError(f"{target_mhz:.1f} MHz lies outside {frequencies[0]:.1f} to {frequencies[-1]:.1f}")
    segment = min(np.searchsorted(frequencies, target_mhz), len(points) - 1)
    segment = max(segment, 1)
    gain = (frequencies[segment] - frequencies[segment - 1]) / (words[segment] - words[segment - 1])
    word = words[segment - 1] + (target_mhz - frequencies[segment - 1]) / gain
    return int(round(word)), float(gain)


def corrected_word(word, measured_hz, gain_hz_per_lsb, target_hz=F_TARGET):
    """The fine word that moves a measured frequency onto the target."""
    if not gain_hz_per_lsb > 0:
        raise LoopError(f"fine-word gain {gain_hz_per_lsb} is not positive")
    corrected = int(round(word + (target_hz - measured_hz) / gain_hz_per_lsb))
    if not 0 <= corrected <= FTW_MAX:
        raise LoopError(f"corrected fine word {corrected} is out of range")
    return corrected


def filter_gains(gain_hz_per_lsb, tdc_step_s, n=N, frequency=F_TARGET):
    """KP and KI registers for the normalised gains ALPHA and BETA.

    One LSB moves the divided edge by n * gain / frequency**2 seconds a reference cycle,
    which is the plant gain in TDC steps per LSB.
    """
    plant = n * gain_hz_per_lsb / frequency**2 / tdc_step_s
    if not plant > 0:
        raise LoopError(f"plant gain {plant} is not positive")
    kp = int(round(256 * ALPHA / plant))
    ki = int(round(4096 * BETA / plant))
    if not (0 < kp < 4096 and 0 < ki < 4096):
        raise LoopError(f"gains out of register range: KP {kp}, KI {ki}")
    return kp, ki, plant


def reference_delay(fb_edge, tdc_offset_s, tdc_step_s, buffer_delay_s, steps=PHASE_STEP_STEPS):
    """Delay of the reference source so that the paired fb edge lags by `steps` TDC steps.

    buffer_delay_s runs from the start of the source's edge to the reference edge at the TDC.
    """
    ref_edge = fb_edge - tdc_offset_s - steps * tdc_step_s - buffer_delay_s
    return ref_edge % T_REF


def first_reference_edge(delay, release=RESET_RELEASE, margin=FIRST_REF_MARGIN):
    """First source edge of the form delay + k T_REF that comes clearly after the reset release."""
    cycles = max(0, int(np.floor((release + margin - delay) / T_REF)) + 1)
    return delay + cycles * T_REF


def shifted_edge(edge, frequency_hz, new_frequency_hz):
    """An edge time of a clock that runs from time zero, after its frequency has changed."""
    return edge * frequency_hz / new_frequency_hz


# deck

def supply_lines():
    """Board sources, package paths with their skin-effect damping, shared return, decoupling."""
    lines = ["* supply network"]
    for rail in ("vdda", "vddd"):
        lines += [
            f"vboard_{rail} board_{rail} 0 {{vdd}}",
            f"lpackage_{rail} board_{rail} package_{rail} {PACKAGE_L}",
            f"rdamping_{rail} board_{rail} package_{rail} {PACKAGE_DAMPING_R}",
            f"rpackage_{rail} package_{rail} {rail} {PACKAGE_R}",
            f"resr_{rail} {rail} decap_{rail} {DECAP_ESR}",
            f"xdecap_{rail} decap_{rail} vss_chip sky130_fd_pr__cap_mim_m3_1 w={DECAP_SIDE_UM[rail]} l={DECAP_SIDE_UM[rail]}",
        ]
    lines += [
        f"lreturn vss_chip return {RETURN_L}",
        f"rreturn_damping vss_chip return {PACKAGE_DAMPING_R}",
        f"rreturn return 0 {RETURN_R}",
    ]
    return lines


def control_nodes():
    controls = {f"ftw{i}": f"ftw{i}" for i in range(9)}
    controls.update({f"band{i}": f"band{i}" for i in range(4)})
    controls.update({f"dtc_code{i}": f"code{i}" for i in range(5)})
    controls.update({f"n{i}": f"n{i}" for i in range(5)})
    controls.update({name: name for name in ("slip", "slip_dir", "helper_en", "dco_en", "bias_en",
                                             "div_rst", "cnt_win", "cnt_clr", "locked")})
    return controls


def loop_deck(workdir, header, netlist, logic, ref_first, stop, ic_lines, probes, behavioural=None,
              options=LOOSE, tmax=TMAX, divider_delay=None, divider_path=None, hold=None, watch=LOCK_WATCH,
              relocks=0, snapshot=None, initial=None, name="loop"):
    """The loop deck.

    logic is (image, top): loop_ctrl alone ("ctrl"), manual_top with the whole logic in
    manual mode and its write clock ("manual"), settle_top with loop_ctrl and the
    behavioural divider ("settle"), or loop_top with the whole logic and that divider
    ("whole"). behavioural holds the .model line of dco_fit, which puts the behavioural
    oscillator in place of the DCO, and then the divider in the logic's top stands in for
    its block with its clock delayed so that div_out follows a DCO edge by divider_delay, of
    which divider_path is spent in its output bridge and buffer. With hold, the run ends
    that long after the lock flag rises past watch, or at stop. With relocks, the flag must
    first fall and rise again that many more times. With snapshot, the run writes
    its node voltages at that time to START_FILE and ends. With initial, the run starts from
    the node voltages in that file instead of an operating point.
    """
    workdir = Path(workdir)
    image, top = logic
    if top not in ("ctrl", "manual", "settle", "whole"):
        raise LoopError(f"unknown logic top {top!r}")
    if (top in ("settle", "whole")) != bool(behavioural):
        raise LoopError("the behavioural oscillator and divider go together")
    cell = {name: name for name in CELLS}
    if behavioural:
        cell["dco"] = "dco_beh"
    controls = control_nodes()
    bridged = {name: f"logic_{name}" for name in controls}
    inputs = {"ref_clk": "ref", "rst_n": "rst_n"}
    inputs.update({f"therm{i}": f"therm{i}" for i in range(16)})
    names, outputs, delay = cosim.INPUTS, cosim.OUTPUTS, cosim.CLOCK_TO_OUT
    input_delays, output_edges = {}, {}
    if top == "manual":
        inputs.update({"write_clk": "write_clk", "dco_clk": "dco_out"})
        names = cosim.MANUAL_INPUTS
    if top in ("settle", "whole"):
        inputs.update({"divider_in": "dco_out", "divider_rst": "div_rst", "divider_slip": "slip",
                       "divider_slip_dir": "slip_dir"})
        inputs.update({f"divider_n{i}": f"n{i}" for i in range(5)})
        bridged["divider_out"] = "divider_drive"
        names, outputs, delay = cosim.SETTLE_INPUTS, cosim.LOGIC_OUTPUTS, f"{DIVIDER_COSIM_DELAY:.3g}"
        input_delays["divider_in"] = divider_clock_delay(divider_delay, divider_path)
        output_edges["divider_out"] = DIVIDER_EDGE
    if top == "whole":
        inputs["din"] = "din"
        inputs.update({f"cnt{i}": f"cnt{i}" for i in range(12)})
        names = cosim.LOGIC_INPUTS

    divider = ("xdivider dco_out div_rst " + " ".join(f"n{i}" for i in range(5))
               + " slip slip_dir div_out vddd vss_chip divider")
    if behavioural:
        divider = f"xdivider_buffer divider_drive vss_chip vss_chip vddd vddd div_out {DIVIDER_BUFFER}"
    lines = [
        "* metsync closed loop, N = 16",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        '.include "kit_cells.spice"',
        *([f'.include "{HERE / "behavioural.spice"}"', *behavioural] if behavioural else []),
        f".options method=trap klu {options}".rstrip(),
        "",
        *supply_lines(),
        "",
        "* reference through a source resistance and a kit buffer",
        f"vref ref_source 0 pulse(0 {{vdd}} {ref_first:.6g} 100p 100p 9.9n 20n)",
        f"rref ref_source ref_in {REF_SOURCE_R}",
        "xref_buffer ref_in vss_chip vss_chip vddd vddd ref sky130_fd_sc_hd__buf_1",
        "",
        "* logic reset, released once the supplies have settled",
        f"vreset rst_source 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 100e-12:.6g} {{vdd}})",
        f"rreset rst_source rst_n {REF_SOURCE_R}",
        *(write_clock_lines() if top == "manual" else []),
        "",
        "* logic, each output through a kit buffer",
        *cosim.deck_lines(image, inputs, bridged, input_names=names, output_names=outputs, delay=delay,
                          input_delays=input_delays, output_edges=output_edges),
    ]
    for control, node in controls.items():
        lines.append(f"xbuf_{control} logic_{control} vss_chip vss_chip vddd vddd {node} sky130_fd_sc_hd__buf_1")
    lines += [
        "",
        "* blocks",
        "xbias bias_en vbn vbp vddd vss_chip " + cell["bias"],
        "xdco dco_en vbn vbp " + " ".join(f"band{i}" for i in range(4)) + " "
        + " ".join(f"ftw{i}" for i in range(9)) + " dco_out dco_out_b vdda vss_chip " + cell["dco"],
        "xoutbuf dco_out clk_out vddd vss_chip " + cell["outbuf"],
        "cclk_out clk_out vss_chip 0.5p",
        divider,
        "xcounter dco_out cnt_win cnt_clr " + " ".join(f"cnt{i}" for i in range(12)) + " vddd vss_chip " + cell["counter"],
        "xdtc div_out " + " ".join(f"code{i}" for i in range(5)) + " early late vddd vss_chip " + cell["dtc"],
        "xretime early late code4 dco_out_b helper_en fb din vddd vss_chip " + cell["retime_cell"],
        "* wire estimates, fb 100 um to the tdc and din 150 um to the logic",
        "cw_fb fb vss_chip 10f",
        "cw_din din vss_chip 15f",
        "xtdc ref fb " + " ".join(f"therm{i}" for i in range(16)) + " vddd vss_chip " + cell["tdc"],
        "",
        "* logic input pins",
    ]
    loads = [f"therm{i}" for i in range(16)] + [f"cnt{i}" for i in range(12)] + ["din", "locked"]
    lines += [f"cpin_{node} {node} vss_chip {LOGIC_PIN_CAP}" for node in loads]
    starts = [f'.include "{Path(initial).resolve()}"'] if initial else ic_lines
    lines += ["", *starts, ".save " + " ".join(probes), "", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=12"]
    if hold:
        # the lock flag is watched only from watch on, because the logic's outputs start at
        # half the supply
        lines.append(f"stop when time > {watch:.6g}")
    if snapshot:
        lines.append(f"stop when time > {snapshot:.3g}")
    lines.append(f"tran {tmax / 5:.3g} {stop:.6g} 0 {tmax:.3g}" + (" uic" if initial else ""))
    if hold:
        lines += held_run(stop, hold, simulate.supply_voltage(header) / 2, relocks)
    if snapshot:
        lines += [f"wrnodev {START_FILE}", "quit", ".endc", ".end", ""]
    else:
        lines += ["wrdata waves.txt " + " ".join(probes), "rusage all", "quit", ".endc", ".end", ""]
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines))
    return deck


def write_clock_lines():
    """The burst on write_clk that clocks manual_top's register writes, ended well before the
    divider leaves reset."""
    points = ["0 0"]
    for cycle in range(WRITE_CYCLES):
        rise = WRITE_START + cycle * WRITE_PERIOD
        fall = rise + WRITE_PERIOD / 2
        points += [f"{rise:.4g} 0", f"{rise + WRITE_EDGE:.4g} {{vdd}}", f"{fall:.4g} {{vdd}}",
                   f"{fall + WRITE_EDGE:.4g} 0"]
    return ["* register write clock of the bench top", f"vwrite write_clk 0 pwl({' '.join(points)})"]


def held_run(stop, hold, half, relocks=0):
    """Control lines, after the first tran stop, that end the run hold after the lock flag
    rises, or after it has then fallen and risen again relocks times, or at stop."""
    running = ["let last = time[length(time) - 1]", f"if last < {stop - 1e-9:.6g}"]
    lines = ["delete all", f"stop when v(locked) > {half:.4g}", "resume"]
    for stage in [f"stop when v(locked) < {half:.4g}", f"stop when v(locked) > {half:.4g}"] * relocks:
        lines += [*running, "delete all", stage, "resume", "end"]
    lines += [*running, f"let end_time = last + {hold:.6g}", "delete all", "stop when time > $&end_time", "resume",
              "end"]
    return lines


def divider_clock_delay(target, path):
    """Delay of the behavioural divider's clock bridge, so that div_out follows a DCO edge by target.

    The bridge keeps at least DIVIDER_LEAST_DELAY, so a path longer than the target leaves the
    divider late by the difference.
    """
    if not (target and target > 0 and path and path > 0):
        raise LoopError(f"divider delay {target} s or its output path {path} s is not positive")
    return max(target - path, DIVIDER_LEAST_DELAY)


def divider_path_delay(header, netlist, workdir, vdd):
    """Delay from a divider_out event to div_out, through the bridge's edge and the kit buffer
    loaded by the DTC, at the corner."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    simulate.copy_kit_cells((DIVIDER_BUFFER,), workdir)
    start, high = 1e-9, 2e-9
    deck = "\n".join([
        "* divider output path",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        '.include "kit_cells.spice"',
        "vsupply supply 0 {vdd}",
        f"vdrive drive 0 pulse(0 {{vdd}} {start:.4g} {DIVIDER_EDGE:.4g} {DIVIDER_EDGE:.4g} {high:.4g} {2 * high:.4g})",
        f"xbuffer drive 0 0 supply supply out {DIVIDER_BUFFER}",
        "xdtc out 0 0 0 0 0 early late supply 0 dtc",
        simulate.control_header(),
        f"tran 1p {start + high / 2:.4g}",
        "wrdata path.txt v(out)",
        "quit",
        ".endc",
        ".end",
        "",
    ])
    simulate.run_ngspice(workdir, "path", deck)
    waves = measure.read_waveforms(workdir / "path.txt", ["v(out)"])
    rising = measure.edge_times(waves["time"], waves["v(out)"], vdd / 2)
    if len(rising) != 1:
        raise LoopError(f"divider output path: {len(rising)} rising edges instead of one")
    return float(rising[0] - start) + DIVIDER_COSIM_DELAY + DIVIDER_SAMPLING


def log_failed(text):
    """Whether an ngspice log reports a failure, other than time reversals and the held run's stops."""
    return bool(simulate.FAILURE.search(STOP_MESSAGE.sub("", TIME_REVERSAL.sub("", text))))


def run_ngspice(deck, probes, output="waves.txt"):
    """Run a deck and return its waveforms, or None without probes, and the CPU seconds it took."""
    log = deck.with_suffix(".log")
    waves = deck.parent / output
    waves.unlink(missing_ok=True)
    stdout, stderr = deck.with_suffix(".stdout"), deck.with_suffix(".stderr")
    with SLOTS.hold(), stdout.open("w") as out, stderr.open("w") as err:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=err)
        SLOTS.register(process)
        # the run is reaped here, so that its own usage gives its CPU time while others run
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        SLOTS.release(process, seconds)
    text = stdout.read_text(errors="replace") + stderr.read_text(errors="replace")
    stdout.unlink()
    stderr.unlink()
    log.write_text(text)
    # Icarus cannot step back when ngspice rejects a time step, and says so. An input edge then
    # reaches the logic a few picoseconds late, which a reference-rate logic and a divider
    # fitted to 10 ps can take, so these lines are counted and not taken as a failure.
    reversals = len(TIME_REVERSAL.findall(text))
    failed = process.returncode != 0 or log_failed(text)
    if failed or not waves.exists():
        raise LoopError(f"ngspice failed on {deck.parent.name}/{deck.name}, see {log.name}")
    if reversals:
        note_line(f"{deck.parent.parent.name}/{deck.parent.name}: {reversals} time reversals in the co-simulation")
    if not probes:
        return None, seconds
    return measure.read_waveforms(waves, columns=probes, merge_repeats=True), seconds


# blocks at the corner

def edges(waves, name, vdd, rising=True):
    return measure.edge_times(waves["time"], waves[name] - waves["v(vss_chip)"], vdd / 2, rising)


def after_reset(times, least=2):
    times = times[times > RESET_RELEASE]
    if len(times) < least:
        raise LoopError(f"fewer than {least} edges after the reset release at {RESET_RELEASE * 1e9:.0f} ns")
    return times


def estimated_band_ends(corners):
    """(low, high) MHz of every band from periods fitted to {(band, ftw): MHz} of three or more
    codes, with the period linear in the band and in the fine word."""
    def terms(band, ftw):
        return [1.0, BANDS - 1 - band, 1 - ftw / FTW_MAX]

    if len(corners) < 3 or not all(frequency > 0 for frequency in corners.values()):
        raise LoopError(f"band estimate needs three positive corner frequencies: {corners}")
    coefficients, *_ = np.linalg.lstsq(np.array([terms(*code) for code in corners]),
                                       np.array([1 / frequency for frequency in corners.values()]), rcond=None)
    ends = []
    for band in range(BANDS):
        periods = [float(np.dot(terms(band, ftw), coefficients)) for ftw in (0, FTW_MAX)]
        if not all(period > 0 for period in periods):
            raise LoopError(f"fitted period of band {band} is not positive")
        ends.append((1 / periods[0], 1 / periods[1]))
    return ends


def candidate_bands(estimated_ends, target_mhz, margin=BAND_MARGIN):
    """Bands whose estimated fine range, widened by the margin, holds the target."""
    return [band for band, (low, high) in enumerate(estimated_ends)
            if low / (1 + margin) <= target_mhz <= high * (1 + margin)]


def check_estimate(measured, estimated_ends, margin=BAND_MARGIN):
    """Fail if a measured band end lies further than the margin from its estimate, because the
    estimate could then have left out a band that holds the target."""
    for band, ends in measured.items():
        for end, estimate in zip(ends, estimated_ends[band]):
            if abs(end / estimate - 1) > margin:
                raise LoopError(f"band {band} end at {end:.1f} MHz lies {100 * (end / estimate - 1):+.1f}% "
                                f"from its estimate, beyond the {100 * margin:.0f}% margin")


def measure_dco(header, netlist, workdir, note, every_band=True):
    """Band ends, preset band, its fine curve, fine word and gain.

    Without every_band only the bands near the target are measured, and the others keep
    their estimate in band_ends_mhz; measured_bands names the measured ones.
    """
    target = F_TARGET / 1e6
    if every_band:
        ends = in_slot(dco_bench.measure_frequencies, header, netlist, workdir / "dco_ends",
                       [(band, ftw) for band in range(BANDS) for ftw in (0, FTW_MAX)])
        band_ends = list(zip(ends[0::2], ends[1::2]))
        measured = dict(enumerate(band_ends))
        band = choose_band(measured, target)
        fine = in_slot(dco_bench.measure_frequencies, header, netlist, workdir / "dco_fine",
                       [(band, word) for word in FINE_WORDS])
    else:
        halves = (CORNER_CODES[:2], CORNER_CODES[2:])
        runs = parallel(*[(in_slot, dco_bench.measure_frequencies, header, netlist, workdir / f"dco_corners{index}",
                           list(codes)) for index, codes in enumerate(halves)])
        estimate = estimated_band_ends(dict(zip(CORNER_CODES, runs[0] + runs[1])))
        candidates = candidate_bands(estimate, target)
        if not candidates:
            raise LoopError(f"no band is estimated to reach {target:.1f} MHz")
        runs = parallel(*[(in_slot, dco_bench.measure_frequencies, header, netlist, workdir / f"dco_band{band}",
                           [(band, 0), (band, FTW_MAX)]) for band in candidates])
        measured = {band: tuple(run) for band, run in zip(candidates, runs)}
        note("dco bench: bands near the target " + ", ".join(
            f"{band} from {low:.1f} to {high:.1f} MHz (estimate {estimate[band][0]:.1f} to {estimate[band][1]:.1f})"
            for band, (low, high) in measured.items()))
        check_estimate(measured, estimate)
        band = choose_band(measured, target)

        # the inner fine words in interleaved groups, one run each
        inner = FINE_WORDS[1:-1]
        groups = [inner[index::FINE_RUNS] for index in range(FINE_RUNS)]
        runs = parallel(*[(in_slot, dco_bench.measure_frequencies, header, netlist, workdir / f"dco_fine{index}",
                           [(band, word) for word in group]) for index, group in enumerate(groups)])
        by_word = {word: frequency for group, run in zip(groups, runs) for word, frequency in zip(group, run)}
        by_word[0], by_word[FTW_MAX] = measured[band]
        fine = [by_word[word] for word in FINE_WORDS]
        band_ends = [measured.get(index, estimate[index]) for index in range(BANDS)]
    word, gain_mhz = fine_word_for(list(zip(FINE_WORDS, fine)), target)
    note(f"dco bench: band {band}, fine word {word}, gain {gain_mhz * 1e3:.1f} kHz/LSB")
    return {"band_ends_mhz": band_ends, "measured_bands": sorted(measured), "band": band,
            "fine_mhz": list(zip(FINE_WORDS, fine)), "word": word, "gain_hz": gain_mhz * 1e6}


def measure_tdc_block(header, netlist, workdir, note):
    tdc = tdc_bench.measure_tdc(header, netlist, workdir)
    step, offset = tdc["tdc_step_ps"] * 1e-12, tdc["tdc_offset_ps"] * 1e-12
    thresholds = sweep_thresholds(workdir)
    note(f"tdc bench: step {step * 1e12:.2f} ps, offset {offset * 1e12:.2f} ps, thresholds in steps "
         + " ".join(f"{(threshold - offset) / step:+.2f}" for threshold in thresholds))
    return {"tdc_step": step, "tdc_offset": offset, "tdc_thresholds": thresholds}


def measure_dtc_delays(header, netlist, workdir):
    return np.array(retime_bench.measure_dtc(header, netlist, workdir)) * 1e-12


def measure_blocks(header, netlist, workdir, note, every_band=True):
    dco, tdc, dtc = parallel((measure_dco, header, netlist, workdir, note, every_band),
                             (in_slot, measure_tdc_block, header, netlist, workdir / "tdc", note),
                             (in_slot, measure_dtc_delays, header, netlist, workdir / "dtc"))
    return {**dco, **tdc, "dtc_delays": dtc}


def code_thresholds(delays, codes, bits=16):
    """Delay at which the ones count first reaches each of 1 to bits, from a sweep.

    Each threshold lies midway between the longest delay read below it and the shortest read
    at or above it. Thresholds that fall between the same two delays share that gap evenly.
    """
    delays = np.asarray(delays, dtype=float)
    codes = np.asarray(codes)
    if delays.ndim != 1 or delays.shape != codes.shape or len(delays) < 2:
        raise LoopError("tdc sweep: delays and codes must be matching vectors")
    order = np.argsort(delays)
    delays, codes = delays[order], codes[order]
    if np.any(np.diff(codes) < 0):
        raise LoopError("tdc sweep: the code falls as the delay grows")
    if codes[0] != 0 or codes[-1] != bits:
        raise LoopError(f"tdc sweep does not run from code 0 to code {bits}")
    thresholds = []
    for count in range(1, bits + 1):
        above = int(np.argmax(codes >= count))
        low, high = delays[above - 1], delays[above]
        shared = [k for k in range(1, bits + 1) if codes[above - 1] < k <= codes[above]]
        thresholds.append(low + (high - low) * (shared.index(count) + 1) / (len(shared) + 1))
    return thresholds


def sweep_thresholds(workdir):
    """The TDC thresholds in seconds from the sweep that tdc_bench.measure_tdc left in workdir."""
    table = tdc_bench.read_table(Path(workdir) / "tdc_sweep.txt")
    sweep = tdc_bench.sweep_delays()
    delays = np.concatenate((sweep[:tdc_bench.WARMUP_CYCLES], sweep))
    codes = tdc_bench.read_codes(table, delays)[tdc_bench.WARMUP_CYCLES:]
    return [threshold * 1e-12 for threshold in code_thresholds(sweep, codes)]


def divider_delays(header, netlist, workdir):
    """Delay in seconds from a clock edge to the output edge at N of 8 to 16, from the first
    output edge of each modulus in the divider deck, as the model bench reads it, in
    workdir / "divider"."""
    import model_bench
    try:
        return model_bench.divider_delays(Path(header).resolve(), Path(netlist).resolve(), Path(workdir),
                                          divider_bench.supply_voltage(header))
    except (model_bench.ModelBenchError, ValueError) as error:
        raise LoopError(f"divider bench: {error}") from None


# transistor runs with loop_ctrl

def ic_lines(vdd):
    return [f".ic v({node})={vdd if level else 0}" for node, level in DCO_START]


def transistor_run(workdir, header, netlist, params, ref_first, stop, vdd, options=LOOSE, probes=PROBES,
                   initial=None):
    """A loop run with loop_ctrl, from an operating point or from the node voltages in initial."""
    workdir.mkdir(parents=True, exist_ok=True)
    simulate.copy_kit_cells(KIT_CELLS, workdir)
    image = cosim.build_logic(workdir, params)
    deck = loop_deck(workdir, header, netlist, (image, "ctrl"), ref_first, stop, ic_lines(vdd), probes,
                     options=options, initial=initial)
    return run_ngspice(deck, probes)


def start_snapshot(workdir, header, netlist, vdd):
    """(node-voltage file, CPU seconds) just past the operating point, found with LOOSE.

    Runs at default tolerances start from this file, because their operating point fails.
    The logic's first output event comes a bridge delay after time zero, so the node voltages
    do not depend on its presets, and one snapshot serves every run.
    """
    workdir.mkdir(parents=True, exist_ok=True)
    simulate.copy_kit_cells(KIT_CELLS, workdir)
    params = {"BAND": 0, "FTW_INIT": 0, "DTC_CODE": 0, "N_DIV": N, "KP": 0, "KI": 0, "SAT": SAT_STEPS}
    image = cosim.build_logic(workdir, params)
    deck = loop_deck(workdir, header, netlist, (image, "ctrl"), first_reference_edge(PRE_REF_DELAY),
                     RESET_RELEASE + OPEN_LOOP_SPAN, ic_lines(vdd), PROBES, options=LOOSE, snapshot=SNAPSHOT_TIME,
                     name="start")
    _, seconds = run_ngspice(deck, None, output=START_FILE)
    return workdir / START_FILE, seconds


MANUAL_PROBES = PROBES + tuple(f"v(therm{i})" for i in range(16)) + tuple(f"v(ftw{i})" for i in range(9)) \
    + tuple(f"v(band{i})" for i in range(4)) + tuple(f"v(code{i})" for i in range(5)) + ("v(dco_en)",)


def tracking_registers(blocks, n=N):
    """KP and KI that the logic computes in tracking at the preset band, from the band table
    and TDC scale that the bench top writes."""
    low = [low * 1e6 for low, _ in blocks["band_ends_mhz"]]
    high = [high * 1e6 for _, high in blocks["band_ends_mhz"]]
    scale = logic.tdc_scale_register(blocks["tdc_step"])
    return logic.tracking_gains(low, high, scale, n, blocks["band"], gain_p=logic.RESET["GAIN_P"],
                                gain_i=logic.RESET["GAIN_I"])


def manual_writes(band_ends_mhz, band, word, code, kp, ki, tdc_scale):
    """Register writes of a run with the whole logic in manual mode: band table, TDC scale,
    divide ratio, codes and gains, then CONTROL with the manual bit, which enables the bias and
    the DCO.

    Every run writes the same registers in the same order, so that the DCO starts at the same
    time in each, because the reference is placed from the edges of another run.
    """
    address = logic.ADDRESS
    writes = logic.table_writes([low * 1e6 for low, _ in band_ends_mhz], [high * 1e6 for _, high in band_ends_mhz])
    writes += [
        (address["TDC_SCALE"], tdc_scale),
        (address["DIVIDE"], N),
        (address["MANUAL"], code << 4 | band),
        (address["MANUAL_FTW"], word),
        (address["KP"], kp),
        (address["KI"], ki),
        (address["CONTROL"], 1 << logic.REGISTERS["CONTROL"][1]["manual"][0]),
    ]
    refused = [write for write in writes if not logic.Registers.accepted(*write)]
    if refused:
        raise LoopError(f"the logic refuses the register writes {refused}")
    # one write a cycle after the reset cycle, and one cycle for the sequencer to act on CONTROL
    if len(writes) + 2 > WRITE_CYCLES:
        raise LoopError(f"{len(writes)} register writes do not fit in {WRITE_CYCLES} write clock cycles")
    return writes


def open_writes(presets, code):
    """Writes of an open-loop run at the preset band and word, with the least gains the
    registers take, which move the word by less than a tenth of an LSB a reading."""
    return manual_writes(presets["band_ends_mhz"], presets["band"], presets["word"], code, OPEN_GAIN, OPEN_GAIN,
                         logic.RESET["TDC_SCALE"])


def manual_run(workdir, header, netlist, writes, ref_first, stop, vdd, options, initial, probes=MANUAL_PROBES):
    """A loop run with the whole logic in manual mode, from the node voltages in initial."""
    workdir.mkdir(parents=True, exist_ok=True)
    simulate.copy_kit_cells(KIT_CELLS, workdir)
    image = cosim.build_manual_logic(workdir, writes, START_CYCLES, DIVIDER_RELEASE_EDGES)
    deck = loop_deck(workdir, header, netlist, (image, "manual"), ref_first, stop, ic_lines(vdd), probes,
                     options=options, initial=initial)
    return run_ngspice(deck, probes)


def open_at_presets(workdir, header, netlist, presets, initial, vdd, options=STEP_OPTIONS):
    """Open-loop transistor run at the preset band and fine word with the DTC at code 0."""
    ref_first = first_reference_edge(PRE_REF_DELAY)
    waves, seconds = manual_run(workdir, header, netlist, open_writes(presets, 0), ref_first,
                                RESET_RELEASE + OPEN_LOOP_SPAN, vdd, options, initial)
    return {"waves": waves, "ref_first": ref_first, "cpu": seconds}


def clock_check(workdir, header, netlist, presets, dtc_delays, initial, vdd):
    """Open-loop run with LOOSE at the preset band and word and the DTC code opposite to code 0,
    for its clk_b to fb delay. With LOOSE that delay came within 0.5 ps of the one at default
    tolerances."""
    code = opposite_code(dtc_delays)
    waves, seconds = manual_run(workdir, header, netlist, open_writes(presets, code),
                                first_reference_edge(PRE_REF_DELAY), RESET_RELEASE + OPEN_LOOP_SPAN, vdd, LOOSE,
                                initial)
    return {"waves": waves, "code": code, "cpu": seconds}


def dco_start(waves, vdd):
    """First rising DCO edge after dco_en rises."""
    enabled = edges(waves, "v(dco_en)", vdd)[0]
    dco = edges(waves, "v(dco_out)", vdd)
    if dco[-1] <= enabled:
        raise LoopError("no DCO edge after dco_en rises")
    return float(dco[dco > enabled][0])


def ten_cycles(workdir, header, netlist, blocks, opened, initial, vdd, note, check=None, options=STEP_OPTIONS):
    """The two ten-cycle runs on transistors, from the block presets with fb PHASE_STEP_STEPS TDC
    steps late and as many early, run side by side.

    The open-loop run at the preset word corrects the fine word, gives the DTC code from the
    calibration rule on predicted readings and places the reference. Where code 0 reached the
    retiming flop near its clock edge, the clk_b to fb delay comes from the run that check makes
    instead, which returns a record of clock_check.
    """
    band, word = blocks["band"], blocks["word"]
    step, offset = blocks["tdc_step"], blocks["tdc_offset"]
    kp, ki = tracking_registers(blocks)
    plant = N * blocks["gain_hz"] / F_TARGET**2 / step
    note(f"tracking gains of the logic KP {kp}, KI {ki}, plant {plant:.3f} steps/LSB, so loop gains "
         f"{kp / 256 * plant:.3f} and {ki / 4096 * plant:.4f}")

    # The frequency after settling is corrected once, and the first fb edge is moved to the
    # corrected frequency to place the reference. A second open-loop run at the corrected word
    # moved that edge by 2 ps against the prediction at tt.
    waves = opened["waves"]
    frequency = measure.settled_frequency(edges(waves, "v(dco_out)", vdd), 0.0, SETTLE_DCO_CYCLES,
                                          FREQUENCY_DCO_CYCLES)
    code, din = predicted_code(waves, blocks, vdd, least=1)
    clock_delay = clear_clock_to_fb(waves, blocks, 0, vdd)
    check_cpu = 0.0
    if clock_delay is None:
        if check is None:
            raise LoopError("code 0 reached the retiming flop near its clock edge and no other run was made")
        other = check()
        check_cpu = other["cpu"]
        note(f"clk_b to fb check run at dtc code {other['code']}: CPU time {check_cpu:.0f} s")
        clock_delay = clear_clock_to_fb(other["waves"], blocks, other["code"], vdd)
        if clock_delay is None:
            raise LoopError(f"codes 0 and {other['code']} both reached the retiming flop near its clock edge")
        note(f"code 0 reached the retiming flop near its clock edge, so clk_b to fb is read at code {other['code']}")
    first_fb = first_fb_at_code(waves, blocks, code, vdd, clock_delay)
    buffer_delay = edges(waves, "v(ref)", vdd)[0] - opened["ref_first"]
    corrected = corrected_word(word, frequency, blocks["gain_hz"])
    expected = frequency + (corrected - word) * blocks["gain_hz"]
    started = dco_start(waves, vdd)
    moved = started + shifted_edge(first_fb - started, frequency, expected)
    late = first_reference_edge(reference_delay(moved, offset, step, buffer_delay, PHASE_STEP_STEPS))
    note(f"open loop at band {band}, fine word {word}: {frequency / 1e6:.3f} MHz, corrected to {corrected}; "
         f"dtc code {code} from predicted readings {''.join(map(str, din))}; "
         f"open-loop run CPU time {opened['cpu']:.0f} s, clk_b to fb {clock_delay * 1e12:.1f} ps")
    writes = manual_writes(blocks["band_ends_mhz"], band, corrected, code, kp, ki, logic.tdc_scale_register(step))

    # Both runs pair the first fb edge with the same reference edge, the early one's placed
    # later by twice the step.
    def run(steps):
        name = "late" if steps > 0 else "early"
        return step_run(workdir / name, header, netlist, blocks, writes, (band, corrected, code),
                        late + (PHASE_STEP_STEPS - steps) * step, vdd, note, options, initial)

    early = background(CHAIN, run, -PHASE_STEP_STEPS)
    runs = {PHASE_STEP_STEPS: run(PHASE_STEP_STEPS), -PHASE_STEP_STEPS: early.result()}

    record = {steps: {"counts": run["details"]["counts"], "phase": run["details"]["phase_error_steps"],
                      "therm": np.array(run["therm"]), "ftw": np.array(run["ftw"])} for steps, run in runs.items()}
    passed, checks = measure.correction_check(record, N, kp, ki, SAT_STEPS, FINAL_PHASE_STEPS)
    for steps, check in sorted(checks.items(), reverse=True):
        failed = [name[:-3] for name, value in check.items() if name.endswith("_ok") and not value]
        verdict = "passed" if check["passed"] else "failed " + ", ".join(failed)
        note(f"ten-cycle run from {steps:+d} steps: first word change {check['first_change']:+d} LSB against "
             f"{check['predicted_change']:+d} from the bit-exact filter, final phase {check['final_phase']:.2f} steps, "
             f"wrong counts {check['wrong_counts']}, {verdict}")
    latest = runs[PHASE_STEP_STEPS]
    return {"passed": passed, "checks": checks, "runs": runs, "details": latest["details"], "power": latest["power"],
            "spur": measure.worst_spur(run["spur"] for run in runs.values()), "plant": plant, "kp": kp, "ki": ki,
            "word": corrected, "codes": (band, corrected, code),
            "cpu": opened["cpu"] + check_cpu + sum(run["cpu"] for run in runs.values()), "waves": latest["waves"],
            "start": latest["start"], "frequency": latest["frequency"], "clock_to_fb": latest["clock_to_fb"]}


def step_run(workdir, header, netlist, blocks, writes, codes, ref_first, vdd, note, options, initial):
    """One ten-cycle run and its readings: the trajectory, the TDC code and fine word at each
    reference edge, the DCO frequency before the filter acts, power and spur."""
    step, offset = blocks["tdc_step"], blocks["tdc_offset"]
    band, word, code = codes

    # the filter first acts on the reading of the second reference edge after reset
    start = ref_first + (START_CYCLES - 1) * T_REF
    # the last judged edge needs half a period past it, the reference buffer and a DCO period
    stop = start + (STEP_CYCLES + 0.5) * T_REF + offset + 3e-9
    waves, seconds = manual_run(workdir, header, netlist, writes, ref_first, stop, vdd, options, initial)
    ref = edges(waves, "v(ref)", vdd)
    fb = edges(waves, "v(fb)", vdd)
    dco = edges(waves, "v(dco_out)", vdd)
    details = measure.step_trajectory(ref, fb, dco, N, step, offset, start, STEP_CYCLES)
    times = details["ref_times"]
    held = (word_at(waves, "band", 4, times[0], vdd), word_at(waves, "code", 5, times[0], vdd))
    if held != (band, code):
        raise LoopError(f"{workdir.name} run holds band {held[0]} and dtc code {held[1]}, not the written "
                        f"{band} and {code}")
    therm = [word_at(waves, "therm", 16, edge + T_REF / 2, vdd) for edge in times]
    ftw = [word_at(waves, "ftw", 9, edge + T_REF / 4, vdd) for edge in times]

    # The model's oscillator starts at the frequency that the transistor DCO holds at the
    # preset word in this run, read before the first word from the filter reaches it. The
    # open-loop prediction was 0.16 to 0.26 MHz off, which the loop cannot remove within ten
    # cycles.
    frequency = measure.settled_frequency(dco, 0.0, SETTLE_DCO_CYCLES, FREQUENCY_DCO_CYCLES, end=start + T_REF)
    note(f"ten-cycle run {workdir.name}: CPU time {seconds:.0f} s, dco at fine word {word} before the filter acts "
         f"{frequency / 1e6:.3f} MHz; TDC errors " + " ".join(f"{bin(value).count('1') - 8:+d}" for value in therm)
         + ", fine words " + " ".join(map(str, ftw)))

    # The spur is read over the last SPUR_CYCLES periods, after the step has decayed, and the
    # window holds an even number of periods so that a limit cycle at half the reference shows.
    # The bench prints the higher spur of the two runs and the louder tone below the reference.
    power = measure.average_power(waves["time"], [waves["i(vboard_vdda)"], waves["i(vboard_vddd)"]],
                                  [vdd, vdd], times[0], times[0] + STEP_CYCLES * T_REF)
    spur_start = times[STEP_CYCLES - SPUR_CYCLES]
    spur = measure.reference_spur(edges(waves, "v(clk_out)", vdd), F_REF, spur_start, spur_start + SPUR_CYCLES * T_REF)
    return {"details": details, "therm": therm, "ftw": ftw, "frequency": frequency, "power": power, "spur": spur,
            "cpu": seconds, "waves": workdir / "waves.txt", "start": start, "clock_to_fb": clock_to_fb(waves, vdd)}


# settling run: behavioural oscillator and divider, the other blocks on transistors, the whole logic

def dco_table(band_ends_mhz, fine_mhz, fine_band):
    """(control, Hz) points of dco_fit: the ends of each band, from every band in order or from a
    mapping of band to ends, with the fine curve of fine_band scaled between them."""
    words = np.array([word for word, _ in fine_mhz], dtype=float)
    curve = np.array([frequency for _, frequency in fine_mhz], dtype=float)
    if words[0] != 0 or words[-1] != FTW_MAX or np.any(np.diff(curve) <= 0):
        raise LoopError("fine curve must run from word 0 to 511 and rise")
    shape = (curve - curve[0]) / (curve[-1] - curve[0])
    points = []
    bands = band_ends_mhz.items() if hasattr(band_ends_mhz, "items") else enumerate(band_ends_mhz)
    for band, (low, high) in sorted(bands):
        if not low < high:
            raise LoopError(f"band {band} does not rise with the fine word")
        frequencies = curve if band == fine_band else low + (high - low) * shape
        points += [(512 * band + int(word), frequency * 1e6) for word, frequency in zip(words, frequencies)]
    return points


def behavioural_models(table):
    controls = " ".join(f"{control}" for control, _ in table)
    frequencies = " ".join(f"{frequency:.7g}" for _, frequency in table)
    return [
        f".model dco_fit d_osc(cntl_array=[{controls}]",
        f"+ freq_array=[{frequencies}]",
        "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
    ]


def register_writes(blocks, logic):
    """Band table, TDC scale, divide ratio, then the start with the written table."""
    low = [low * 1e6 for low, _ in blocks["band_ends_mhz"]]
    high = [high * 1e6 for _, high in blocks["band_ends_mhz"]]
    address = logic.ADDRESS
    start = 1 << logic.REGISTERS["CONTROL"][1]["start"][0] | 1 << logic.REGISTERS["CONTROL"][1]["use_table"][0]
    return logic.table_writes(low, high) + [
        (address["TDC_SCALE"], logic.tdc_scale_register(blocks["tdc_step"])),
        (address["DIVIDE"], N),
        (address["CONTROL"], start),
    ]


def word_at(waves, prefix, width, when, vdd):
    bits = [np.interp(when, waves["time"], waves[f"v({prefix}{bit})"] - waves["v(vss_chip)"]) > vdd / 2
            for bit in range(width)]
    return sum(int(bit) << position for position, bit in enumerate(bits))


SETTLE_PROBES = PROBES + tuple(f"v(ftw{i})" for i in range(9)) + tuple(f"v(band{i})" for i in range(4)) \
    + tuple(f"v(code{i})" for i in range(5)) + ("v(locked)", "v(helper_en)", "v(vdda)", "v(vddd)")
RELOCK_PROBES = SETTLE_PROBES + ("v(din)", "v(div_rst)", "v(xretime.divdel)")


def behavioural_run(workdir, header, netlist, logic, models, divider_delay, path, ref_first, stop, hold=None,
                    watch=LOCK_WATCH, relocks=0, probes=SETTLE_PROBES):
    simulate.copy_kit_cells(KIT_CELLS, workdir)
    deck = loop_deck(workdir, header, netlist, logic, ref_first, stop, [], probes, models,
                     options=SETTLE_OPTIONS, tmax=SETTLE_TMAX, divider_delay=divider_delay, divider_path=path,
                     hold=hold, watch=watch, relocks=relocks)
    return run_ngspice(deck, probes)


def settled_word(waves, ref, vdd, cycles=LOCK_CYCLES):
    """The fine word held after each of the last reference edges, averaged and rounded."""
    words = [word_at(waves, "ftw", 9, edge + T_REF / 4, vdd) for edge in ref[-cycles:]]
    return int(round(np.mean(words)))


def flop_setup(blocks):
    """How long before a rising clk_b edge the retiming flop takes divdel, from blocks["retime_timing"]."""
    try:
        setup = float(blocks["retime_timing"]["setup_s"])
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"the retiming flop's setup time at the corner is missing or garbled: {error!r}") from None
    if not np.isfinite(setup):
        raise LoopError(f"garbled retiming flop setup time {setup} s")
    return setup


def launching_edge(waves, blocks, code, vdd):
    """(clk_b edge that takes the first divided edge after reset with the DTC at code, its margin,
    the clk_b edges, the period) from an open-loop run at any code.

    The margin is the distance of the delayed divided edge from the nearer sampling point of the
    retiming flop, its setup time before each clk_b edge. At ss_hot that is about 250 ps, a fifth
    of the period, so a distance from the clk_b edges themselves misplaces the flop's window.
    """
    divided = after_reset(edges(waves, "v(div_out)", vdd), least=1)[0]
    sampling = edges(waves, "v(dco_out_b)", vdd)
    period = float(np.median(np.diff(sampling)))
    delayed = divided + blocks["dtc_delays"][code]
    points = sampling - flop_setup(blocks)
    index = np.searchsorted(points, delayed)
    if index == 0 or index >= len(sampling):
        raise LoopError(f"no clk_b edges around the delayed divided edge at code {code}")
    margin = min(points[index] - delayed, delayed - points[index - 1])
    return float(sampling[index]), float(margin), sampling, period


def clear_clock_to_fb(waves, blocks, code, vdd):
    """Delay from clk_b to the first fb edge after reset in an open-loop run at code, or None
    where the delayed divided edge came within a fifth of a period of a sampling point.

    Near the flop's setup time its output comes late. At ff_cold code 0 reached the flop 150 ps
    before its clock and fb came 25 ps later than at a code placed by the calibration rule.
    """
    _, margin, sampling, period = launching_edge(waves, blocks, code, vdd)
    if margin < period / 5:
        return None
    fb = after_reset(edges(waves, "v(fb)", vdd), least=1)[0]
    return float(fb - sampling[np.searchsorted(sampling, fb) - 1])


def first_fb_at_code(waves, blocks, code, vdd, clock_delay=None):
    """The first fb edge after reset with the DTC at code, from an open-loop run at code 0, and
    with its clk_b to fb delay unless clock_delay is given.

    The retiming flop takes the first clk_b edge after the delayed divided edge. A code placed
    by the calibration rule leaves that edge far from both neighbouring clk_b edges, so the
    flop's setup time does not change the choice, which is checked against a fifth of a period.
    """
    launch, margin, sampling, period = launching_edge(waves, blocks, code, vdd)
    if margin < period / 5:
        raise LoopError(f"the delayed divided edge at code {code} lies {margin * 1e12:.0f} ps from a clk_b edge")
    if clock_delay is None:
        fb = after_reset(edges(waves, "v(fb)", vdd), least=1)[0]
        clock_delay = fb - sampling[np.searchsorted(sampling, fb) - 1]
    return float(launch + clock_delay)


def opposite_code(dtc_delays, period=1 / F_TARGET):
    """The DTC code whose delay differs from that of code 0 by nearest half a period, modulo the period."""
    shifts = (np.asarray(dtc_delays, dtype=float) - dtc_delays[0]) % period
    return int(np.argmin(np.abs(shifts - period / 2)))


def preset_start(workdir, header, netlist, blocks, models, divider_delay, path, vdd, note):
    """(dtc code, first reference edge, CPU seconds) of the settling run, from an open-loop run of
    its deck at code 0.

    The run gives the behavioural oscillator's frequency at the preset word and the code that
    the calibration rule takes from its edges, and the reference is placed so that the first
    fb edge at that code lags it by SETTLE_PHASE_STEPS TDC steps.
    """
    params = {"BAND": blocks["band"], "FTW_INIT": blocks["word"], "DTC_CODE": 0, "N_DIV": N, "KP": 0, "KI": 0,
              "SAT": SAT_STEPS}
    ref_first = first_reference_edge(PRE_REF_DELAY)
    image = cosim.build_settle_logic(workdir / "open", params)
    waves, seconds = behavioural_run(workdir / "open", header, netlist, (image, "settle"), models, divider_delay,
                                     path, ref_first, RESET_RELEASE + OPEN_LOOP_SPAN)
    frequency = measure.settled_frequency(edges(waves, "v(dco_out)", vdd), 0.0, SETTLE_DCO_CYCLES,
                                          FREQUENCY_DCO_CYCLES)
    supplies = [float(np.mean(waves[f"v({rail})"][waves["time"] > RESET_RELEASE])) for rail in ("vdda", "vddd")]
    code, din = predicted_code(waves, blocks, vdd, least=1)
    first_fb = first_fb_at_code(waves, blocks, code, vdd)
    buffer_delay = edges(waves, "v(ref)", vdd)[0] - ref_first
    delay = reference_delay(first_fb, blocks["tdc_offset"], blocks["tdc_step"], buffer_delay, SETTLE_PHASE_STEPS)
    note(f"behavioural oscillator at band {blocks['band']}, fine word {blocks['word']}: {frequency / 1e6:.3f} MHz, "
         f"vdda {supplies[0]:.4f} V, vddd {supplies[1]:.4f} V; dtc code {code} from predicted readings "
         f"{''.join(map(str, din))}; open-loop run CPU time {seconds:.0f} s")
    return code, first_reference_edge(delay), seconds


def settling_run(workdir, header, netlist, blocks, divider, path, vdd, note, cold_start=False):
    """Settle the loop and return (held lock, (band, ftw, dtc_code), details).

    The loop starts from the preset band, fine word and a DTC code placed by the calibration
    rule, SETTLE_PHASE_STEPS TDC steps late, with loop_ctrl, and its oscillator holds the
    measured bands only. With cold_start the whole logic starts from reset instead, loads its
    table and goes through band choice, calibration and the phase walk to lock. path is the
    delay of the divider's output path from divider_path_delay.
    """
    workdir.mkdir(parents=True, exist_ok=True)
    measured = {band: blocks["band_ends_mhz"][band] for band in blocks["measured_bands"]}
    if cold_start and len(measured) != BANDS:
        raise LoopError("the cold start needs the ends of every band")
    models = behavioural_models(dco_table(measured, blocks["fine_mhz"], blocks["band"]))
    late = path + DIVIDER_LEAST_DELAY - divider[N]
    note(f"divider output path {path * 1e12:.0f} ps" + (f", so the divider runs {late * 1e12:.0f} ps late"
                                                        if late > 0 else ""))
    cpu = 0.0
    if cold_start:
        image = cosim.build_whole_logic(workdir, register_writes(blocks, logic_model()))
        logic, ref_first, watch = (image, "whole"), first_reference_edge(PRE_REF_DELAY), LOCK_WATCH
        stop = ref_first + COLD_START_CYCLES * T_REF
    else:
        if "retime_timing" not in blocks:
            blocks = {**blocks, "retime_timing": in_slot(helper_timing, header, netlist, workdir / "timing")}
        code, ref_first, cpu = preset_start(workdir, header, netlist, blocks, models, divider[N], path, vdd, note)
        kp, ki, _ = filter_gains(blocks["gain_hz"], blocks["tdc_step"])
        params = {"BAND": blocks["band"], "FTW_INIT": blocks["word"], "DTC_CODE": code, "N_DIV": N, "KP": kp,
                  "KI": ki, "SAT": SAT_STEPS}
        logic = (cosim.build_settle_logic(workdir, params), "settle")
        watch = ref_first + START_CYCLES * T_REF
        stop = ref_first + SETTLE_LIMIT_CYCLES * T_REF
    waves, seconds = behavioural_run(workdir, header, netlist, logic, models, divider[N], path, ref_first, stop,
                                     hold=SETTLE_HOLD_CYCLES * T_REF, watch=watch)
    cpu += seconds
    note(f"settling run CPU time {seconds:.0f} s")

    ref = edges(waves, "v(ref)", vdd)
    fb = edges(waves, "v(fb)", vdd)
    dco = edges(waves, "v(dco_out)", vdd)
    step, offset = blocks["tdc_step"], blocks["tdc_offset"]
    if not cold_start:
        try:
            _, phase = measure.phase_error_sequence(ref, fb, step, offset, ref_first + (START_CYCLES - 1) * T_REF,
                                                    dco[-1])
            note("settling run phase error in TDC steps: " + " ".join(f"{value:.2f}" for value in phase))
        except ValueError as error:
            note(f"settling run phase error not read: {error}")
    t0 = ref[-1] - (LOCK_CYCLES + 2) * T_REF
    held, details = measure.lock_check(ref, fb, dco, N, step, offset, t0, cycles=LOCK_CYCLES)
    rise = held_flag(waves, vdd, watch, ref[-1])
    flag = "low at the end" if rise is None else f"held for {np.sum(ref > rise)} reference edges"
    end = ref[-1] + T_REF / 4
    codes = (word_at(waves, "band", 4, end, vdd), settled_word(waves, ref, vdd), word_at(waves, "code", 5, end, vdd))
    divided = after_reset(edges(waves, "v(div_out)", vdd))
    launch = divided - dco[np.searchsorted(dco, divided) - 1]
    note(f"settling run: lock flag {flag}, band {codes[0]}, fine word {codes[1]}, "
         f"dtc code {codes[2]}, divider delay {np.median(launch) * 1e12:.0f} ps "
         f"against {divider[N] * 1e12:.0f} ps from its bench, {len(ref)} reference cycles")
    details["cpu"] = cpu
    details["waves"] = workdir / "waves.txt"
    return int(held and rise is not None), codes, details


def held_flag(waves, vdd, after, end):
    """Time of the last rise of the lock flag after `after`, where the flag then stays high
    through `end`, or None."""
    if "v(locked)" not in waves:
        raise LoopError("the lock flag was not saved")
    rises, falls = flag_edges(waves, "v(locked)", vdd, after)
    rises = rises[rises < end]
    if not len(rises) or np.any(falls > rises[-1]):
        return None
    level = np.interp(end, waves["time"], waves["v(locked)"] - waves["v(vss_chip)"])
    return float(rises[-1]) if level > vdd / 2 else None


def logic_model():
    try:
        from model import logic
    except ImportError as error:
        raise LoopError(f"the logic's register helpers are missing: {error}") from None
    return logic


def helper_timing(header, netlist, workdir):
    """Setup time, H1 offset, din window and clk_b to fb delay of the retime cell at the corner,
    in seconds, from the helper window deck as the model bench runs it."""
    import model_bench
    try:
        return model_bench.retime_timing(Path(header).resolve(), Path(netlist).resolve(), Path(workdir))
    except (retime_bench.BenchError, model_bench.ModelBenchError) as error:
        raise LoopError(f"retime cell timing: {error}") from None


def din_timing(blocks):
    """(lead, window) in seconds: how long before a rising clk_b edge H1 takes divdel, and the
    width of the din window, from blocks["retime_timing"]."""
    timing = blocks.get("retime_timing")
    if not timing:
        raise LoopError("the retime cell's timing at the corner is missing, so no code can be predicted")
    try:
        lead = float(timing["setup_s"]) + float(timing["h1_offset_s"])
        window = float(timing["window_s"])
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"garbled retime cell timing: {error!r}") from None
    if not (np.isfinite(lead) and np.isfinite(window) and window > 0):
        raise LoopError(f"garbled retime cell timing: lead {lead} s, window {window} s")
    return lead, window


# relock run: the whole logic relocks at N = 16 through the transistor helpers

def relock_writes(blocks, logic):
    """The cold start's writes, then a DIVIDE write of N that waits for RELOCK_WAIT_CYCLES of lock."""
    return register_writes(blocks, logic) + [(logic.ADDRESS["DIVIDE"], N, RELOCK_WAIT_CYCLES)]


def flag_edges(waves, name, vdd, after):
    """(rising, falling) crossings of a logic output after `after`, either empty where there are none."""
    found = []
    for rising in (True, False):
        try:
            times = edges(waves, name, vdd, rising)
        except ValueError as error:
            if not str(error).startswith("no "):
                raise
            times = np.array([])
        found.append(times[times > after])
    return found


def lock_write(ref, rises, falls, wait):
    """(flag rise, write edge) for the first rise of the lock flag that holds until a write that
    waits `wait` cycles is taken, or None.

    loop_top counts the reference edges at which `locked` reads 1 and the logic takes the write
    at the edge after the count reaches wait. The flag rises just after the edge that set
    `locked`, so the write comes wait + 1 edges after that edge, and the flag must not fall
    before the edge that completes the count.
    """
    for rise in rises:
        index = int(np.searchsorted(ref, rise)) - 1
        if index < 0 or rise - ref[index] > T_REF / 4:
            raise LoopError(f"the lock flag rose at {rise * 1e9:.2f} ns, not just after a reference edge")
        if index + wait + 1 >= len(ref):
            return None
        if not np.any((falls > rise) & (falls < ref[index + wait])):
            return float(rise), float(ref[index + wait + 1])
    return None


def helper_sweeps(waves, ref, vdd):
    """[(on, off, [(code, din), ...])] for every interval with helper_en high after LOCK_WATCH.

    The logic holds each code for two reference cycles and samples din into its synchroniser
    at the rising reference edge that ends the second, so a code's reading is din at the last
    reference edge before which that code was held with helper_en high. din is read at the
    reference crossing because both reach the logic through bridges of the same delay. A level
    within DIN_DOUBT of the supply from the threshold is read as None.
    """
    rises, falls = flag_edges(waves, "v(helper_en)", vdd, LOCK_WATCH)
    level = waves["v(din)"] - waves["v(vss_chip)"]
    sweeps = []
    for on in rises:
        later = falls[falls > on]
        off = float(later[0]) if len(later) else float(waves["time"][-1])
        readings = []
        for edge in ref[(ref > on) & (ref < off)]:
            before = edge - T_REF / 4
            if before < on:
                continue
            code = word_at(waves, "code", 5, before, vdd)
            value = float(np.interp(edge, waves["time"], level))
            bit = None if abs(value - vdd / 2) < DIN_DOUBT * vdd else int(value > vdd / 2)
            if readings and readings[-1][0] == code:
                readings[-1] = (code, bit)
            else:
                readings.append((code, bit))
        sweeps.append((float(on), off, readings))
    return sweeps


def rule_code(readings):
    """The code that the calibration rule takes from a sweep read in order from code 0, or None
    where a reading is unclear or the codes do not run 0, 1, 2 and so on."""
    bits = [bit for _, bit in readings]
    if not bits or None in bits or [code for code, _ in readings] != list(range(len(bits))):
        return None
    # codes the sweep did not reach repeat the last reading, which adds no crossing
    padded = (bits + [bits[-1]] * calibration.CODES)[:calibration.CODES]
    return calibration.calibrated_code(padded)[0]


def divdel_margins(waves, start, setup, vdd):
    """Distances in DCO periods of every rising divdel edge after start from the retiming flop's
    sampling point, which lies setup before a rising clk_b crossing.

    divdel is v(xretime.divdel), the retime cell's net from the last mux stage to the D input of
    the retiming flop. clk_b is v(dco_out_b) at the cell's port, whose rising crossing is the
    falling DCO edge on which the flop samples. The retime bench takes its margin the same way.
    """
    divdel = edges(waves, "v(xretime.divdel)", vdd)
    divdel = divdel[divdel > start]
    sampling = edges(waves, "v(dco_out_b)", vdd)
    if not len(divdel) or len(sampling) < 2:
        raise LoopError("no divdel or clk_b edges after the relock")
    period = float(np.median(np.diff(sampling)))
    try:
        return [retime_bench.sampling_margin(edge, sampling, setup, period) for edge in divdel]
    except retime_bench.BenchError as error:
        raise LoopError(f"divdel margin: {error}") from None


def relock_record(waves, blocks, vdd, note, wait=RELOCK_WAIT_CYCLES, cycles=LOCK_CYCLES):
    """Figures of the relock run.

    relocked is 1 only where the DIVIDE write was taken, the lock flag then fell, the helpers
    swept, the flag rose again and held to the end of the run, and the last `cycles` reference
    periods, every one after that rise, held lock.
    """
    ref = edges(waves, "v(ref)", vdd)
    rises, falls = flag_edges(waves, "v(locked)", vdd, LOCK_WATCH)
    sweeps = helper_sweeps(waves, ref, vdd)
    figures = {"relocked": 0}
    for on, off, readings in sweeps:
        code = rule_code(readings)
        note(f"din sweep from {on * 1e6:.3f} to {off * 1e6:.3f} us, code:din "
             + " ".join(f"{code}:{'x' if bit is None else bit}" for code, bit in readings)
             + ("" if code is None else f", calibration rule code {code}"))

    found = lock_write(ref, rises, falls, wait)
    if found is None:
        note(f"the lock flag never held for {wait} cycles, so the DIVIDE write was not taken")
        return figures
    first, write = found
    note(f"lock flag at {first * 1e6:.3f} us, DIVIDE write taken at the reference edge at {write * 1e6:.3f} us")
    dropped = falls[falls > write]
    if not len(dropped):
        note("the lock flag did not fall after the DIVIDE write")
        return figures
    holding = [rise for rise in rises if rise > dropped[0] and not np.any(falls > rise)]
    if not holding:
        note(f"no lock held to the end of the run after the relock, which ended at {waves['time'][-1] * 1e6:.3f} us")
        return figures
    relock = holding[0]
    others = [edge for edge in np.concatenate((rises, falls)) if dropped[0] < edge < relock]
    if others:
        note(f"{len(others)} lock flag edges between the relock's start and its lock")
    figures["relock_us"] = f"{(relock - write) * 1e6:.3f}"
    code = word_at(waves, "code", 5, waves["time"][-1], vdd)
    figures["relock_code"] = str(code)

    setup = float(blocks["retime_timing"]["setup_s"])
    margins = divdel_margins(waves, relock, setup, vdd)
    figures["relock_margin_ui"] = f"{min(margins):.3f}"
    note(f"divdel against the sampling point {setup * 1e12:.1f} ps before clk_b over {len(margins)} edges after the "
         f"relock: least {min(margins):.3f}, median {np.median(margins):.3f}, largest {max(margins):.3f} of a period")

    swept = [readings for on, _, readings in sweeps if write < on < relock]
    if not swept:
        note("no calibration sweep between the DIVIDE write and the relock")
        return figures
    if rule_code(swept[0]) not in (None, code):
        note(f"the relock sweep's readings give code {rule_code(swept[0])} by the rule, and the logic holds {code}")
    t0 = ref[-1] - (cycles + 2) * T_REF
    if t0 < relock:
        note(f"the run ended {(ref[-1] - relock) / T_REF:.0f} reference cycles after the relock")
        return figures
    fb = edges(waves, "v(fb)", vdd)
    dco = edges(waves, "v(dco_out)", vdd)
    held, details = measure.lock_check(ref, fb, dco, N, blocks["tdc_step"], blocks["tdc_offset"], t0, cycles=cycles)
    note(f"after the relock: worst phase {details['worst_phase_steps']:.2f} steps, wrong counts "
         f"{details['wrong_counts']}")
    figures["relocked"] = int(held)
    return figures


def relock_run(workdir, header, netlist, blocks, divider, path, vdd, note):
    """The relock run and its figures.

    The logic is written its table and locks from it at N = 16, and once lock has held for
    RELOCK_WAIT_CYCLES a DIVIDE write of 16 starts a relock: the verification count, the
    calibration sweep on the transistor helpers, the phase walk and lock. The run ends once
    that lock has held for RELOCK_HOLD_CYCLES, or at RELOCK_LIMIT_CYCLES. N stays at 16 because
    the behavioural oscillator and divider are fitted at 800 MHz only.
    """
    workdir.mkdir(parents=True, exist_ok=True)
    if len(blocks["measured_bands"]) != BANDS:
        raise LoopError("the relock run needs the ends of every band")
    models = behavioural_models(dco_table(blocks["band_ends_mhz"], blocks["fine_mhz"], blocks["band"]))
    late = path + DIVIDER_LEAST_DELAY - divider[N]
    if late > 0:
        note(f"divider output path {path * 1e12:.0f} ps, so the divider runs {late * 1e12:.0f} ps late")
    image = cosim.build_whole_logic(workdir, relock_writes(blocks, logic_model()))
    ref_first = first_reference_edge(PRE_REF_DELAY)
    waves, seconds = behavioural_run(workdir, header, netlist, (image, "whole"), models, divider[N], path, ref_first,
                                     ref_first + RELOCK_LIMIT_CYCLES * T_REF, hold=RELOCK_HOLD_CYCLES * T_REF,
                                     relocks=1, probes=RELOCK_PROBES)
    note(f"relock run CPU time {seconds:.0f} s, {waves['time'][-1] * 1e6:.3f} us simulated")
    return relock_record(waves, blocks, vdd, note)


def relock_bench(workdir, header, netlist, vdd, note):
    """The blocks at the corner in two lanes of one simulation each, then the relock run."""
    def other_blocks():
        tdc = in_slot(measure_tdc_block, header, netlist, workdir / "tdc", note)
        dtc = in_slot(measure_dtc_delays, header, netlist, workdir / "dtc")
        divider = in_slot(divider_delays, header, netlist, workdir)
        path = in_slot(divider_path_delay, header, netlist, workdir / "relock" / "path", vdd)
        timing = in_slot(helper_timing, header, netlist, workdir / "timing")
        return {**tdc, "dtc_delays": dtc, "retime_timing": timing}, divider, path

    try:
        dco, (others, divider, path) = parallel((measure_dco, header, netlist, workdir, note), (other_blocks,))
    except BaseException:
        SLOTS.cancel()
        raise
    blocks = {**dco, **others}
    timing = blocks["retime_timing"]
    note(f"retime cell: setup {timing['setup_s'] * 1e12:.1f} ps, H1 offset {timing['h1_offset_s'] * 1e12:.1f} ps, "
         f"din window {timing['window_s'] * 1e12:.1f} ps; divider bench delay at N of {N}: {divider[N] * 1e12:.0f} ps")
    note(f"CPU time of the block measurements {children_cpu():.0f} s")
    return relock_run(workdir / "relock", header, netlist, blocks, divider, path, vdd, note)


# model comparison

def block_params(blocks, divider, clock_to_fb_s, corner, vdd, temp):
    """The model's parameters from the blocks measured in this bench."""
    from model.params import BlockParams

    band = blocks["band"]
    step, offset = blocks["tdc_step"], blocks["tdc_offset"]
    period = 1 / F_TARGET
    return BlockParams(
        corner=corner, vdd=vdd, temp=temp,
        band_low_hz=[low * 1e6 for low, _ in blocks["band_ends_mhz"]],
        band_high_hz=[high * 1e6 for _, high in blocks["band_ends_mhz"]],
        fine_points={band: [(word, frequency * 1e6) for word, frequency in blocks["fine_mhz"]]},
        divider_delay_s=dict(divider),
        dtc_delay_s=list(blocks["dtc_delays"]),
        clock_to_fb_s=clock_to_fb_s,
        # the helper window and the setup time take no part in a step response
        window_s=DIN_WINDOW * period,
        tdc_thresholds_s=list(blocks["tdc_thresholds"]),
    ).check()


def model_trajectory(params, codes, kp, ki, held_hz, start_steps, step, offset, cycles=STEP_CYCLES + 1):
    """The model's phase error in TDC steps of the bench's straight-line fit, started as a
    ten-cycle run is: at its codes, with the DCO at the frequency that the transistor DCO held
    there before the filter acted, fb start_steps TDC steps late, and the filter running kp and
    ki without the start-up doubling."""
    from model import edge, plant

    band, word, code = codes
    drift = held_hz / plant.dco_frequency(params, band, word) - 1
    return edge.step_response(params, N, band, word, code, offset + start_steps * step, cycles, kp=kp, ki=ki,
                              sat_value=SAT_STEPS, drift=drift, boost=False, tdc_step_s=step, tdc_offset_s=offset)


def step_comparison(params, result, step, offset, note):
    """step_error_pct of the half difference of the late and early runs over readings 1 to 10,
    the same for the transistors and the model started from the same states."""
    runs = result["runs"]
    transistor, model = {}, {}
    for steps, run in sorted(runs.items(), reverse=True):
        transistor[steps] = run["details"]["phase_error_steps"]
        model[steps] = model_trajectory(params, result["codes"], result["kp"], result["ki"], run["frequency"], steps,
                                        step, offset, len(transistor[steps]))
        note(f"run from {steps:+d} steps, phase error in TDC steps, transistors: "
             + " ".join(f"{value:.2f}" for value in transistor[steps])
             + "; model: " + " ".join(f"{value:.2f}" for value in model[steps]))
    late, early = PHASE_STEP_STEPS, -PHASE_STEP_STEPS
    halves = [measure.half_difference(trajectory[late], trajectory[early]) for trajectory in (transistor, model)]
    note("half difference over readings 1 to 10, transistors: " + " ".join(f"{value:.2f}" for value in halves[0])
         + "; model: " + " ".join(f"{value:.2f}" for value in halves[1]))
    return measure.step_error_pct(*halves)


def clock_to_fb(waves, vdd):
    """Median delay from a rising clk_b edge to the fb edge it launches."""
    fb = after_reset(edges(waves, "v(fb)", vdd))
    sampling = edges(waves, "v(dco_out_b)", vdd)
    index = np.searchsorted(sampling, fb) - 1
    if np.any(index < 0):
        raise LoopError("an fb edge comes before the first clk_b edge")
    return float(np.median(fb - sampling[index]))


def whole_loop(workdir, header, netlist, blocks, vdd, note):
    """The whole transistor loop from preset codes, placed by open-loop runs, through 2 us."""
    step, offset = blocks["tdc_step"], blocks["tdc_offset"]
    kp, ki, plant = filter_gains(blocks["gain_hz"], step)
    note(f"plant {plant:.3f} steps/LSB, KP {kp}, KI {ki}")
    params = {"BAND": blocks["band"], "FTW_INIT": blocks["word"], "N_DIV": N, "KP": kp, "KI": ki, "SAT": SAT_STEPS}

    # open loop: the settled frequency corrects the fine word, the DCO and divider edges place
    # the DTC code, then fb at that code places the reference, repeated once with the reference
    # near its final phase because the reference edges couple into the DCO through the supplies
    pre_stop = RESET_RELEASE + 4 * T_REF
    open_params = dict(params, KP=0, KI=0, DTC_CODE=0)
    pre, _ = transistor_run(workdir / "pre", header, netlist, open_params, PRE_REF_DELAY, pre_stop, vdd)
    frequency = measure.settled_frequency(edges(pre, "v(dco_out)", vdd), 0.0, SETTLE_DCO_CYCLES,
                                          FREQUENCY_DCO_CYCLES)
    params["FTW_INIT"] = corrected_word(blocks["word"], frequency, blocks["gain_hz"])
    note(f"open loop at fine word {blocks['word']}: {frequency / 1e6:.3f} MHz, corrected to {params['FTW_INIT']}")
    params["DTC_CODE"], din = predicted_code(pre, blocks, vdd)
    ref_delay = PRE_REF_DELAY
    for attempt in range(PLACEMENT_RUNS):
        placed, _ = transistor_run(workdir / f"pre_code{attempt}", header, netlist, dict(params, KP=0, KI=0),
                                   ref_delay, pre_stop, vdd)
        buffer_delay = edges(placed, "v(ref)", vdd)[0] - ref_delay
        first_fb = after_reset(edges(placed, "v(fb)", vdd))[0]
        ref_delay = reference_delay(first_fb, offset, step, buffer_delay)
    note(f"dtc code {params['DTC_CODE']} from readings {''.join(map(str, din))}, "
         f"reference delay {ref_delay * 1e9:.3f} ns")

    stop = RESET_RELEASE + (START_CYCLES + WHOLE_SETTLE_CYCLES + WHOLE_MEASURE_CYCLES) * T_REF + ref_delay
    waves, seconds = transistor_run(workdir / "run", header, netlist, params, ref_delay, stop, vdd)
    note(f"whole loop run CPU time {seconds:.0f} s")

    ref = edges(waves, "v(ref)", vdd)
    fb = edges(waves, "v(fb)", vdd)
    dco = edges(waves, "v(dco_out)", vdd)
    t1 = ref[-1]
    t0 = t1 - WHOLE_MEASURE_CYCLES * T_REF
    locked, details = measure.lock_check(ref, fb, dco, N, step, offset, t0, cycles=LOCK_CYCLES)
    power = measure.average_power(waves["time"], [waves["i(vboard_vdda)"], waves["i(vboard_vddd)"]],
                                  [vdd, vdd], t0, t1)
    spur = measure.reference_spur(edges(waves, "v(clk_out)", vdd), F_REF, t0, t1)
    return {"locked": locked, "details": details, "power": power, "spur": spur,
            "waves": workdir / "run" / "waves.txt", "start": RESET_RELEASE + T_REF}


def plot(result, workdir, title, blocks, vdd, note):
    # the plot is for reading only, so a failure to draw it costs no figure
    try:
        plot_lock.main([str(result["waves"]), str(workdir / "lock_transient.png"), "--title", title,
                        f"--tdc-step={float(blocks['tdc_step'])!r}", f"--tdc-offset={float(blocks['tdc_offset'])!r}",
                        f"--vdd={float(vdd)!r}", f"--start={float(result['start'])!r}", "--dco", "v(dco_out)"])
    except (Exception, SystemExit) as error:
        note(f"lock plot not written: {error!r}")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def two_runs(workdir, header, netlist, vdd, note, cold_start=False):
    """The two ten-cycle runs on transistors and the settling run, side by side from the block
    presets, then the model comparison. Returns the ten-cycle result and the blocks.

    The ten-cycle runs, their open-loop run and the DCO presets before them take the simulation
    slots first, because together they take longest.
    """
    chain_started = threading.Event()

    def dtc_sweep():
        # the DTC sweep takes the slot that the snapshot leaves during the DCO runs
        start.result()
        return in_slot(measure_dtc_delays, header, netlist, workdir / "dtc")

    def after_chain_start(function, *args):
        # A slot is granted to whichever run asks first once one is free, so the other blocks
        # wait until the ten-cycle chain holds its slot and cannot delay the DCO stages before it.
        chain_started.wait()
        return in_slot(function, *args)

    def divider_bench():
        delays = after_chain_start(divider_delays, header, netlist, workdir)
        note(f"divider bench delay at N of {N}: {delays[N] * 1e12:.0f} ps")
        return delays

    def blocks_of():
        return {**dco.result(), **tdc.result(), "dtc_delays": dtc.result(), "retime_timing": timing.result()}

    def block_cpu():
        for future in (dco, tdc, dtc, timing, divider, path):
            future.result()
        # every loop run counts its own CPU time, and the rest of the finished runs are the blocks'
        note(f"CPU time of the block measurements, divider bench and output path "
             f"{children_cpu() - SLOTS.counted_cpu:.0f} s")

    def ten_chain():
        # the slot is held from the open-loop run to the end of the late run, and the early run
        # takes the next free one
        try:
            initial, seconds = start.result()
            note(f"start snapshot CPU time {seconds:.0f} s")
            presets = dco.result()
            with SLOTS.hold():
                chain_started.set()
                opened = open_at_presets(workdir / "ten" / "open", header, netlist, presets, initial, vdd)

                # the check run is made only where code 0 reached the flop near its clock edge
                def check():
                    return clock_check(workdir / "ten" / "check", header, netlist, presets, dtc.result(), initial,
                                       vdd)

                return ten_cycles(workdir / "ten", header, netlist, blocks.result(), opened, initial, vdd, note,
                                  check)
        finally:
            chain_started.set()

    def settle():
        try:
            outcome = settling_run(workdir / "settle", header, netlist, blocks.result(), divider.result(),
                                   path.result(), vdd, note, cold_start)
        except (LoopError, RuntimeError, ValueError) as error:
            note(f"settling run failed: {error}")
            return 0, None, None
        details = outcome[2]
        note(f"settling run: held lock {outcome[0]}, worst phase {details['worst_phase_steps']:.2f} steps, "
             f"wrong counts {details['wrong_counts']}")
        note(f"CPU time of the settling run with its open-loop run {details['cpu']:.0f} s")
        return outcome

    try:
        dco = background(CHAIN, measure_dco, header, netlist, workdir, note, cold_start)
        start = background(CHAIN, start_snapshot, workdir / "start", header, netlist, vdd)
        tdc = background(BLOCKS, after_chain_start, measure_tdc_block, header, netlist, workdir / "tdc", note)
        timing = background(BLOCKS, after_chain_start, helper_timing, header, netlist, workdir / "timing")
        divider = background(SETTLE, divider_bench)
        path = background(SETTLE, after_chain_start, divider_path_delay, header, netlist, workdir / "settle" / "path",
                          vdd)
        dtc = background(CHAIN, dtc_sweep)
        blocks = background(CHAIN, blocks_of)
        ten = background(CHAIN, ten_chain)
        settled = background(SETTLE, settle)
        background(SETTLE, block_cpu)
        result = ten.result()
        note(f"CPU time of the two ten-cycle runs with their open-loop runs {result['cpu']:.0f} s")
        holding, codes, _ = settled.result()
        divider, blocks = divider.result(), blocks.result()
    except BaseException:
        SLOTS.cancel()
        raise
    result["locked"] = int(holding and result["passed"])
    if codes:
        note("settled codes: band {}, fine word {}, dtc code {}; ".format(*codes)
             + "ten-cycle run codes: band {}, fine word {}, dtc code {}".format(*result["codes"]))

    # a failed comparison leaves step_error_pct out and keeps the other figures
    try:
        params = block_params(blocks, divider, result["clock_to_fb"], os.environ.get("SIGNOFF_CORNER", ""), vdd,
                              float(os.environ.get("SIGNOFF_TEMP", "27")))
        result["step_error"] = step_comparison(params, result, blocks["tdc_step"], blocks["tdc_offset"], note)
    except Exception as error:
        note(f"model comparison failed: {error!r}")
    return result, blocks


def main():
    # the bench's own SLOTS limit its simulations, so it skips the shared pool
    simulate.shared_slots = False
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"loop bench: environment: {error}", file=sys.stderr)
        return 2
    mode = os.environ.get("METSYNC_LOOP", "two-run")
    if mode not in ("two-run", "cold-start", "whole", "relock"):
        print(f"loop bench: METSYNC_LOOP must be two-run, cold-start, whole or relock, not {mode!r}", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")

    note = note_line
    started = time.monotonic()
    try:
        if mode == "relock":
            figures = relock_bench(workdir, header, netlist, vdd, note)
            note(f"CPU time of the bench {children_cpu():.0f} s, wall time {time.monotonic() - started:.0f} s")
            for name, value in figures.items():
                print(f"{name} = {value}")
            return 0
        if mode == "whole":
            blocks = measure_blocks(header, netlist, workdir, note)
            blocks["retime_timing"] = in_slot(helper_timing, header, netlist, workdir / "timing")
            note(f"CPU time of the block measurements {children_cpu():.0f} s")
            result = whole_loop(workdir, header, netlist, blocks, vdd, note)
            title = f"whole transistor loop at {corner}, N = {N}"
        else:
            result, blocks = two_runs(workdir, header, netlist, vdd, note, cold_start=mode == "cold-start")
            title = f"ten cycles on transistors at {corner}, N = {N}"
        details = result["details"]
        note(f"worst phase {details['worst_phase_steps']:.2f} steps, wrong counts {details['wrong_counts']}")
        note("phase error in TDC steps: " + " ".join(f"{value:.2f}" for value in details["phase_error_steps"]))
    except (LoopError, RuntimeError, ValueError, OSError) as error:
        print(diagnostic(f"loop bench: {error}"), file=sys.stderr)
        return 1
    except Exception as error:
        print(diagnostic(f"loop bench: {error!r} in {traceback.extract_tb(error.__traceback__)[-1].name}"),
              file=sys.stderr)
        return 1

    plot(result, workdir, title, blocks, vdd, note)
    note(f"CPU time of the bench {children_cpu():.0f} s, wall time {time.monotonic() - started:.0f} s")
    spur, tone_hz, tone_dbc = result["spur"]
    print(f"locked = {result['locked']}")
    print(f"power_mw = {result['power']:.3f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"tone_below_ref_dbc = {tone_dbc:.2f}")
    print(f"tone_below_ref_mhz = {tone_hz / 1e6:.1f}")
    if "step_error" in result:
        print(f"step_error_pct = {result['step_error']:.2f}")
    return 0


def predicted_code(pre, blocks, vdd, least=2):
    """(code, readings): the calibration rule on helper readings predicted from open-loop edges.

    H1 takes divdel its lead (the retiming flop's setup time and H1's offset) before a rising
    clk_b edge, so a reading is 1 where the next clk_b edge comes within the din window after
    the delayed divided edge plus that lead. Both come from the retime cell at the corner.
    """
    lead, window = din_timing(blocks)
    divided = after_reset(edges(pre, "v(div_out)", vdd), least=least)
    sampling = edges(pre, "v(dco_out_b)", vdd)
    period = float(np.median(np.diff(sampling)))
    if not (window < period and abs(lead) < period / 2):
        raise LoopError(f"helper lead {lead * 1e12:.0f} ps and window {window * 1e12:.0f} ps do not fit a "
                        f"{period * 1e12:.0f} ps period")
    delayed = divided[0] + np.asarray(blocks["dtc_delays"], dtype=float)
    din = calibration.din_readings(delayed + lead, sampling, window)
    code, failed = calibration.calibrated_code(din)
    if failed:
        raise LoopError(f"no crossing in the DTC sweep: {din}")
    return code, din


if __name__ == "__main__":
    sys.exit(main())
