# Netlist structure check tests

import json
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

from netlist_check import CheckError, check  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "flow", "netlist_check.py")
RAW_FLOP = ".C(ref_clk_n), .R(rst_ni), .D(d_i), .Q(state_o)"
GATED_HOLD = "\\$_AND_ hold_gate (.A(state_o), .B(pd_o), .Y(hold_o));"
HOLD_FLOP = ".C(ref_clk_i), .R(ref_rst_n), .D(pd_o), .Q(hold_o)"
CLEAR_GATE = "\\$_ANDNOT_ clear_gate (.A(ref_rst_n), .B(lost_q), .Y(clear_n));"
EXTRA_WIRES = "wire ref_rst, ref_rst_buffered_n;"


def case_path(name):
    return os.path.join(CASES, name)


def case_text(name):
    with open(case_path(name)) as handle:
        return handle.read()


def netlist(tmp_path, name="netlist_raw_reset.v", text=None):
    """Read a hand-written netlist with Yosys and write it as JSON."""
    source = case_path(name)
    if text is not None:
        source = tmp_path / "case.v"
        source.write_text(text)
    output = tmp_path / "case.json"
    subprocess.run(
        ["yosys", "-q", "-p", f"read_verilog -icells {source}; hierarchy -top pll_ctrl; write_json {output}"],
        check=True,
    )
    return str(output)


def good_with(*changes, wires=""):
    text = case_text("netlist_reset_domains.v")
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    return text.replace(EXTRA_WIRES, f"{EXTRA_WIRES} {wires}")


