"""Logic inside ngspice: Icarus builds and the d_cosim deck lines."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve().parent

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

# loop_top carries the whole logic and the behavioural divider of the cold-start run, and reads
# its register writes from a file in the run folder. settle_top carries loop_ctrl and the same
# divider.
DIVIDER_INPUTS = ["divider_in", "divider_rst"] + [f"divider_n{i}" for i in range(5)] + ["divider_slip",
                                                                                        "divider_slip_dir"]
LOGIC_INPUTS = INPUTS + ["din"] + [f"cnt{i}" for i in range(12)] + DIVIDER_INPUTS
LOGIC_OUTPUTS = OUTPUTS + ["divider_out"]
SETTLE_INPUTS = INPUTS + DIVIDER_INPUTS
WRITES_FILE = "register_writes.hex"
LOCK_WAIT_LIMIT = 256

# manual_top carries the whole logic of the ten-cycle runs, its writes clocked by write_clk and
# the divider's release by dco_clk
MANUAL_INPUTS = INPUTS + ["write_clk", "dco_clk"]
MANUAL_WRITES = 64

# bridge timing
CLOCK_TO_OUT = "350p"
OUTPUT_EDGE = "150p"
INPUT_DELAY = "20p"


def compile_top(workdir, top, sources, params=None):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    for name, value in sorted((params or {}).items()):
        command += ["-P", f"{top}.{name}={int(value)}"]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise RuntimeError("iverilog failed:\n" + result.stdout + result.stderr)
    return image


def build_logic(workdir, params):
    """Compile loop_ctrl with the given presets and return the vvp image path."""
    unknown = set(params) - set(PARAMETERS)
    if unknown:
        raise ValueError(f"unknown loop_ctrl parameters: {sorted(unknown)}")
    sources = [ROOT / "rtl" / name for name in ("loop_filter.sv", "lock_detect.sv", "loop_ctrl.sv")]
    return compile_top(workdir, "loop_ctrl", sources, params)


def build_settle_logic(workdir, params):
    """Compile settle_top, loop_ctrl beside the behavioural divider, with the given presets."""
    unknown = set(params) - set(PARAMETERS)
    if unknown:
        raise ValueError(f"unknown settle_top parameters: {sorted(unknown)}")
    sources = [ROOT / "rtl" / name for name in ("loop_filter.sv", "lock_detect.sv", "loop_ctrl.sv")]
    return compile_top(workdir, "settle_top", sources + [HERE / "loop_top.sv"], params)


def write_register_file(workdir, writes):
    """Write loop_top's register writes to WRITES_FILE in workdir.

    writes is a list of (address, data) or (address, data, lock_wait), applied one a
    reference cycle from the first rising edge after reset. A write with lock_wait waits
    until `locked` has read 1 at that many successive reference edges.
    """
    lines = []
    for write in writes:
        if len(write) not in (2, 3):
            raise ValueError(f"register write {write} is not (address, data[, lock_wait])")
        address, data, lock_wait = (*write, 0)[:3]
        if not (0 <= address < 32 and 0 <= data < 1 << 16 and 0 <= lock_wait < LOCK_WAIT_LIMIT):
            raise ValueError(f"register write {write} out of range")
        lines.append(f"{lock_wait << 22 | 1 << 21 | address << 16 | data:06x}")
    if not lines:
        raise ValueError("no register writes")
    Path(workdir).mkdir(parents=True, exist_ok=True)
    (Path(workdir) / WRITES_FILE).write_text("\n".join(lines) + "\n")


def build_whole_logic(workdir, writes):
    """Compile loop_top around metsync_logic and write its register writes as write_register_file does."""
    write_register_file(workdir, writes)
    if not (ROOT / "rtl" / "metsync_logic.sv").exists():
        raise RuntimeError("rtl/metsync_logic.sv is missing")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [HERE / "loop_top.sv"]
    return compile_top(workdir, "loop_top", sources)


def build_manual_logic(workdir, writes, start_cycles, release_edges):
    """Compile manual_top around metsync_logic and write its register writes.

    writes is a list of (address, data), clocked in by the deck's write_clk burst before the
    reference starts. The core reads zero error until start_cycles - 1 falling reference edges
    have passed, and the divider is held for release_edges rising DCO edges.
    """
    if not 0 < len(writes) <= MANUAL_WRITES:
        raise ValueError(f"{len(writes)} register writes, 1 to {MANUAL_WRITES} fit")
    lines = []
    for address, data in writes:
        if not (0 <= address < 32 and 0 <= data < 1 << 16):
            raise ValueError(f"register write {address}, {data} out of range")
        lines.append(f"{1 << 21 | address << 16 | data:06x}")
    if not (1 <= start_cycles <= 15 and 1 <= release_edges <= 63):
        raise ValueError(f"start cycles {start_cycles} or release edges {release_edges} out of range")
    Path(workdir).mkdir(parents=True, exist_ok=True)
    (Path(workdir) / WRITES_FILE).write_text("\n".join(lines) + "\n")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [HERE / "manual_top.sv"]
    return compile_top(workdir, "manual_top", sources, {"START_CYCLES": start_cycles, "RELEASE_EDGES": release_edges})


def deck_lines(image, inputs, outputs, prefix="logic", input_names=INPUTS, output_names=OUTPUTS,
               delay=CLOCK_TO_OUT, input_delays=None, output_edges=None):
    """XSPICE lines joining analog nodes to a packed co-simulation top.

    inputs maps every input name to an analog node, and outputs maps
    output names to analog nodes. Each output node is driven by a
    dac_bridge, which must feed a kit buffer and nothing else. Unlisted
    outputs are left on digital nodes. input_delays and output_edges give
    some inputs another bridge delay and some outputs another edge, in
    seconds. The deck must define the parameter vdd.
    """
    missing = [name for name in input_names if name not in inputs]
    if missing:
        raise ValueError(f"unconnected logic inputs: {missing}")
    unknown = [name for name in outputs if name not in output_names]
    if unknown:
        raise ValueError(f"unknown logic outputs: {unknown}")

    # d_cosim lists a vector port MSB first
    digital_in = [f"{prefix}_d_{name}" for name in reversed(input_names)]
    digital_out = [f"{prefix}_d_{name}" for name in reversed(output_names)]
    input_delays = dict(input_delays or {})
    output_edges = dict(output_edges or {})

    lines = []
    groups = {}
    for name in reversed(input_names):
        groups.setdefault(input_delays.get(name), []).append(name)
    for number, (special, names) in enumerate(groups.items()):
        model = f"{prefix}_adc" if special is None else f"{prefix}_adc{number}"
        analog = " ".join(f"%v({inputs[name]})" for name in names)
        digital = " ".join(f"{prefix}_d_{name}" for name in names)
        suffix = "" if special is None else str(number)
        lines.append(f"a{prefix}_in{suffix} [{analog}] [{digital}] {model}")
        if special is not None:
            lines.append(f".model {model} adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}"
                         f" rise_delay={special:.4g} fall_delay={special:.4g}")
    lines.append(f"a{prefix} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {prefix}_core")
    for name in output_names:
        if name in outputs:
            model = f"{prefix}_dac_{name}" if name in output_edges else f"{prefix}_dac"
            lines.append(f"a{prefix}_out_{name} [{prefix}_d_{name}] [{outputs[name]}] {model}")
            if name in output_edges:
                lines.append(f".model {model} dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
                             f" t_rise={output_edges[name]:.4g} t_fall={output_edges[name]:.4g}")

    # A single threshold avoids an unknown state on slow edges, which Icarus
    # would take as an extra clock edge.
    lines += [
        f".model {prefix}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}"
        f" rise_delay={INPUT_DELAY} fall_delay={INPUT_DELAY}",
        f'.model {prefix}_core d_cosim simulation="ivlng" sim_args=["{image}"]'
        f" delay={delay}",
        f".model {prefix}_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
        f" t_rise={OUTPUT_EDGE} t_fall={OUTPUT_EDGE}",
    ]
    return lines
