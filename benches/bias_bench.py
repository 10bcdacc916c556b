#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

from measure import average_power, read_waveforms
from simulate import bench_main, control_header, copy_kit_cells, run_ngspice, signoff_paths, supply_voltage

KIT_CELLS = ["sky130_fd_sc_hd__buf_2"]

RAMP = 20e-6
EN_LOW = 2e-6
EN_HIGH = 3e-6
START_LIMIT = 1e-6
STARTED_UA = 40.0
OFF_UA = 1.0


def window_mean(t, y, t0, t1):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0}..{t1} s is not inside the run")
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)) / (t1 - t0))


def settling_time(t, y, t_start, final, tolerance=0.1):
    """First time after t_start from which y stays within tolerance of final."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if final == 0 or t.shape != y.shape:
        raise ValueError("settling needs a nonzero final value and matching vectors")
    after = t >= t_start
    outside = np.nonzero(after & (np.abs(y - final) > tolerance * abs(final)))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(t) - 1:
        return float("inf")
    return float(t[outside[-1] + 1] - t_start)


def deck(header, netlist, vdd, supply, en_source):
    return f"""* bias start-up
.include "{header}"
.include "{netlist}"
.include "kit_cells.spice"

{supply}
vbias vdd vddb 0
{en_source}
rsource en_in en_a 100
xdriver en_a 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

xbias en vbn vbp vddb 0 bias

* reference mirrors and a gate load for a mirror bank
xpref drain_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnref drain_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
vpref drain_p 0 {{vdd/2}}
vnref drain_n 0 {{vdd/2}}
xpload vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnload 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

{control_header()}
"""


def ramp_run(header, netlist, folder, vdd):
    text = deck(
        header, netlist, vdd,
        f"vsup vdd 0 pwl(0 0 {RAMP} {{vdd}})",
        "ven en_in vdd 0",
    )
    stop = RAMP + 3e-6
    text += f"""tran 2n {stop} 0 10n
wrdata ramp.txt i(vpref) i(vnref) i(vbias) v(vdd)
.endc
.end
"""
    run_ngspice(folder, "ramp", text)
    waves = read_waveforms(Path(folder) / "ramp.txt", ["i(vpref)", "i(vnref)", "i(vbias)"])
    t = waves["time"]
    end = t[-1]
    p_ua = window_mean(t, waves["i(vpref)"], end - 0.5e-6, end) * 1e6
    n_ua = -window_mean(t, waves["i(vnref)"], end - 0.5e-6, end) * 1e6
    p_early = window_mean(t, waves["i(vpref)"], end - 1.5e-6, end - 1e-6) * 1e6
    steady = abs(p_ua - p_early) < 0.02 * max(abs(p_ua), 1e-3)
    return p_ua, n_ua, steady


def enable_run(header, netlist, folder, vdd):
    stop = EN_LOW + EN_HIGH
    text = deck(
        header, netlist, vdd,
        "vsup vdd 0 {vdd}",
        f"ven en_in 0 pwl(0 0 {EN_LOW} 0 {EN_LOW + 100e-12} {{vdd}})",
    )
    text += f"""tran 1n {stop} 0 5n
wrdata enable.txt i(vpref) i(vnref) i(vbias) v(vbp) v(vbn) v(en)
.endc
.end
"""
    run_ngspice(folder, "enable", text)
    waves = read_waveforms(Path(folder) / "enable.txt", ["i(vpref)", "i(vnref)", "i(vbias)", "v(vbp)", "v(vbn)"])
    t = waves["time"]
    off = (EN_LOW - 0.5e-6, EN_LOW - 0.1e-6)
    on = (t[-1] - 0.5e-6, t[-1])
    result = {
        "off_ua": max(
            abs(window_mean(t, waves[name], *off)) * 1e6 for name in ("i(vpref)", "i(vnref)", "i(vbias)")
        ),
        "off_vbp": window_mean(t, waves["v(vbp)"], *off),
        "off_vbn": window_mean(t, waves["v(vbn)"], *off),
        "p_ua": window_mean(t, waves["i(vpref)"], *on) * 1e6,
        "n_ua": -window_mean(t, waves["i(vnref)"], *on) * 1e6,
        "power_mw": average_power(t, -waves["i(vbias)"], vdd, *on),
    }
    final = result["p_ua"] * 1e-6
    result["start_s"] = settling_time(t, waves["i(vpref)"], EN_LOW, final) if final > 0 else float("inf")
    return result


def figures():
    header, netlist, folder = signoff_paths()
    vdd = supply_voltage(header)
    copy_kit_cells(KIT_CELLS, folder)

    p_ramp, n_ramp, steady = ramp_run(header, netlist, folder, vdd)
    enable = enable_run(header, netlist, folder, vdd)

    ramp_ok = min(p_ramp, n_ramp) > STARTED_UA and steady
    enable_ok = min(enable["p_ua"], enable["n_ua"]) > STARTED_UA and enable["start_s"] <= START_LIMIT
    off_ok = enable["off_ua"] < OFF_UA and enable["off_vbp"] > vdd - 0.1 and enable["off_vbn"] < 0.1
    started = int(ramp_ok and enable_ok and off_ok)

    print(
        f"ramp: p {p_ramp:.1f} uA, n {n_ramp:.1f} uA; enable: p {enable['p_ua']:.1f} uA, "
        f"n {enable['n_ua']:.1f} uA, settled in {enable['start_s'] * 1e9:.0f} ns; "
        f"off: {enable['off_ua']:.3f} uA, vbp {enable['off_vbp']:.3f} V, vbn {enable['off_vbn']:.3f} V",
        file=sys.stderr,
    )
    return {
        "bias_current_ua": f"{enable['p_ua']:.2f}",
        "bias_current_n_ua": f"{enable['n_ua']:.2f}",
        "bias_started": started,
        "bias_power_mw": f"{enable['power_mw']:.4f}",
        "bias_off_current_ua": f"{enable['off_ua']:.4f}",
    }


if __name__ == "__main__":
    sys.exit(bench_main("bias", figures))
