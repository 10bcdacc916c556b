"""Logic inside ngspice: Icarus build and the d_cosim deck lines for loop_ctrl."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["loop_filter.sv", "lock_detect.sv", "loop_ctrl.sv"]
TOP = "loop_ctrl"

# bit order of the packed vectors, bit 0 first
INPUTS = ["ref_clk", "rst_n"] + [f"therm{i}" for i in range(16)]
OUTPUTS = (
    [f"ftw{i}" for i in range(9)]
    + [f"band{i}" for i in range(4)]
    + [f"dtc_code{i}" for i in range(5)]
    + [f"n{i}" for i in range(5)]
    + ["slip", "slip_dir", "helper_en", "dco_en", "bias_en", "div_rst",
       "cnt_win", "cnt_clr", "locked"]
)
PARAMETERS = ("BAND", "FTW_INIT", "DTC_CODE", "N_DIV", "KP", "KI", "SAT")

# bridge timing
CLOCK_TO_OUT = "350p"
OUTPUT_EDGE = "150p"
INPUT_DELAY = "20p"


def build_logic(workdir, params):
    """Compile loop_ctrl with the given presets and return the vvp image path."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    unknown = set(params) - set(PARAMETERS)
    if unknown:
        raise ValueError(f"unknown loop_ctrl parameters: {sorted(unknown)}")

    image = workdir / f"{TOP}.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(image)]
    for name, value in sorted(params.items()):
        command += ["-P", f"{TOP}.{name}={int(value)}"]
    command += [str(ROOT / "rtl" / name) for name in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise RuntimeError("iverilog failed:\n" + result.stdout + result.stderr)
    return image


def deck_lines(image, inputs, outputs, prefix="logic"):
    """XSPICE lines joining analog nodes to loop_ctrl.

    inputs maps every name of INPUTS to an analog node, and outputs maps
    names of OUTPUTS to analog nodes. Each output node is driven by a
    dac_bridge, which must feed a kit buffer and nothing else. Unlisted
    outputs are left on digital nodes. The deck must define the parameter
    vdd.
    """
    missing = [name for name in INPUTS if name not in inputs]
    if missing:
        raise ValueError(f"unconnected logic inputs: {missing}")
    unknown = [name for name in outputs if name not in OUTPUTS]
    if unknown:
        raise ValueError(f"unknown logic outputs: {unknown}")

    # d_cosim lists a vector port MSB first
    digital_in = [f"{prefix}_d_{name}" for name in reversed(INPUTS)]
    digital_out = [f"{prefix}_d_{name}" for name in reversed(OUTPUTS)]
    analog_in = [f"%v({inputs[name]})" for name in reversed(INPUTS)]

    lines = [
        f"a{prefix}_in [{' '.join(analog_in)}] [{' '.join(digital_in)}] {prefix}_adc",
        f"a{prefix} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {prefix}_core",
    ]
    for name in OUTPUTS:
        if name in outputs:
            lines.append(f"a{prefix}_out_{name} [{prefix}_d_{name}] [{outputs[name]}] {prefix}_dac")

    # A single threshold avoids an unknown state on slow edges, which Icarus
    # would take as an extra clock edge.
    lines += [
        f".model {prefix}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}"
        f" rise_delay={INPUT_DELAY} fall_delay={INPUT_DELAY}",
        f'.model {prefix}_core d_cosim simulation="ivlng" sim_args=["{image}"]'
        f" delay={CLOCK_TO_OUT}",
        f".model {prefix}_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
        f" t_rise={OUTPUT_EDGE} t_fall={OUTPUT_EDGE}",
    ]
    return lines

