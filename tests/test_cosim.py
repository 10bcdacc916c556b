import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import cosim, simulate  # noqa: E402

INPUTS = {name: f"node_{name}" for name in cosim.INPUTS}


def instance_ports(lines, name):
    line = next(line for line in lines if line.startswith(name + " "))
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def test_vectors_are_listed_msb_first():
    lines = cosim.deck_lines("logic.vvp", INPUTS, {"ftw0": "f0", "locked": "lk"})
    analog, digital = instance_ports(lines, "alogic_in")
    assert analog[-1] == "%v(node_ref_clk)"
    assert analog[-2] == "%v(node_rst_n)"
    assert analog[0] == "%v(node_therm15)"
    assert len(digital) == 18

    core_in, core_out = instance_ports(lines, "alogic")
    assert core_in == digital
    assert len(core_out) == 32
    assert core_out[0] == "logic_d_locked"
    assert core_out[-1] == "logic_d_ftw0"


def test_only_listed_outputs_get_bridges():
    lines = cosim.deck_lines("logic.vvp", INPUTS, {"ftw3": "f3"})
    bridges = [line for line in lines if line.startswith("alogic_out_")]
    assert bridges == ["alogic_out_ftw3 [logic_d_ftw3] [f3] logic_dac"]


def test_bridge_thresholds_have_no_unknown_band():
    lines = cosim.deck_lines("logic.vvp", INPUTS, {})
    adc = next(line for line in lines if "adc_bridge" in line)
    assert "in_low={vdd/2} in_high={vdd/2}" in adc
    core = next(line for line in lines if "d_cosim" in line)
    assert 'simulation="ivlng"' in core and 'sim_args=["logic.vvp"]' in core


def test_missing_input_fails():
    inputs = dict(INPUTS)
    del inputs["rst_n"]
    with pytest.raises(ValueError):
        cosim.deck_lines("logic.vvp", inputs, {})


def test_unknown_output_fails():
    with pytest.raises(ValueError):
        cosim.deck_lines("logic.vvp", INPUTS, {"ftw9": "f9"})


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(ValueError):
        cosim.build_logic(tmp_path, {"NDIV": 16})


def test_build_sets_parameters(tmp_path):
    image = cosim.build_logic(tmp_path, {"N_DIV": 12, "FTW_INIT": 300})
    text = image.read_text()
    assert re.search(r'"N_DIV" .*\+C4<0*1100>', text)
    assert re.search(r'"FTW_INIT" .*\+C4<0*100101100>', text)


def test_kit_cells(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(
        ".subckt cell_a A Y\nm1 Y A 0 0 n\n.ends\n"
        ".subckt cell_b A Y\nm1 Y A 0 0 n\n.ends\n"
    )
    text = simulate.kit_cells(["cell_b"], library)
    assert text.startswith(".subckt cell_b") and "cell_a" not in text
    with pytest.raises(ValueError):
        simulate.kit_cells(["cell_c"], library)


def divider_edges(tmp_path, toggles, reset=True):
    """Clock edges at which the divider model's output rises, with slip toggled at the
    given clock edges as (edge, slip_dir)."""
    bench = tmp_path / "bench.sv"
    steps = "\n".join(
        f"    if (edge_count == {edge}) begin slip_dir = {direction}; slip = !slip; end"
        for edge, direction in toggles)
    bench.write_text(f"""`timescale 1ns / 1ps
module bench;
  logic clock = 0, rst = {int(reset)}, slip = 0, slip_dir = 0;
  logic [0:0] out;
  int edge_count = 0;
  divider_model dut(.ctrl_in({{slip_dir, slip, 5'd16, rst, clock}}), .ctrl_out(out));
  always #0.625 clock = !clock;
  always @(posedge clock) begin
    edge_count <= edge_count + 1;
    if (edge_count == 3) rst <= 0;
{steps}
  end
  always @(posedge out[0]) $display("rise %0d", edge_count);
  always @(posedge clock) if (out[0] === 1'bx) $display("unknown %0d", edge_count);
  initial #400 $finish;
endmodule
""")
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(image), str(bench), str(cosim.HERE / "loop_top.sv")],
                   check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    if "unknown" in run.stdout:
        raise AssertionError("divider model output unknown")
    return [int(line.split()[1]) for line in run.stdout.splitlines() if line.startswith("rise")]


def test_divider_model_counts_sixteen(tmp_path):
    rises = divider_edges(tmp_path, [])
    assert len(rises) >= 10
    assert rises[0] - 4 == 16
    assert set(b - a for a, b in zip(rises, rises[1:])) == {16}


