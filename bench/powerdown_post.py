#!/usr/bin/env python3
# Power-down node levels

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasureError, read_wrdata  # noqa: E402

# instances of the blocks whose nodes are counted, as placed in pll_core
BLOCKS = ("xvco", "xcml", "xc2c", "xbuf", "xvcmon", "xlpf")


def read_levels(path):
    """Map every vector of a wrdata run to its value at the end of the run."""
    data = read_wrdata(path)
    return {name.lower(): float(values[-1]) for name, values in data.items() if name != "time"}


def mid_rail_nodes(levels, blocks=BLOCKS, low=0.2, high=0.8):
    """Internal nodes of the given blocks that sit between low and high fractions of vdd."""
    if "vdd" not in levels:
        raise MeasureError("no vdd level")
    vdd = levels["vdd"]
    if not 1.5 < vdd < 2.0:
        raise MeasureError(f"vdd is {vdd:.3f} V")
    prefixes = tuple(f"xpll.{block}." for block in blocks)
    nodes = {name: value for name, value in levels.items()
             if name.startswith(prefixes) and "#branch" not in name and not name.startswith("i(")}
    if not nodes:
        raise MeasureError("no node of the counted blocks")
    found = sorted((name, value) for name, value in nodes.items() if low * vdd < value < high * vdd)
    return found, len(nodes)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not set to a folder")
    print("powerdown_post: reading the end of the run", flush=True)
    found, total = mid_rail_nodes(read_levels(os.path.join(folder, "powerdown_nodes.txt")))
    for name, value in found:
        print(f"powerdown_post: {name} at {value:.3f} V")
    print(f"powerdown_post: {len(found)} of {total} nodes between 20% and 80% of vdd")
    print(f"pd_mid_nodes = {len(found)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"powerdown_post: {error}", file=sys.stderr)
        sys.exit(1)