def run_script(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


# Raw reset and unregistered outputs

def test_flop_on_raw_reset_and_gated_output_are_found(tmp_path):
    found = check(netlist(tmp_path))
    assert (found["flops"], found["ref_flops"], len(found["synchronisers"])) == (9, 6, 2)
    assert found["faults"] == {"state_o": "takes rst_ni directly"}
    assert found["unregistered"] == ["hold_o"]


def test_synchronised_reset_and_registered_outputs_pass(tmp_path):
    text = case_text("netlist_raw_reset.v").replace(RAW_FLOP, ".C(ref_clk_i), .R(ref_rst_n), .D(d_i), .Q(state_o)")
    text = text.replace(GATED_HOLD, "\\$_DFF_PN1_ hold_flop (.C(ref_clk_i), .R(ref_rst_n), .D(state_o), .Q(hold_o));")
    found = check(netlist(tmp_path, text=text))
    assert found["faults"] == {} and found["unregistered"] == []


def test_second_stage_on_another_clock_is_no_synchroniser(tmp_path):
    text = case_text("netlist_raw_reset.v").replace(RAW_FLOP, ".C(ref_clk_i), .R(ref_rst_n), .D(d_i), .Q(state_o)")
    text = text.replace(".C(ref_clk_i), .R(rst_ni), .D(first)", ".C(cnt_clk_i), .R(rst_ni), .D(first)")
    faults = check(netlist(tmp_path, text=text))["faults"]
    assert faults["ref_rst_n"] == "takes rst_ni directly"
    assert faults["pd_o"] == "is reset from ref_rst_n, which is no reset synchroniser"


def test_script_fails_on_raw_reset(tmp_path):
    result = run_script(netlist(tmp_path))
    assert result.returncode == 1
    assert "state_o takes rst_ni directly" in result.stderr
    assert "output hold_o does not come from a flop" in result.stderr


# Reset domains

def test_every_flop_on_its_own_synchroniser_passes(tmp_path):
    found = check(netlist(tmp_path, "netlist_reset_domains.v"))
    assert found["faults"] == {} and found["unregistered"] == []
    assert found["domains"] == {"ref_clk_i rising": 9, "ref_clk_i falling": 3, "cnt_clk_i rising": 4}
    roots = {entry["output"]: (entry["domain"], entry["source"], entry["clears"]) for entry in found["synchronisers"]}
    assert roots == {
        "ref_rst_n": ("ref_clk_i rising", "rst_ni", []),
        "fall_rst_n": ("ref_clk_i falling", "rst_ni", []),
        "cnt_rst_n": ("cnt_clk_i rising", "rst_ni", []),
        "lock_rst_n": ("ref_clk_i rising", "ref_rst_n", ["lost_q"]),
    }


def test_script_passes_good_netlist(tmp_path):
    result = run_script(netlist(tmp_path, "netlist_reset_domains.v"))
    assert result.returncode == 0, result.stderr
    assert "reset synchroniser lock_rst_n on ref_clk_i rising, reset by ref_rst_n with a clear from lost_q" \
        in result.stdout


def test_reset_from_another_domain_fails(tmp_path):
    path = netlist(tmp_path, "netlist_cross_domain_reset.v")
    assert check(path)["faults"] == {
        "count_o": "is reset by ref_rst_n on ref_clk_i rising, but runs on cnt_clk_i rising",
        "falling_o": "is reset by ref_rst_n on ref_clk_i rising, but runs on ref_clk_i falling",
    }
    result = run_script(path)
    assert result.returncode == 1
    assert "count_o is reset by ref_rst_n" in result.stderr


def test_gate_of_two_resets_fails(tmp_path):
    path = netlist(tmp_path, "netlist_gated_reset.v")
    assert check(path)["faults"] == {"locked_o": "is reset by a gate of lock_rst_n and ref_rst_n"}
    assert run_script(path).returncode == 1


def test_synchroniser_on_two_resets_fails(tmp_path):
    text = good_with((CLEAR_GATE, "\\$_AND_ clear_gate (.A(rst_ni), .B(cnt_rst_n), .Y(clear_n));"))
    faults = check(netlist(tmp_path, text=text))["faults"]
    assert faults["lock_rst_n"] == "is reset by a gate of cnt_rst_n and rst_ni"


@pytest.mark.parametrize("changes, wires, flop, fault", [
    # A clear on a flop that is no synchroniser
    ([(HOLD_FLOP, ".C(ref_clk_i), .R(clear_n), .D(pd_o), .Q(hold_o)")], "",
     "hold_o", "is reset by ref_rst_n through a gate"),
    # The first stage of a synchroniser
    ([(HOLD_FLOP, ".C(ref_clk_i), .R(ref_first), .D(pd_o), .Q(hold_o)")], "",
     "hold_o", "takes the first stage ref_first of a reset synchroniser"),
    # An active-high reset pin on the active-low reset
    ([(".R(ref_rst), .D(d_i), .Q(bank_o[0])", ".R(ref_rst_n), .D(d_i), .Q(bank_o[0])")], "",
     "bank_o[0]", "is not reset while ref_rst_n is asserted"),
    # A clear that can hold the reset off
    ([(CLEAR_GATE, "\\$_OR_ clear_gate (.A(ref_rst_n), .B(lost_q), .Y(clear_n));")], "",
     "lock_rst_n", "is not reset while ref_rst_n is asserted"),
    # A data input as reset
    ([(HOLD_FLOP, ".C(ref_clk_i), .R(d_i), .D(pd_o), .Q(hold_o)")], "",
     "hold_o", "is reset from input d_i, not rst_ni"),
    # No reset at all
    ([("\\$_DFF_PN1_ hold_flop (" + HOLD_FLOP + ");", "\\$_DFF_P_ hold_flop (.C(ref_clk_i), .D(pd_o), .Q(hold_o));")],
     "", "hold_o", "has no asynchronous reset"),
])
def test_reset_faults(tmp_path, changes, wires, flop, fault):
    assert check(netlist(tmp_path, text=good_with(*changes, wires=wires)))["faults"][flop] == fault


# Resets the tracer cannot follow

def test_unresolved_resets_fail(tmp_path):
    path = netlist(tmp_path, "netlist_unresolved_reset.v")
    assert check(path)["faults"] == {
        "count_o": "cannot be traced, floating_rst_n has no driver",
        "lost_q": "cannot be traced, latched_rst_n comes from $_DLATCH_P_, which the tracer does not know",
    }
    assert run_script(path).returncode == 1


@pytest.mark.parametrize("changes, wires, flop, fault", [
    # A loop in the reset cone
    ([(HOLD_FLOP, ".C(ref_clk_i), .R(loop_n), .D(pd_o), .Q(hold_o)"),
      (CLEAR_GATE, CLEAR_GATE + "\n  \\$_AND_ loop_gate (.A(loop_n), .B(ref_rst_n), .Y(loop_n));")],
     "wire loop_n;", "hold_o", "cannot be traced, its reset cone loops through loop_n"),
    # Two drivers on one reset net
    ([(CLEAR_GATE, CLEAR_GATE + "\n  \\$_BUF_ second_driver (.A(rst_ni), .Y(ref_rst_buffered_n));")],
     "", "bank_o[1]", "cannot be traced, ref_rst_buffered_n has more than one driver"),
    # A gated clock
    ([(HOLD_FLOP, ".C(gated_clk), .R(ref_rst_n), .D(pd_o), .Q(hold_o)"),
      (CLEAR_GATE, CLEAR_GATE + "\n  \\$_AND_ clock_gate (.A(ref_clk_i), .B(d_i), .Y(gated_clk));")],
     "wire gated_clk;", "hold_o", "cannot be traced, its clock passes through $_AND_ at gated_clk"),
])
def test_untraceable_nets_fail(tmp_path, changes, wires, flop, fault):
    found = check(netlist(tmp_path, text=good_with(*changes, wires=wires)))
    assert found["faults"][flop] == fault


def test_cell_without_port_directions_raises(tmp_path):
    path = netlist(tmp_path, "netlist_reset_domains.v")
    with open(path) as handle:
        design = json.load(handle)
    for cell in design["modules"]["pll_ctrl"]["cells"].values():
        if cell["type"] == "$_ANDNOT_":
            del cell["port_directions"]
    with open(path, "w") as handle:
        json.dump(design, handle)
    with pytest.raises(CheckError):
        check(path)


def test_missing_output_port_raises(tmp_path):
    with pytest.raises(CheckError):
        check(netlist(tmp_path), outputs=("icp_o",))


def test_missing_or_garbled_netlist_raises(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"pll_ctrl": ')
    for path in (str(garbled), str(tmp_path / "missing.json")):
        with pytest.raises(CheckError):
            check(path)
        assert run_script(path).returncode == 1


def test_netlist_without_reset_port_or_flops_raises(tmp_path):
    without_reset = case_text("netlist_raw_reset.v").replace("input  wire rst_ni,", "input  wire rst_unused_ni,")
    without_reset = without_reset.replace("(rst_ni)", "(rst_unused_ni)").replace(".R(rst_ni)", ".R(rst_unused_ni)")
    with pytest.raises(CheckError):
        check(netlist(tmp_path, text=without_reset))

    no_flops = "module pll_ctrl (input wire ref_clk_i, input wire rst_ni, output wire pd_o);\n" \
               "  assign pd_o = ref_clk_i & rst_ni;\nendmodule\n"
    with pytest.raises(CheckError):
        check(netlist(tmp_path, text=no_flops), outputs=("pd_o",))


def test_other_top_module_raises(tmp_path):
    with pytest.raises(CheckError):
        check(netlist(tmp_path), top="pll_core")
