#!/usr/bin/env python3
"""Closed transistor loop at N = 16 with presets measured from the blocks at the corner."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(HERE), str(ROOT)]

import cosim  # noqa: E402
import dco_bench  # noqa: E402
import measure  # noqa: E402
import plot_lock  # noqa: E402
import retime_bench  # noqa: E402
import simulate  # noqa: E402
import tdc_bench  # noqa: E402
from model import calibration  # noqa: E402

N = 16
F_REF = 50e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
CELLS = ("bias", "dco", "outbuf", "divider", "counter", "dtc", "retime_cell", "tdc")
KIT_CELLS = ("sky130_fd_sc_hd__buf_1",)

# run plan, in reference cycles
START_CYCLES = 2
SETTLE_CYCLES = 75
MEASURE_CYCLES = 25
LOCK_CYCLES = 20
PRE_RUN_CYCLES = 4
RESET_RELEASE = 25e-9
PHASE_STEP_STEPS = 4
PRE_REF_DELAY = 1e-9
DIN_WINDOW = 0.4
PLACEMENT_RUNS = 2
TMAX = 25e-12

# loop shape: normalised proportional gain for about 2 MHz, damping near one
ALPHA = 0.25
BETA = ALPHA**2 / 4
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


class LoopError(RuntimeError):
    pass


# presets

def choose_band(band_ends_mhz, target_mhz):
    """The band whose fine range holds the target nearest its middle."""
    best = None
    for band, (low, high) in enumerate(band_ends_mhz):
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
    """Delay of the reference source so that the paired fb edge lags by `steps` TDC steps."""
    ref_edge = fb_edge - tdc_offset_s - steps * tdc_step_s - buffer_delay_s
    return ref_edge % T_REF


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


def loop_deck(workdir, header, netlist, image, ref_delay, stop, ic_lines, probes, models=None):
    """The loop deck. models maps a cell to a stand-in ("dco_beh fzero=790e6"), else transistors."""
    workdir = Path(workdir)
    models = dict(models or {})
    cell = {name: models.get(name, name) for name in CELLS}
    controls = {f"ftw{i}": f"ftw{i}" for i in range(9)}
    controls.update({f"band{i}": f"band{i}" for i in range(4)})
    controls.update({f"dtc_code{i}": f"code{i}" for i in range(5)})
    controls.update({f"n{i}": f"n{i}" for i in range(5)})
    controls.update({name: name for name in ("slip", "slip_dir", "helper_en", "dco_en", "bias_en",
                                             "div_rst", "cnt_win", "cnt_clr", "locked")})
    bridged = {name: f"logic_{name}" for name in controls}
    inputs = {"ref_clk": "ref", "rst_n": "rst_n"}
    inputs.update({f"therm{i}": f"therm{i}" for i in range(16)})

    lines = [
        "* metsync closed loop, N = 16",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        '.include "kit_cells.spice"',
        *([f'.include "{HERE / "behavioural.spice"}"'] if models else []),
        ".options method=trap bypass=1 klu reltol=5e-3 abstol=1e-10 vntol=1e-5",
        "",
        *supply_lines(),
        "",
        "* reference through a source resistance and a kit buffer",
        f"vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6g} 100p 100p 9.9n 20n)",
        f"rref ref_source ref_in {REF_SOURCE_R}",
        "xref_buffer ref_in vss_chip vss_chip vddd vddd ref sky130_fd_sc_hd__buf_1",
        "",
        "* logic reset, released once the supplies have settled",
        f"vreset rst_source 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 100e-12:.6g} {{vdd}})",
        f"rreset rst_source rst_n {REF_SOURCE_R}",
        "",
        "* logic, each output through a kit buffer",
        *cosim.deck_lines(image, inputs, bridged),
    ]
    for name, node in controls.items():
        lines.append(f"xbuf_{name} logic_{name} vss_chip vss_chip vddd vddd {node} sky130_fd_sc_hd__buf_1")
    lines += [
        "",
        "* blocks",
        "xbias bias_en vbn vbp vddd vss_chip " + cell["bias"],
        "xdco dco_en vbn vbp " + " ".join(f"band{i}" for i in range(4)) + " "
        + " ".join(f"ftw{i}" for i in range(9)) + " dco_out dco_out_b vdda vss_chip " + cell["dco"],
        "xoutbuf dco_out clk_out vddd vss_chip " + cell["outbuf"],
        "cclk_out clk_out vss_chip 0.5p",
        "xdivider dco_out div_rst " + " ".join(f"n{i}" for i in range(5))
        + " slip slip_dir div_out vddd vss_chip " + cell["divider"],
        "xcounter dco_out cnt_win cnt_clr " + " ".join(f"cnt{i}" for i in range(12)) + " vddd vss_chip " + cell["counter"],
        "xdtc div_out " + " ".join(f"code{i}" for i in range(5)) + " early late vddd vss_chip " + cell["dtc"],
        "xretime early late code4 dco_out_b helper_en fb din vddd vss_chip " + cell["retime_cell"],
        "xtdc ref fb " + " ".join(f"therm{i}" for i in range(16)) + " vddd vss_chip " + cell["tdc"],
        "",
        "* logic input pins",
    ]
    loads = [f"therm{i}" for i in range(16)] + [f"cnt{i}" for i in range(12)] + ["din", "locked"]
    lines += [f"cpin_{node} {node} vss_chip {LOGIC_PIN_CAP}" for node in loads]
    lines += ["", *ic_lines, ".save " + " ".join(probes), "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {TMAX / 5:.3g} {stop:.6g} 0 {TMAX:.3g}",
              "wrdata waves.txt " + " ".join(probes), "rusage all",
              "quit", ".endc", ".end", ""]
    deck = workdir / "loop.sp"
    deck.write_text("\n".join(lines))
    return deck


PROBES = ("v(ref)", "v(fb)", "v(dco_out)", "v(dco_out_b)", "v(div_out)", "v(vss_chip)",
          "i(vboard_vdda)", "i(vboard_vddd)")


def run_ngspice(deck):
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or "simulation interrupted" in result.stdout.lower()
    waves = deck.parent / "waves.txt"
    if failed or not waves.exists():
        raise LoopError(f"ngspice failed on {deck.name}, see {log.name}")
    return measure.read_waveforms(waves, columns=PROBES)


# runs

def edges(waves, name, vdd, rising=True):
    return measure.edge_times(waves["time"], waves[name] - waves["v(vss_chip)"], vdd / 2, rising)


def after_reset(times):
    times = times[times > RESET_RELEASE]
    if len(times) < 2:
        raise LoopError(f"fewer than two edges after the reset release at {RESET_RELEASE * 1e9:.0f} ns")
    return times


def dco_presets(header, netlist, workdir):
    ends = dco_bench.measure_frequencies(header, netlist, workdir / "dco_ends",
                                         [(band, ftw) for band in range(16) for ftw in (0, 511)])
    band_ends = list(zip(ends[0::2], ends[1::2]))
    band = choose_band(band_ends, F_TARGET / 1e6)
    words = list(range(0, 512, 64)) + [511]
    fine = dco_bench.measure_frequencies(header, netlist, workdir / "dco_fine",
                                         [(band, word) for word in words])
    word, gain_mhz = fine_word_for(list(zip(words, fine)), F_TARGET / 1e6)
    return band, word, gain_mhz * 1e6


def ic_lines(vdd):
    return [f".ic v({node})={vdd if level else 0}" for node, level in DCO_START]


def closed_run(workdir, header, netlist, params, dtc_code, ref_delay, stop, vdd, models=None):
    workdir.mkdir(parents=True, exist_ok=True)
    simulate.copy_kit_cells(KIT_CELLS, workdir)
    image = cosim.build_logic(workdir, dict(params, DTC_CODE=dtc_code))
    deck = loop_deck(workdir, header, netlist, image, ref_delay, stop, ic_lines(vdd), PROBES, models)
    return run_ngspice(deck)


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"loop bench: environment: {error}", file=sys.stderr)
        return 2

    note = lambda text: print(text, file=sys.stderr, flush=True)  # noqa: E731
    try:
        band, word, gain = dco_presets(header, netlist, workdir)
        note(f"preset band {band}, fine word {word}, gain {gain / 1e3:.1f} kHz/LSB")
        tdc = tdc_bench.measure_tdc(header, netlist, workdir / "tdc")
        step, offset = tdc["tdc_step_ps"] * 1e-12, tdc["tdc_offset_ps"] * 1e-12
        note(f"tdc step {step * 1e12:.2f} ps, offset {offset * 1e12:.2f} ps")
        dtc_delays = np.array(retime_bench.measure_dtc(header, netlist, workdir / "dtc")) * 1e-12
        kp, ki, plant = filter_gains(gain, step)
        note(f"plant {plant:.3f} steps/LSB, KP {kp}, KI {ki}")
        params = {"BAND": band, "FTW_INIT": word, "N_DIV": N, "KP": kp, "KI": ki, "SAT": SAT_STEPS}

        # open loop: the DCO and divider edges place the DTC code, then fb at that code
        # places the reference
        pre_stop = RESET_RELEASE + PRE_RUN_CYCLES * T_REF
        open_loop = dict(params, KP=0, KI=0)
        pre = closed_run(workdir / "pre", header, netlist, open_loop, 0, PRE_REF_DELAY, pre_stop, vdd)
        # edges before the divider leaves reset are start-up artefacts, never divided edges
        divided = after_reset(edges(pre, "v(div_out)", vdd))
        sampling = edges(pre, "v(dco_out_b)", vdd)
        period = float(np.median(np.diff(sampling)))
        divdel = divided[0] + dtc_delays
        din = calibration.din_readings(divdel, sampling, DIN_WINDOW * period)
        code, failed = calibration.calibrated_code(din)
        if failed:
            raise LoopError(f"no crossing in the DTC sweep: {din}")
        # The reference edges couple into the DCO through the supplies, so the placement is
        # repeated once with the reference near its final phase.
        ref_delay = PRE_REF_DELAY
        for attempt in range(PLACEMENT_RUNS):
            placed = closed_run(workdir / f"pre_code{attempt}", header, netlist, open_loop, code,
                                ref_delay, pre_stop, vdd)
            buffer_delay = edges(placed, "v(ref)", vdd)[0] - (ref_delay + 50e-12)
            first_fb = after_reset(edges(placed, "v(fb)", vdd))[0]
            ref_delay = reference_delay(first_fb, offset, step, buffer_delay)
        note(f"dtc code {code} from readings {''.join(map(str, din))}, reference delay {ref_delay * 1e9:.3f} ns")

        stop = RESET_RELEASE + (START_CYCLES + SETTLE_CYCLES + MEASURE_CYCLES) * T_REF + ref_delay
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        waves = closed_run(workdir / "run", header, netlist, params, code, ref_delay, stop, vdd)
        note(f"loop run CPU time {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.0f} s")

        ref = edges(waves, "v(ref)", vdd)
        fb = edges(waves, "v(fb)", vdd)
        dco = edges(waves, "v(dco_out)", vdd)
        t1 = ref[-1]
        t0 = t1 - MEASURE_CYCLES * T_REF
        locked, details = measure.lock_check(ref, fb, dco, N, step, offset, t0, cycles=LOCK_CYCLES)
        note(f"worst phase {details['worst_phase_steps']:.2f} steps, wrong counts {details['wrong_counts']}")
        power = measure.average_power(waves["time"], [waves["i(vboard_vdda)"], waves["i(vboard_vddd)"]],
                                      [vdd, vdd], t0, t1)
        spur = measure.reference_spur(dco, F_REF, t0, t1)
    except (LoopError, RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1

    # the plot is for reading only, so a failure to draw it costs no figure
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    try:
        plot_lock.main([str(workdir / "run" / "waves.txt"), str(workdir / "lock_transient.png"),
                        "--title", f"loop run at {corner}, N = {N}, transistors",
                        f"--tdc-step={step!r}", f"--tdc-offset={offset!r}", f"--vdd={vdd!r}",
                        f"--start={RESET_RELEASE + T_REF!r}", "--dco", "v(dco_out)"])
    except (RuntimeError, ValueError, OSError) as error:
        note(f"lock plot not written: {error}")

    print(f"locked = {locked}")
    print(f"power_mw = {power:.3f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
