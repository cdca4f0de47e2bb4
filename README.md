# ocotillo-clock

ocotillo-clock is the core clock generator of a SKY130 system on chip. It is an integer-N charge-pump PLL that
multiplies a 100 MHz reference by 32 in a 3.2 GHz LC oscillator and delivers an 800 MHz core clock, from 1.8 V
(1.71 to 1.89 V) over -40 to 125 C. Its charge pump is the zero-offset design: the up and down switches are
symmetric-load current-steering cells, and a self-biased replica with a small amplifier holds the two currents
equal across the control range, so the loop locks with near-zero static phase error and no trim.

```
 ref 100M ──►┌─────┐ up,upb ┌──────┐ vctrl ┌─────┐        ┌────────────────┐
             │ pfd │───────►│  cp  │──────►│ lpf │───┬───►│ vco  + coil    │── 3.2G diff
 fb  100M ──►└─────┘ dn,dnb └──────┘       └─────┘   │    │ bank[39:0]     │
    ▲                          ▲ icp[1:0]            │    └────────────────┘
    │                          │                     ▼           │
    │                     ┌──────┐  vmid       ┌────────┐        ▼
    │                     │ bias │───────────► │ vcmon  │   cml_div2 ─► cml2cmos ─► 1.6G
    │                     └──────┘ ib_...      └────────┘                              │
    │                                  vc_hi, vc_mid, vc_lo                  tspc_div2 (x1)
    │                                                                              │ 800M
    │       tspc_div2 x3 (400M, 200M, 100M) ◄────────────────────────────────────┤
    │                 │                                               clk_buf ─► clk_core
    └─────────────────┤ fb                                            (duty corrector)
                      └─► tspc_div2 (x1) ─► clk_cnt 50M ─► control logic
```

Every analog block is a hand-written SPICE subcircuit on the SKY130 PDK in `ip/`, and `ip/pll_core.spice` wires
them together. The coil is a pi model (`ip/coil.spice`) outside every drawn block.

## Results

All figures come from the schematic (hand-written netlists with estimated wire loads), simulated by the benches of
`signoff/ocotillo.toml` in one whole `signoff run` at the three locked corners (the CI run of commit 1ac87bc in a
fresh clone), with 8 fixed-seed mismatch samples where the row asks for them. `doc/results.md` (made by `doc/results.py` from that run) gives every row at every
corner. The rows of the loop model, the control logic and its flow are not built yet and are listed in
`signoff/pending`.

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| Lowest / highest frequency in the window (GHz) | 2.878 / 3.482 | 2.732 / 3.348 | 3.011 / 3.584 | 3.12 / 3.28 covered | osc bench |
| Worst overlap of adjacent bands (%) | 63.8 | 46.1 | 74.4 | at least 30 | osc bench |
| Static phase error, worst of 8 mismatch samples (ps) | 22.5 | 22.1 | 29.0 | at most 30 | pump bench |
| Reference spur, worst of 8 samples (dBc) | -68.7 | -71.0 | -63.3 | at most -40 | pump bench |
| Core clock duty, worst of 8 samples (%) | 50.93 | 51.09 | 50.94 | 47.5 to 52.5 | clkdiv bench |
| Loop locked after a 300 ps step | yes | yes | yes | locked | loop bench, both runs |
| Settled phase error at the detector inputs (ps) | -15.9 | -31.0 | -11.4 | | loop bench, settling run |
| Settling of the 300 ps step to within 15 ps (us) | 0.58 | 0.69 | 0.49 | | loop bench, settling run |
| Phase error after ten transistor cycles (ps, from 300) | 82 | 108 | 47 | | loop bench, ten cycles |
| Power of the loop and core clock buffer (mW) | 15.95 | 13.76 | 19.22 | at most 35 at tt | loop bench, ten cycles |

