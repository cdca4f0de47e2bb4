#!/usr/bin/env python3
# Netlist parse check

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["bias", "pfd_tap", "fb_drv", "pfd", "cp", "lpf", "vco", "cml_div2", "cml2cmos", "tspc_div2", "clk_buf", "vcmon", "coil", "pll_core"]


def main():
    root = os.environ.get("PDK_ROOT")
    if not root:
        print("netcheck: PDK_ROOT is not set")
        return 1
    pdk = os.path.join(root, os.environ.get("PDK", "sky130A"))
    library = os.path.join(pdk, "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(library):
        print(f"netcheck: no model library {library}")
        return 1
    lines = ["* Netlist parse check", f".lib {library} tt", ".param vdd=1.8"]
    for cell in CELLS:
        path = os.path.join(ROOT, "ip", f"{cell}.spice")
        if not os.path.isfile(path):
            print(f"netcheck: missing {path}")
            return 1
        lines.append(f".include {path}")
    bank = " ".join(f"b{unit}" for unit in range(40))
    lines += [
        "vdd vdd 0 1.8",
        f"xpll vdd 0 ref core fb cnt {bank} i0 i1 hold pd hi mid lo pll_core",
        ".control", "set num_threads=1", "listing e", "quit", ".endc", ".end",
    ]
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "netcheck.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    problems = [line for line in output.splitlines()
                if "rror" in line or "nable to find definition" in line or "could not find" in line]
    if result.returncode != 0 or problems:
        print("netcheck: ngspice reported problems:")
        print("\n".join(problems[:20]) or output[-2000:])
        return 1
    print(f"netcheck: pll_core and its {len(CELLS) - 1} cells parse with the tt models")
    return 0


if __name__ == "__main__":
    sys.exit(main())
