#!/usr/bin/env python3
# Reset and output structure of the synthesised logic

import itertools
import json
import re
import sys
from collections import Counter

RESET = "rst_ni"
RESET_ASSERTED = 0
CLOCK = "ref_clk_i"
REGISTERED_OUTPUTS = ("bank_o", "hold_o", "pd_o")

CONSTANTS = {"0": 0, "1": 1}

# Largest reset cone the tracer evaluates
MAX_CONE_CELLS = 64
MAX_CLEARS = 8

# Yosys's fine-grained gates
GATES = {
    "$_BUF_": lambda p: p["A"],
    "$_NOT_": lambda p: 1 - p["A"],
    "$_AND_": lambda p: p["A"] & p["B"],
    "$_NAND_": lambda p: 1 - (p["A"] & p["B"]),
    "$_OR_": lambda p: p["A"] | p["B"],
    "$_NOR_": lambda p: 1 - (p["A"] | p["B"]),
    "$_XOR_": lambda p: p["A"] ^ p["B"],
    "$_XNOR_": lambda p: 1 - (p["A"] ^ p["B"]),
    "$_ANDNOT_": lambda p: p["A"] & (1 - p["B"]),
    "$_ORNOT_": lambda p: p["A"] | (1 - p["B"]),
    "$_MUX_": lambda p: p["B"] if p["S"] else p["A"],
    "$_NMUX_": lambda p: 1 - (p["B"] if p["S"] else p["A"]),
    "$_AOI3_": lambda p: 1 - ((p["A"] & p["B"]) | p["C"]),
    "$_OAI3_": lambda p: 1 - ((p["A"] | p["B"]) & p["C"]),
    "$_AOI4_": lambda p: 1 - ((p["A"] & p["B"]) | (p["C"] & p["D"])),
    "$_OAI4_": lambda p: 1 - ((p["A"] | p["B"]) & (p["C"] | p["D"])),
}
WIRES = ("$_BUF_", "$_NOT_")

# Yosys's fine-grained flops, with the polarity letters after the name
FLOP = re.compile(r"^\$_(DFF|DFFE|DFFSR|DFFSRE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE)_([NP01]+)_$")


class CheckError(Exception):
    pass


class TraceError(Exception):
    pass


class UnresolvedError(TraceError):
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
    module = modules[top]
    if not isinstance(module, dict) or not isinstance(module.get("cells", {}), dict):
        raise CheckError(f"{path}: module {top} is not a netlist")
    return module


def port_bits(module, name, direction):
    port = module.get("ports", {}).get(name)
    if not port or port.get("direction") != direction or not port.get("bits"):
        raise CheckError(f"no {direction} {name}")
    return port["bits"]


def cell_type(cell):
    return cell.get("type", "").lstrip("\\")


def is_flop(cell):
    kind = cell_type(cell)
    return bool(FLOP.match(kind)) or kind in (
        "$dff", "$adff", "$adffe", "$dffe", "$dffsr", "$dffsre", "$aldff", "$aldffe", "$sdff", "$sdffe", "$sdffce")


class Flop:
    """One-bit flop with its clock edge and its asynchronous set and reset pins."""

    def __init__(self, name, cell):
        self.name = name
        kind = cell_type(cell)
        connections = cell.get("connections", {})
        pins = {}
        for pin in ("C", "D", "Q", "E", "R", "S"):
            if pin in connections:
                bits = connections[pin]
                if not isinstance(bits, list) or len(bits) != 1:
                    raise CheckError(f"flop {name} ({kind}) has {len(bits)} bits on {pin}, not one")
                pins[pin] = bits[0]
        match = FLOP.match(kind)
        if not match or not all(pin in pins for pin in ("C", "D", "Q")):
            raise CheckError(f"flop {name} ({kind}) is not a one-bit Yosys flop with C, D and Q")
        family, letters = match.groups()
        if family.startswith("ALDFF"):
            raise CheckError(f"flop {name} ({kind}) has an asynchronous load, which the reset check does not trace")

        self.clock, self.data, self.output = pins["C"], pins["D"], pins["Q"]
        self.rising = letters[0] == "P"
        self.enabled = "E" in pins

        # Map each asynchronous pin to its active level and the value it forces
        self.async_pins = {}
        if family in ("DFF", "DFFE") and len(letters) >= 3:
            self.async_pins["R"] = (int(letters[1] == "P"), int(letters[2]))
        elif family in ("DFFSR", "DFFSRE"):
            self.async_pins["S"] = (int(letters[1] == "P"), 1)
            self.async_pins["R"] = (int(letters[2] == "P"), 0)
        for pin in self.async_pins:
            if pin not in pins:
                raise CheckError(f"flop {name} ({kind}) has no {pin} connection")
        self.async_nets = {pin: pins[pin] for pin in self.async_pins}