The loop is judged at every corner by two runs, because the whole transistor loop took 40 to 51 minutes of CPU a
corner and the specification allows one run to take at most 30. Both start from the band and control voltage that
the bench's own oscillator runs predict, with the reference leading the first feedback edge by 300 ps. The settling
run has the detector, pump, filter, bias and monitor on transistors and the oscillator and dividers as a phase
integrator fitted at that corner: its gain and lock voltage from the oscillator runs, its feedback edge from the
transistor divider's edge, and the varactor load on vctrl as measured with the tank running. It runs 1.2 us, and
locks when every phase error stays within 50 ps over the last 30 reference cycles. Ten reference cycles on every
transistor (about 500 MOSFETs) then must show ten feedback edges for ten reference edges and a correction of the
right sign, and they give the power. Over those ten cycles the settling run stays within 15 to 27 ps of the
transistors. The row `locked` is 1 only when both runs pass.

The figures in the table above predate the repair of the detector inputs (finding F1). The detector now sees
both clocks through the same buffer (pfd_tap) hung on the ref and fb pins, and the fb pin has its own driver
(fb_drv), so the static phase error is measured at the pins. The pump bench feeds fb through a real divider and
those drivers, and ref through 50 ohm with 50 ps edges, which is the reference that every figure assumes. The
static phase error row is judged on the pump bench, as the specification sets.

The whole transistor run is kept as `make loop-whole CORNER=tt`. Run alone on commit 1ac87bc, it took 3045 s of CPU
at tt and locked with a settled phase error of -19.7 ps, 0.50 us to settle and 15.9 mW, against -15.9 ps and 0.58
us from the settling run. It settled at vctrl 0.806 V, where the oscillator runs had predicted 0.768 V, which fits
the slightly slower correction of the ten transistor cycles against the settling run. The first sign-off run of the
transistor loop, on the same block netlists, recorded -33.9 ps and 0.63 us at ss_hot and -12.6 ps and 0.47 us at
ff_cold for the whole run. Those two corners were not run whole again. After the repair of the detector inputs the whole run at tt took 4099 s of CPU beside other
runs, locked, and settled at -3.6 ps with vctrl at 0.806 V, 0.44 us after the step, at 16.0 mW.

The CI run of commit 1ac87bc, in a fresh clone with an empty HOME, took 33 minutes on 8 cores and 219 minutes of
CPU. Sign-off started the loop bench last, after the oscillator, pump and divider benches, so the loop's
independent runs at each corner go side by side in pairs on the cores that are free by then. The time of each run
below is its wall time in that run, where every run but the loop's held one core.

| Bench | Runs | Time a run (s) |
|---|---|---|
| loop | 3 | 516 (736 to 859 s of CPU on two processes) |
| osc | 3 | 513 |
| pump | 24 | 216 |
| clkdiv | 24 | 175 |
| bank | 3 | 9 |

## Running it

The project needs the `signoff` command, ngspice 45 and the SKY130 PDK under `$PDK_ROOT`, as on the chip design
machine. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

Set up the Python packages and run the measurement tests:

```
python3 -m pip install -r requirements.txt && make test
```

Run the loop bench at the typical corner (about 14 minutes of CPU, 9 minutes on two cores):

```
make loop CORNER=tt
```

| Target | What it runs |
|---|---|
| `make build` | Parses every netlist with the PDK models |
| `make test` | pytest for the measurement code in `bench/` |
| `make sim BENCH=osc CORNER=ss_hot` | One bench at one corner (`osc`, `pump`, `clkdiv`, `loop`) |
| `make loop-whole CORNER=tt` | The whole transistor loop until the step has settled, about 50 minutes of CPU |
| `make signoff` | `signoff run signoff/ocotillo.toml`, every bench at every corner |
| `make plots` | The plots in `doc/plots/` from the runs left in `build/` |

`.ci/run` installs what it uses, builds, runs the tests and the whole sign-off, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block, the coil model and pll_core |
| bench/ | ngspice decks and the scripts that measure and print figures |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review table, design notes and plots |
| tests/ | pytest for the measurement code |
