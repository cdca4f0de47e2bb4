#!/usr/bin/env python3
# Logic bench runner

import argparse
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ["cold_start", "band_search", "cal_fail", "ramp_cold", "ramp_hot", "relock", "relock_far", "relock_far_low",
         "relock_low_edge", "relock_high_edge", "lock_slip", "edge_after_ref", "edge_crossing", "registers"]
RAMPS = ["ramp_cold", "ramp_hot"]


def summary(cases, requested):
    """Top-level figures of the cases that ran, as the model bench reads them."""
    results = {"cases": cases}
    ramps = [cases[name] for name in RAMPS if name in requested]
    if ramps:
        results["ramp_error_ps"] = max(case["peak_phase_error_ps"] for case in ramps)
        results["ramp_lock_held"] = int(all(case["lock_held"] for case in ramps))
    if "relock" in requested:
        results["relock_us"] = cases["relock"]["relock_us"]
    return results


def main():
    parser = argparse.ArgumentParser(description="Run the cocotb cases of pll_ctrl against the loop model.")
    parser.add_argument("--params", required=True, help="loop model parameter file (JSON)")
    parser.add_argument("--cases", default="all", help="comma-separated case names, or all")
    parser.add_argument("--build", required=True, help="build and run folder")
    parser.add_argument("--results", required=True, help="JSON file of figures to write")
    parser.add_argument("--ramp-cycles", type=int, default=1000000, help="reference cycles of each ramp")
    parser.add_argument("--summary", action="store_true", help="print failures and cases as figures")
    args = parser.parse_args()

    requested = CASES if args.cases == "all" else [name.strip() for name in args.cases.split(",") if name.strip()]
    unknown = [name for name in requested if name not in CASES]
    if unknown or not requested:
        sys.exit(f"unknown cases {unknown}; the cases are {', '.join(CASES)}")
    params = Path(args.params).resolve()
    if not params.is_file():
        sys.exit(f"no parameter file {params}")
    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    partial = build / "cases.json"
    if partial.exists():
        partial.unlink()

    # import path for the cocotb module and the model, passed on to the simulator
    sys.path[:0] = [str(ROOT), str(ROOT / "tb")]
    from cocotb_tools.runner import get_runner

    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "tb" / "harness.sv")]
    runner = get_runner("icarus")
    print(f"building pll_ctrl and the harness in {build}", flush=True)
    runner.build(sources=sources, hdl_toplevel="harness", build_dir=build, build_args=["-g2012"],
                 timescale=("1ns", "1fs"), always=True, log_file=build / "build.log")

    print(f"running {', '.join(requested)} with {params}", flush=True)
    started = time.time()
    try:
        runner.test(test_module="test_pll_ctrl", hdl_toplevel="harness", build_dir=build, test_dir=build,
                    testcase=[f"test_{name}" for name in requested], seed=1,
                    extra_env={"LOGIC_PARAMS": str(params), "LOGIC_RESULTS": str(partial),
                               "LOGIC_RAMP_CYCLES": str(args.ramp_cycles)},
                    log_file=build / "sim.log")
    except (SystemExit, Exception) as problem:
        print(f"simulator run ended with: {problem}", flush=True)
    print(f"simulation took {time.time() - started:.0f} s of wall time; log in {build / 'sim.log'}", flush=True)

    cases = json.loads(partial.read_text()) if partial.exists() else {}
    missing = [name for name in requested if name not in cases]
    for name in requested:
        if name in cases:
            figures = cases[name]
            verdict = "pass" if figures["passed"] else "FAIL"
            shown = ", ".join(f"{key} {value}" for key, value in figures.items() if key != "passed")
            print(f"{name}: {verdict} ({shown})", flush=True)
        else:
            print(f"{name}: could not run", flush=True)

    results = summary(cases, [name for name in requested if name in cases and "error" not in cases[name]])
    Path(args.results).write_text(json.dumps(results, indent=1) + "\n")
    if args.summary:
        if args.ramp_cycles != 1000000:
            print(f"note: each ramp ran {args.ramp_cycles} reference cycles, not the 1000000 of 10 ms")
        failures = sum(1 for figures in cases.values() if not figures["passed"]) + len(missing)
        print(f"failures = {failures}")
        print(f"cases = {len(cases)}")
        print(f"cpu_s = {sum(figures['cpu_s'] for figures in cases.values()):.0f}")
    if missing:
        sys.exit(f"cases that could not run: {', '.join(missing)}")


if __name__ == "__main__":
    main()
