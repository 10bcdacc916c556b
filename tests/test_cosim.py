import re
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
