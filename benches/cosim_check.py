"""loop_ctrl inside ngspice through d_cosim, against the filter model.

A fixed TDC reading of 11 ones (+3 steps) is applied after reset, and the
fine word read back through the kit buffers must follow the model cycle by
cycle.
"""

import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import cosim, simulate  # noqa: E402
from model.loop_filter import LoopFilter  # noqa: E402

START_CYCLES = 2

PERIOD = 20e-9
FIRST_EDGE = 2e-9
RESET_RELEASE = 51e-9
STOP = 440e-9
ONES = 11
PRESETS = {"BAND": 5, "FTW_INIT": 100, "DTC_CODE": 9, "N_DIV": 16, "KP": 256, "KI": 1024, "SAT": 20}
CELLS = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_2"]


def write_deck(workdir, header, image):
    lines = [
        "* loop_ctrl co-simulation check",
        f".include {header}",
        ".include cells.spice",
        ".options method=trap klu",
        "vsup vdd 0 {vdd}",
        "",
        "* reference through 100 ohm into an inverter pair",
        f"vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})",
        "rref ref_src ref_in 100",
        "xref1 ref_in 0 0 vdd vdd ref_b sky130_fd_sc_hd__inv_2",
        "xref2 ref_b 0 0 vdd vdd ref_clk sky130_fd_sc_hd__inv_2",
        "",
        "* reset released between edges",
        f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 100e-12} {{vdd}})",
        "rrst rst_src rst_in 100",
        "xrst rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2",
        "",
        "* tdc reading",
    ]
    for bit in range(16):
        level = "{vdd}" if bit < ONES else "0"
        lines += [
            f"vth{bit} therm_src{bit} 0 {level}",
            f"rth{bit} therm_src{bit} therm_in{bit} 100",
            f"xth{bit} therm_in{bit} 0 0 vdd vdd therm{bit} sky130_fd_sc_hd__buf_2",
        ]

    inputs = {"ref_clk": "ref_clk", "rst_n": "rst_n"}
    inputs.update({f"therm{bit}": f"therm{bit}" for bit in range(16)})
    outputs = {name: f"{name}_bridge" for name in cosim.OUTPUTS}
    lines += ["", "* logic"] + cosim.deck_lines(image, inputs, outputs)

    lines += ["", "* output buffers"]
    for name in cosim.OUTPUTS:
        lines += [
            f"xout_{name} {name}_bridge 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2",
            f"cw_{name} {name} 0 5f",
        ]

    probes = " ".join(f"v({name})" for name in ["ref_clk", "rst_n"] + cosim.OUTPUTS)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran 10p {STOP} 0 100p",
        "set wr_singlescale",
        f"wrdata waves.txt {probes}",
        "quit",
        ".endc",
        ".end",
    ]
    deck = workdir / "cosim_check.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def rising_edges(time_axis, wave, threshold):
    above = wave > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time_axis[index + 1]


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    pdk = os.environ.get("PDK_ROOT")
    if not header or not pdk:
        sys.exit("SIGNOFF_HEADER and PDK_ROOT must be set")
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="cosim_check_"))
    workdir.mkdir(parents=True, exist_ok=True)

    library = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    (workdir / "cells.spice").write_text(simulate.kit_cells(CELLS, library))
    image = cosim.build_logic(workdir, PRESETS)
    deck = write_deck(workdir, header, image)

    waves = workdir / "waves.txt"
    waves.unlink(missing_ok=True)
    started = time.monotonic()
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    elapsed = time.monotonic() - started
    (workdir / "cosim_check.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not waves.exists():
        sys.exit(f"ngspice failed (code {run.returncode}), see cosim_check.log")

    data = np.loadtxt(waves)
    names = ["ref_clk", "rst_n"] + cosim.OUTPUTS
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or data[-1, 0] < STOP * 0.99:
        sys.exit("incomplete waveform")
    time_axis = data[:, 0]
    waves_by_name = {name: data[:, column + 1] for column, name in enumerate(names)}
    vdd = float(np.max(waves_by_name["dco_en"]))
    if vdd < 1.5:
        sys.exit(f"dco_en not driven high ({vdd:.2f} V)")

    # read every output half a cycle after each rising edge
    edges = rising_edges(time_axis, waves_by_name["ref_clk"], vdd / 2)
    edges = edges[(edges > RESET_RELEASE) & (edges < STOP - PERIOD / 2)]
    if len(edges) < 15:
        sys.exit(f"only {len(edges)} reference edges after reset")

    def word(prefix, width, when):
        bits = [np.interp(when, time_axis, waves_by_name[f"{prefix}{bit}"]) > vdd / 2
                for bit in range(width)]
        return sum(int(bit) << position for position, bit in enumerate(bits))

    def level(name, when):
        return int(np.interp(when, time_axis, waves_by_name[name]) > vdd / 2)

    filt = LoopFilter(PRESETS["KP"], PRESETS["KI"], PRESETS["SAT"], PRESETS["FTW_INIT"])
    therm = (1 << ONES) - 1
    failures = []
    trajectory = []
    for cycle, edge in enumerate(edges):
        when = edge + PERIOD / 2
        # the filter closes START_CYCLES edges after reset, holding the preset until then
        expected = PRESETS["FTW_INIT"] if cycle < START_CYCLES else filt.update(therm)
        got = word("ftw", 9, when)
        trajectory.append(got)
        if got != expected:
            failures.append(f"cycle {cycle}: ftw {got}, model {expected}")

        static = {
            "band": (word("band", 4, when), PRESETS["BAND"]),
            "dtc_code": (word("dtc_code", 5, when), PRESETS["DTC_CODE"]),
            "n": (word("n", 5, when), PRESETS["N_DIV"]),
        }
        for name in ["slip", "slip_dir", "helper_en", "div_rst", "cnt_win", "cnt_clr"]:
            static[name] = (level(name, when), 0)
        for name in ["dco_en", "bias_en"]:
            static[name] = (level(name, when), 1)
        failures += [f"cycle {cycle}: {name} {got} not {want}"
                     for name, (got, want) in static.items() if got != want]

    # a reading of +3 steps must raise the word, by 6 LSB on the first edge after the filter closes
    first = trajectory[START_CYCLES]
    if first - PRESETS["FTW_INIT"] != 6 or trajectory[-1] <= first:
        failures.append(f"wrong response to +3 steps: {trajectory}")

    print(f"ftw trajectory: {trajectory}", file=sys.stderr)
    print(f"ngspice run: {elapsed:.1f} s", file=sys.stderr)
    if failures:
        print("\n".join(failures[:20]), file=sys.stderr)
        sys.exit(1)
    print("cosim_ok = 1")


if __name__ == "__main__":
    main()
