# Netlist structure check tests

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

from netlist_check import CheckError, check  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "netlist_raw_reset.v")
RAW_FLOP = ".C(ref_clk_n), .R(rst_ni), .D(d_i), .Q(state_o)"
GATED_HOLD = "\\$_AND_ hold_gate (.A(state_o), .B(pd_o), .Y(hold_o));"


def netlist(tmp_path, text=None):
    """Read a hand-written netlist with Yosys and write it as JSON."""
    source = CASE
    if text is not None:
        source = tmp_path / "case.v"
        source.write_text(text)
    output = tmp_path / "case.json"
    subprocess.run(
        ["yosys", "-q", "-p", f"read_verilog -icells {source}; hierarchy -top pll_ctrl; write_json {output}"],
        check=True,
    )
    return str(output)


def case_text():
    with open(CASE) as handle:
        return handle.read()


def test_flop_on_raw_reset_and_gated_output_are_found(tmp_path):
    found = check(netlist(tmp_path))
    assert (found["flops"], found["ref_flops"], found["synchronisers"]) == (9, 6, 2)
    assert found["direct"] == ["state_o"]
    assert found["unregistered"] == ["hold_o"]


def test_synchronised_reset_and_registered_outputs_pass(tmp_path):
    text = case_text().replace(RAW_FLOP, ".C(ref_clk_n), .R(ref_rst_n), .D(d_i), .Q(state_o)")
    text = text.replace(GATED_HOLD, "\\$_DFF_PN1_ hold_flop (.C(ref_clk_i), .R(ref_rst_n), .D(state_o), .Q(hold_o));")
    found = check(netlist(tmp_path, text))
    assert found["direct"] == [] and found["unregistered"] == []


def test_second_stage_on_another_clock_is_found(tmp_path):
    text = case_text().replace(RAW_FLOP, ".C(ref_clk_n), .R(ref_rst_n), .D(d_i), .Q(state_o)")
    text = text.replace(".C(ref_clk_i), .R(rst_ni), .D(first)", ".C(cnt_clk_i), .R(rst_ni), .D(first)")
    assert check(netlist(tmp_path, text))["direct"] == ["ref_rst_n"]


def test_script_fails_on_raw_reset(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "flow", "netlist_check.py")
    result = subprocess.run([sys.executable, script, netlist(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "state_o takes rst_ni directly" in result.stderr
    assert "output hold_o does not come from a flop" in result.stderr


def test_missing_output_port_raises(tmp_path):
    with pytest.raises(CheckError):
        check(netlist(tmp_path), outputs=("icp_o",))


def test_missing_or_garbled_netlist_raises(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"pll_ctrl": ')
    for path in (str(garbled), str(tmp_path / "missing.json")):
        with pytest.raises(CheckError):
            check(path)


def test_netlist_without_reset_port_or_flops_raises(tmp_path):
    without_reset = case_text().replace("input  wire rst_ni,", "input  wire rst_unused_ni,")
    without_reset = without_reset.replace("(rst_ni)", "(rst_unused_ni)").replace(".R(rst_ni)", ".R(rst_unused_ni)")
    with pytest.raises(CheckError):
        check(netlist(tmp_path, without_reset))

    no_flops = "module pll_ctrl (input wire ref_clk_i, input wire rst_ni, output wire pd_o);\n" \
               "  assign pd_o = ref_clk_i & rst_ni;\nendmodule\n"
    with pytest.raises(CheckError):
        check(netlist(tmp_path, no_flops), outputs=("pd_o",))


def test_other_top_module_raises(tmp_path):
    with pytest.raises(CheckError):
        check(netlist(tmp_path), top="pll_core")