class Netlist:
    def __init__(self, module):
        self.module = module
        self.cells = module.get("cells", {})
        self.drivers = {}
        self.multiple = set()
        self.input_ports = {}

        # Index every driven bit
        for name, port in module.get("ports", {}).items():
            if port.get("direction") == "input":
                for index, bit in enumerate(port.get("bits", [])):
                    self.input_ports[bit] = name if len(port["bits"]) == 1 else f"{name}[{index}]"
                    self.add_driver(bit, ("port", name))
        for name, cell in self.cells.items():
            directions = cell.get("port_directions")
            if not isinstance(directions, dict):
                raise CheckError(f"cell {name} ({cell_type(cell)}) has no port directions")
            for pin, direction in directions.items():
                if direction in ("output", "inout"):
                    for bit in cell.get("connections", {}).get(pin, []):
                        self.add_driver(bit, ("cell", name, pin))

        self.names = net_names(module)

    def add_driver(self, bit, driver):
        if isinstance(bit, str):
            return
        if bit in self.drivers:
            self.multiple.add(bit)
        self.drivers[bit] = driver

    def name(self, bit):
        return self.names.get(bit, f"net {bit}")

    def driver(self, bit):
        if bit in self.multiple:
            raise UnresolvedError(f"{self.name(bit)} has more than one driver")
        if bit not in self.drivers:
            raise UnresolvedError(f"{self.name(bit)} has no driver")
        return self.drivers[bit]

    def trace_clock(self, bit):
        """Clock port and inversion count behind a clock pin, through buffers and inverters only."""
        inverted = 0
        seen = set()
        while True:
            if isinstance(bit, str):
                raise UnresolvedError(f"its clock is tied to '{bit}'")
            if bit in seen:
                raise UnresolvedError(f"its clock loops at {self.name(bit)}")
            seen.add(bit)
            driver = self.driver(bit)
            if driver[0] == "port":
                return self.input_ports[bit], inverted
            cell = self.cells[driver[1]]
            kind = cell_type(cell)
            if kind not in WIRES:
                raise UnresolvedError(f"its clock passes through {kind} at {self.name(bit)}")
            inverted ^= kind == "$_NOT_"
            bit = cell["connections"]["A"][0]

    def cone(self, bit):
        """Gates and leaves of the combinational cone behind a bit."""
        gates, leaves = {}, set()
        stack, path = [(bit, False)], set()
        while stack:
            current, leaving = stack.pop()
            if leaving:
                path.discard(current)
                continue
            if isinstance(current, str):
                if current not in CONSTANTS:
                    raise UnresolvedError(f"its reset cone holds the constant '{current}'")
                leaves.add(current)
                continue
            if current in path:
                raise UnresolvedError(f"its reset cone loops through {self.name(current)}")
            if current in gates or current in leaves:
                continue
            driver = self.driver(current)
            if driver[0] == "port":
                leaves.add(current)
                continue
            cell = self.cells[driver[1]]
            kind = cell_type(cell)
            if is_flop(cell):
                if driver[2] != "Q":
                    raise UnresolvedError(f"{self.name(current)} comes from pin {driver[2]} of {kind}")
                leaves.add(current)
                continue
            if kind not in GATES:
                raise UnresolvedError(f"{self.name(current)} comes from {kind}, which the tracer does not know")
            gates[current] = cell
            if len(gates) > MAX_CONE_CELLS:
                raise UnresolvedError(f"its reset cone has more than {MAX_CONE_CELLS} gates")
            path.add(current)
            stack.append((current, True))
            for pin, direction in cell["port_directions"].items():
                if direction == "input":
                    for source in cell["connections"].get(pin, []):
                        stack.append((source, False))
        return gates, leaves

    def evaluate(self, bit, gates, values):
        if isinstance(bit, str):
            return CONSTANTS[bit]
        if bit in values:
            return values[bit]
        cell = gates[bit]
        inputs = {
            pin: self.evaluate(cell["connections"][pin][0], gates, values)
            for pin, direction in cell["port_directions"].items() if direction == "input"
        }
        values[bit] = GATES[cell_type(cell)](inputs)
        return values[bit]