def test_divider_model_counts_without_a_reset(tmp_path):
    rises = divider_edges(tmp_path, [], reset=False)
    assert len(rises) >= 10 and rises[0] <= 17
    assert set(b - a for a, b in zip(rises, rises[1:])) == {16}


@pytest.mark.parametrize("direction, length", [(0, 15), (1, 17)])
def test_divider_model_slips_once(tmp_path, direction, length):
    rises = divider_edges(tmp_path, [(60, direction)])
    cycles = [b - a for a, b in zip(rises, rises[1:])]
    assert sorted(set(cycles)) == sorted({16, length})
    assert cycles.count(length) == 1
    odd = rises[cycles.index(length) + 1]
    assert 60 < odd <= 60 + 4 * 16


def test_register_writes_file(tmp_path):
    cosim.build_whole_logic(tmp_path, [(1, 16), (0, 3)])
    assert (tmp_path / cosim.WRITES_FILE).read_text() == "210010\n200003\n"
    with pytest.raises(ValueError):
        cosim.build_whole_logic(tmp_path, [(32, 0)])
    with pytest.raises(ValueError):
        cosim.build_whole_logic(tmp_path, [])
    with pytest.raises(ValueError):
        cosim.build_whole_logic(tmp_path, [(1, 1 << 16)])


def test_whole_logic_lists_the_divider_port_first():
    inputs = {name: f"node_{name}" for name in cosim.LOGIC_INPUTS}
    lines = cosim.deck_lines("loop_top.vvp", inputs, {"divider_out": "drive"},
                             input_names=cosim.LOGIC_INPUTS, output_names=cosim.LOGIC_OUTPUTS)
    analog, digital = instance_ports(lines, "alogic_in")
    assert len(analog) == 40
    assert analog[0] == "%v(node_divider_slip_dir)" and analog[8] == "%v(node_divider_in)"
    assert analog[9] == "%v(node_cnt11)" and analog[-1] == "%v(node_ref_clk)"
    _, outputs = instance_ports(lines, "alogic")
    assert outputs[0] == "logic_d_divider_out" and outputs[1] == "logic_d_locked"
    assert outputs[-1] == "logic_d_ftw0"


def test_special_bridge_delays_and_edges():
    inputs = {name: f"node_{name}" for name in cosim.LOGIC_INPUTS}
    lines = cosim.deck_lines("loop_top.vvp", inputs, {"divider_out": "drive", "ftw0": "f0"},
                             input_names=cosim.LOGIC_INPUTS, output_names=cosim.LOGIC_OUTPUTS,
                             input_delays={"divider_in": 48e-12}, output_edges={"divider_out": 60e-12})
    special = [line for line in lines if "%v(node_divider_in)" in line]
    assert len(special) == 1 and "%v(node_ref_clk)" not in special[0]
    model = special[0].split()[-1]
    assert any(line.startswith(f".model {model} ") and "rise_delay=4.8e-11" in line for line in lines)
    assert "alogic_out_divider_out [logic_d_divider_out] [drive] logic_dac_divider_out" in lines
    assert "alogic_out_ftw0 [logic_d_ftw0] [f0] logic_dac" in lines
    core = next(line for line in lines if line.startswith("alogic "))
    assert core.split("] [")[0].split()[1] == "[logic_d_divider_slip_dir"


def test_settle_top_builds_with_presets(tmp_path):
    image = cosim.build_settle_logic(tmp_path, {"BAND": 14, "FTW_INIT": 181, "DTC_CODE": 11, "KP": 161, "KI": 97})
    assert image.exists() and image.name == "settle_top.vvp"
    with pytest.raises(ValueError):
        cosim.build_settle_logic(tmp_path, {"FTW": 181})


def test_settle_logic_lists_the_divider_port_first():
    inputs = {name: f"node_{name}" for name in cosim.SETTLE_INPUTS}
    lines = cosim.deck_lines("settle_top.vvp", inputs, {"divider_out": "drive"},
                             input_names=cosim.SETTLE_INPUTS, output_names=cosim.LOGIC_OUTPUTS)
    analog, _ = instance_ports(lines, "alogic_in")
    assert len(analog) == 27
    assert analog[0] == "%v(node_divider_slip_dir)" and analog[8] == "%v(node_divider_in)"
    assert analog[9] == "%v(node_therm15)" and analog[-1] == "%v(node_ref_clk)"
