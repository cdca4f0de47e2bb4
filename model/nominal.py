#!/usr/bin/env python3
# Nominal parameter set for the logic bench

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from params import COMPARATORS, load_params, write_params  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Write the logic bench's nominal set from a model bench run at tt.")
    parser.add_argument("--params", required=True, help="model_params_tt.json from the model bench's run folder")
    parser.add_argument("--commit", required=True, help="commit that the model bench ran on")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    # copy the tt set and name its run
    params = load_params(arguments.params)
    if params["corner"] != "tt":
        raise SystemExit(f"nominal: {arguments.params} is from corner {params['corner']}, not tt")

    # the logic bench's tie cases are placed beyond the monitor's measured hysteresis
    monitor = params["monitor"]
    missing = [f"{name}_hysteresis_v" for name in COMPARATORS if f"{name}_hysteresis_v" not in monitor]
    if missing or "trips_v" not in monitor:
        raise SystemExit(f"nominal: {arguments.params} does not carry the monitor's measured hysteresis")
    print("nominal: hysteresis " + ", ".join(f"{name} {monitor[name + '_hysteresis_v'] * 1e3:.1f} mV"
                                             for name in COMPARATORS), flush=True)
    params["source"] = ("Nominal set for the logic bench, made by model/nominal.py from the model bench's parameter file "
                        "at tt (signoff sim signoff/ocotillo.toml model --corner tt, schematic) on commit "
                        f"{arguments.commit}. The bench's own note: {params['source']}")
    write_params(arguments.out, params)
    print(f"nominal: wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    main()