def net_names(module):
    names = {}
    for name, net in module.get("netnames", {}).items():
        bits = net.get("bits", [])
        for index, bit in enumerate(bits):
            label = f"{name}[{index}]" if len(bits) > 1 else name
            if bit not in names or (names[bit].startswith("$") and not name.startswith("$")):
                names[bit] = label
    return names


def domain_name(domain):
    port, rising = domain
    return f"{port} {'rising' if rising else 'falling'}"


def find_synchronisers(flops, domains):
    """Reset synchroniser stages, keyed by flop: (depth, first stage)."""
    by_output = {flop.output: flop for flop in flops.values()}

    # A first stage loads a constant every cycle and resets to the other value
    stages = {}
    for flop in flops.values():
        if flop.enabled or list(flop.async_pins) != ["R"] or flop.data not in CONSTANTS:
            continue
        if CONSTANTS[flop.data] != 1 - flop.async_pins["R"][1]:
            continue
        stages[flop.name] = (1, flop.name)

    # A later stage loads the stage before it on the same edge and the same reset net
    grown = True
    while grown:
        grown = False
        for flop in flops.values():
            previous = by_output.get(flop.data)
            if flop.name in stages or previous is None or previous.name not in stages:
                continue
            if flop.enabled or list(flop.async_pins) != ["R"] or domains.get(flop.name) is None:
                continue
            if domains[flop.name] != domains.get(previous.name):
                continue
            if flop.async_nets != previous.async_nets or flop.async_pins != previous.async_pins:
                continue
            depth, first = stages[previous.name]
            stages[flop.name] = (depth + 1, first)
            grown = True

    # Keep chains of two stages or more
    deep = {first for depth, first in stages.values() if depth >= 2}
    return {name: stage for name, stage in stages.items() if stage[1] in deep}


def check_reset(netlist, flop, pin, reset_bit, synchronisers, flops_by_output, domains):
    """Source of one asynchronous pin, or the fault that it shows."""
    active, _ = flop.async_pins[pin]
    gates, leaves = netlist.cone(flop.async_nets[pin])

    # A pin tied off needs no source
    if all(isinstance(leaf, str) for leaf in leaves):
        if netlist.evaluate(flop.async_nets[pin], gates, {}) != active:
            return None
        raise TraceError(f"has {pin} tied to its active level")

    # Sort the leaves into resets and clears
    resets, clears = [], []
    for leaf in leaves:
        if isinstance(leaf, str):
            continue
        if leaf == reset_bit:
            resets.append(leaf)
            continue
        if leaf in netlist.input_ports:
            raise TraceError(f"is reset from input {netlist.input_ports[leaf]}, not {RESET}")
        source = flops_by_output[leaf]
        if source.name in synchronisers:
            resets.append(leaf)
        else:
            clears.append(leaf)

    own_stage = flop.name in synchronisers
    if len(resets) > 1:
        names = " and ".join(sorted(netlist.name(leaf) for leaf in resets))
        raise TraceError(f"is reset by a gate of {names}")
    if not resets:
        sources = ", ".join(sorted(netlist.name(leaf) for leaf in clears))
        raise TraceError(f"is reset from {sources}, which is no reset synchroniser")
    (source,) = resets

    # Only a synchroniser stage may take a gate, because it releases the result on its own clock
    wires_only = all(cell_type(cell) in WIRES for cell in gates.values())
    if not own_stage and not wires_only:
        raise TraceError(f"is reset by {netlist.name(source)} through a gate")
    if len(clears) > MAX_CLEARS:
        raise UnresolvedError(f"its reset gate has more than {MAX_CLEARS} clears")

    if source == reset_bit:
        if not own_stage:
            raise TraceError(f"takes {RESET} directly")
        asserted = RESET_ASSERTED
    else:
        source_flop = flops_by_output[source]
        depth, _ = synchronisers[source_flop.name]
        if depth < 2:
            raise TraceError(f"takes the first stage {netlist.name(source)} of a reset synchroniser")
        if domains[source_flop.name] != domains[flop.name]:
            raise TraceError(
                f"is reset by {netlist.name(source)} on {domain_name(domains[source_flop.name])}, "
                f"but runs on {domain_name(domains[flop.name])}"
            )
        asserted = source_flop.async_pins["R"][1]

    # Check the source asserts the pin whatever the clears do
    for levels in itertools.product((0, 1), repeat=len(clears)):
        values = dict(zip(clears, levels))
        values[source] = asserted
        if netlist.evaluate(flop.async_nets[pin], gates, values) != active:
            raise TraceError(f"is not reset while {netlist.name(source)} is asserted")
    return source, clears


