#!/usr/bin/env python3
# Reset and output structure of the synthesised logic

import json
import sys

RESET = "rst_ni"
CLOCK = "ref_clk_i"
REGISTERED_OUTPUTS = ("bank_o", "hold_o", "pd_o")

# Asynchronous reset and set pins of Yosys's flip-flop cells
ASYNC_PINS = ("R", "S", "ARST", "SET", "CLR", "AD")


class CheckError(Exception):
    pass


def load_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise CheckError(f"{path} is not JSON: {error}") from error
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise CheckError(f"{path} has no module {top}")
    return modules[top]


def port_bits(module, name, direction):
    port = module.get("ports", {}).get(name)
    if not port or port.get("direction") != direction or not port.get("bits"):
        raise CheckError(f"no {direction} {name}")
    return port["bits"]


def is_flop(cell):
    kind = cell.get("type", "").lstrip("\\")
    return kind.startswith(("$_DFF", "$_SDFF", "$_ALDFF")) or kind in (
        "$dff", "$adff", "$adffe", "$dffe", "$dffsr", "$dffsre", "$aldff", "$aldffe")


def flop_pins(name, cell):
    connections = cell.get("connections", {})
    clock = connections.get("C", connections.get("CLK"))
    data = connections.get("D")
    output = connections.get("Q")
    if not (clock and data and output) or not (len(clock) == 1 and len(data) == len(output) == 1):
        raise CheckError(f"flop {name} ({cell.get('type')}) is not a one-bit flop with C, D and Q")
    resets = [connections[pin][0] for pin in ASYNC_PINS if pin in connections]
    return clock[0], data[0], output[0], resets


def net_names(module):
    names = {}
    for name, net in module.get("netnames", {}).items():
        bits = net.get("bits", [])
        for index, bit in enumerate(bits):
            label = f"{name}[{index}]" if len(bits) > 1 else name
            if bit not in names or (names[bit].startswith("$") and not name.startswith("$")):
                names[bit] = label
    return names


def check(path, top="pll_ctrl", outputs=REGISTERED_OUTPUTS):
    """Flops that take rst_ni past a reset synchroniser, and listed outputs not driven by a flop."""
    module = load_module(path, top)
    reset = port_bits(module, RESET, "input")[0]
    clock = port_bits(module, CLOCK, "input")[0]
    names = net_names(module)
    cells = module.get("cells", {})

    # Find ref and its inverse
    ref_nets = {clock}
    for cell in cells.values():
        if cell.get("type", "").lstrip("\\") == "$_NOT_" and cell.get("connections", {}).get("A") == [clock]:
            ref_nets.add(cell["connections"]["Y"][0])

    flops = {}
    for name, cell in cells.items():
        if is_flop(cell):
            flops[name] = flop_pins(name, cell)
    if not flops:
        raise CheckError(f"{path}: {top} has no flops")

    # A first stage loads a constant 1 and a second stage loads a first stage on the same clock
    first_stages = {
        output: clock_net
        for clock_net, data, output, resets in flops.values()
        if data == "1" and reset in resets
    }

    direct = []
    ref_flops = 0
    for name, (clock_net, data, output, resets) in flops.items():
        ref_flops += clock_net in ref_nets
        if reset not in resets:
            continue
        if data == "1" or first_stages.get(data) == clock_net:
            continue
        direct.append(names.get(output, name))

    # Every bit of the listed outputs must be a flop's Q
    flop_outputs = {output for _, _, output, _ in flops.values()}
    unregistered = []
    for port in outputs:
        bits = port_bits(module, port, "output")
        for index, bit in enumerate(bits):
            if bit not in flop_outputs:
                unregistered.append(f"{port}[{index}]" if len(bits) > 1 else port)

    return {
        "flops": len(flops),
        "ref_flops": ref_flops,
        "synchronisers": len(first_stages),
        "direct": sorted(direct),
        "unregistered": unregistered,
    }


def main():
    if len(sys.argv) != 2:
        print("usage: netlist_check.py NETLIST.json", file=sys.stderr)
        sys.exit(2)
    try:
        found = check(sys.argv[1])
    except CheckError as error:
        print(f"netlist check: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"netlist check: {found['flops']} flops, {found['ref_flops']} on ref, "
          f"{found['synchronisers']} reset synchronisers on {RESET}")
    for name in found["direct"]:
        print(f"netlist check: {name} takes {RESET} directly", file=sys.stderr)
    for name in found["unregistered"]:
        print(f"netlist check: output {name} does not come from a flop", file=sys.stderr)
    if found["direct"] or found["unregistered"] or found["ref_flops"] == 0 or found["synchronisers"] == 0:
        print("netlist check: failed", file=sys.stderr)
        sys.exit(1)
    print(f"netlist check: only reset synchronisers take {RESET}, and {', '.join(REGISTERED_OUTPUTS)} "
          "come from flops")


if __name__ == "__main__":
    main()