def check(path, top="pll_ctrl", outputs=REGISTERED_OUTPUTS):
    """Reset sources of every flop, and listed outputs not driven by a flop."""
    module = load_module(path, top)
    reset_bit = port_bits(module, RESET, "input")[0]
    port_bits(module, CLOCK, "input")
    netlist = Netlist(module)

    flops = {}
    for name, cell in netlist.cells.items():
        if is_flop(cell):
            flops[name] = Flop(name, cell)
    if not flops:
        raise CheckError(f"{path}: {top} has no flops")
    flops_by_output = {flop.output: flop for flop in flops.values()}

    def label(flop):
        return netlist.name(flop.output)

    # Find each flop's clock edge
    faults = {}
    domains = {}
    for flop in flops.values():
        try:
            port, inverted = netlist.trace_clock(flop.clock)
        except TraceError as error:
            faults[label(flop)] = f"cannot be traced, {error}"
            continue
        domains[flop.name] = (port, flop.rising != bool(inverted))

    synchronisers = find_synchronisers(flops, domains)

    # Trace every asynchronous pin to its source
    sources = {}
    for flop in flops.values():
        if label(flop) in faults:
            continue
        try:
            traced = [
                check_reset(netlist, flop, pin, reset_bit, synchronisers, flops_by_output, domains)
                for pin in flop.async_pins
            ]
            traced = [found for found in traced if found is not None]
            if not traced:
                raise TraceError("has no asynchronous reset")
            sources[flop.name] = traced
        except UnresolvedError as error:
            faults[label(flop)] = f"cannot be traced, {error}"
        except TraceError as error:
            faults[label(flop)] = str(error)

    # Follow each synchroniser's resets back to the primary reset
    loaded = {flops[name].data for name in synchronisers}
    last_stages = {
        flops[name].output: name
        for name, (depth, _) in synchronisers.items()
        if depth >= 2 and flops[name].output not in loaded
    }
    roots = []
    for output, name in sorted(last_stages.items(), key=lambda item: netlist.name(item[0])):
        chain, current = [], name
        while current is not None and current in sources and current not in chain:
            chain.append(current)
            source = sources[current][0][0]
            current = None if source == reset_bit else flops_by_output[source].name
        if current is not None:
            faults.setdefault(label(flops[name]), f"is a reset synchroniser that does not trace back to {RESET}")
        first = synchronisers[name][1]
        source, clears = sources.get(first, [(None, [])])[0]
        roots.append({
            "output": netlist.name(output),
            "domain": domain_name(domains[name]),
            "source": netlist.name(source) if source is not None else "untraced",
            "clears": sorted(netlist.name(clear) for clear in clears),
        })

    # Every bit of the listed outputs must be a flop's Q
    unregistered = []
    for port in outputs:
        bits = port_bits(module, port, "output")
        for index, bit in enumerate(bits):
            if bit not in flops_by_output:
                unregistered.append(f"{port}[{index}]" if len(bits) > 1 else port)

    return {
        "flops": len(flops),
        "ref_flops": sum(domain[0] == CLOCK for domain in domains.values()),
        "domains": Counter(domain_name(domain) for domain in domains.values()),
        "synchronisers": roots,
        "faults": dict(sorted(faults.items())),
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

    clocks = ", ".join(f"{count} on {name}" for name, count in sorted(found["domains"].items()))
    print(f"netlist check: {found['flops']} flops, {clocks}")
    for synchroniser in found["synchronisers"]:
        clears = ""
        if synchroniser["clears"]:
            clears = f" with a clear from {', '.join(synchroniser['clears'])}"
        print(f"netlist check: reset synchroniser {synchroniser['output']} on {synchroniser['domain']}, "
              f"reset by {synchroniser['source']}{clears}")
    for name, fault in found["faults"].items():
        print(f"netlist check: {name} {fault}", file=sys.stderr)
    for name in found["unregistered"]:
        print(f"netlist check: output {name} does not come from a flop", file=sys.stderr)
    if found["faults"] or found["unregistered"] or found["ref_flops"] == 0 or not found["synchronisers"]:
        print("netlist check: failed", file=sys.stderr)
        sys.exit(1)
    print(f"netlist check: every flop is reset by a synchroniser of its own clock, and "
          f"{', '.join(REGISTERED_OUTPUTS)} come from flops")


if __name__ == "__main__":
    main()
