# Loop model

The loop model in `model/` is a sampled model of the PLL with one step per reference cycle, so the pump's sampling is kept. Its parameters come from transistor decks that the model bench runs at the corner under test, and the control logic's cocotb bench closes its loops around it.

## The step

`Plant.step()` in `model/plant.py` advances the loop from one reference edge to the next. The detector is a tri-state state machine (idle, up, down) driven by the reference edge at the start of the step and by each feedback edge that falls inside it. While up or down is asserted, the pump's measured current at the present vctrl flows into the filter, and when a pulse ends the both-on reset lands the pump's measured offset charge. Where the parameter set holds the pump's charge table, the reset also lands that table's departure from the straight lines through its zero and its ±200 ps ends, interpolated at the pulse's width and vctrl, so a short lock pulse delivers the charge measured for it. The filter (R1 in series with C1, C2 across) is advanced exactly over each interval of constant current (`filter_step`), and the oscillator's cycles are integrated over the same interval from f(band, vctrl, T), so a feedback edge that falls during a pulse already sees the pulse's effect on vctrl. Each feedback edge is found by Newton iteration on that integral.

The oscillator is held as 1/f^2 = band0(vctrl, T) + units x unit(T), which is L times the tank capacitance. Each bank unit is a fraction from 0 to 1 that follows its measured profile after its code changes, with hold low or high. With hold high, the detector is held in reset, vctrl is tied to vmid through the preset switch and C1 charges through R1, and the frequency carries the measured shift under hold. With no reference, each step runs to the model's own next feedback edge with dn held on, so clk_cnt keeps running while the loop falls away.

| Step input | Meaning |
|---|---|
| band | Band code 0 to 39; band b turns on units 0 to b |
| hold | Detector held in reset and vctrl preset to vmid |
| ref_present | Reference edge at the start of the step |
| temp_c | Temperature for this step (the ramps sweep it); the pump, filter and hold-low profile follow it where the set has them at several temperatures |
| icp_code | icp[1:0]; codes 0 to 3 give 0.75 to 1.5 of the code 1 current |

| Step output | Meaning |
|---|---|
| time_s | Start of the step |
| fb_edges_s | Feedback rising edges inside the step |
| phase_error_s | Nearest feedback edge minus the reference edge, positive when fb is late; None without a reference edge |
| vctrl_v, freq_hz | Control voltage and oscillator frequency at the end of the step |
| vc_hi, vc_mid, vc_lo | Comparator outputs with their hysteresis |
| band_settled | No bank unit is still moving |

The constructor also takes `freq_scale`, `freq_offset_hz`, `vctrl_pin_v` and `phase_error_s` (the first feedback edge's offset from the first reference edge).

## Parameters

`model/params.py` reads and checks a parameter file, and the schema is in the docstring of `load_params`. The model bench writes one file a corner (`model_params_CORNER.json` in its run folder). `tests/cases/plan_plant.json` is the plant that the logic bench uses, typed in from the plan by `model/plan_plant.py`, and its `source` key says where each figure comes from. The cases whose outcome rests on the plant run in the model bench on each corner's own file.

| Parameter | Deck of the model bench |
|---|---|
| 1/f^2 against vctrl in band 20 (12 points), bands 0, 13, 26 and 39 at vmid | `osc_points.sp`, one run at the corner's temperature and one each at -40 and 125 C |
| Window ends (vc_lo and vc_hi) and Kvco (pairs 50 mV either side of vc_lo, vmid and vc_hi) in the bands that hold 3.2 GHz, and the ends of the band either side | `osc_points.sp` at the corner's temperature, after the table |
| Up and down current and the both-on offset charge at five control voltages | `pump_charge.sp`: bias, detector and pump, fb 200 ps late, 200 ps early and in phase |
| Charge a cycle against phase error (0, ±10, ±20, ±50, ±100 and ±200 ps) at vc_lo, vmid and vc_hi | `pump_charge.sp` with vctrl held at the point and fb stepped through the errors, six cycles each, read over the last two |
| R1, C1 and C2 in all on vctrl at vc_lo, vmid and vc_hi | `filter_ac.sp`: AC admittance of the filter, idle pump and monitor, with the oscillator's vctrl on a copy of the level |
| Varactor load on vctrl at vc_lo, vmid and vc_hi, added to C2 | `varactor_ramp.sp`: the band nearest 3.2 GHz at the point, tank running, vctrl ramped 20 mV either side and back over 16 ns, read over whole tank cycles |
| Pump table, filter at vmid and hold-low profile at -40 and 125 C | The same decks with their own `.temp` |
| Unit profile with hold high, and the frequency shift under hold | `bank_tank.sp`: one unit switched on with the tank running, frequency against time |
| Unit profile with hold low | `bank_slew.sp`: the switch bias of one unit against time, mapped through the turn-on window (80% to 55% of vdd) |
| Each comparator's hysteresis | `monitor_ramp.sp`: bias and monitor, vctrl ramped at 5 mV/us up and then down through 60 mV either side of vc_lo, vmid and vc_hi |

Each oscillator point is a fresh transient, kicked from the tank's running common mode, and its frequency is read over 2 to 4 ns. The reading was within 0.6 MHz of the frequency after 40 ns at every point tried, a thirtieth of the step between bands (see the note on oscillator settling). The bench fails if a point's last three periods differ from its first three by more than 1 MHz. Window decks are added while a band without Kvco pairs holds 3.2 GHz, or a holding band has an unmeasured neighbour.

The monitor's comparators are read from slow ramps rather than DC sweeps, because ngspice restarts gmin stepping at the sweep points near a trip and loses the comparator's state there. At 5 mV/us the trips are within 0.3 mV of those at 2.5 mV/us. The model takes each comparator's own width, `hysteresis_v` holds the widest, and `trips_v` keeps the measured trips. The thresholds stay at the ratiometric levels.

The hold-low profile comes from a run without the tank, because a tank-running transient over the 2 to 4 us that a unit takes with hold low would cost about 30 minutes of CPU a corner. The oscillator's tank swing speeds the slew up (design review F5), so this profile is slower than the true one, and the ramp figures are optimistic by that much. This is listed in `signoff/pending`.

## Figures

| Figure | How it is found |
|---|---|
| bw_mhz | Closed-loop -3 dB bandwidth of the sampled loop at vc_lo, vmid and vc_hi in every band that holds 3.2 GHz inside the window, the one furthest from the 2 to 5 MHz window's centre on a log scale |
| bw_low_mhz, bw_high_mhz | Lowest and highest of those bandwidths |
| pm_deg | Smallest phase margin over the same points |
| jitter_ps | Integrated jitter from 10 kHz to 40 MHz, worst over vc_lo, vmid and vc_hi, an estimate from .noise and the oscillator's impulse sensitivity with the reference taken as noiseless (`model/noise.py`, `model/jitter.py`), with the oscillator in the band nearest 3.2 GHz at vmid in the corner's table |
| ramp_error_ps, ramp_lock_held | Peak phase error and lock over the two 10 ms ramps across -40 to 125 C, from `tb/run.py` with the corner's parameter file |
| relock_us | Relock after the reference returns, band search included, from `tb/run.py`: the worse of the relock case (the band plan unchanged) and relock_far (the band plan 3% faster, so the full search runs), also printed as relock_near_us and relock_far_us |
| hysteresis_vc_lo_mv, hysteresis_vc_mid_mv, hysteresis_vc_hi_mv | Each comparator's measured hysteresis |
| pump_gain_ratio | Charge slope over ±20 ps against that over ±200 ps, the largest of vc_lo, vmid and vc_hi |
| pump_gain_LABEL_ua, pump_gain_large_LABEL_ua | Small-signal gain and the slope over ±200 ps at each lock point |
| varactor_LABEL_ff | Varactor load with the tank running at each lock point |
| cpu_PART_s | CPU seconds of each part: oscillator, pump, filter, bank and monitor decks, noise decks, and the logic runs |

The open loop is L(z) = Icp Kvco / f0 x sum over k of h(kT) z^-k, where h(t) = (t + (tau_z - tau_p)(1 - exp(-t / tau_p))) / (C1 + C2) is the integral of vctrl after a unit charge, so the sampling and its delay are kept. Icp is the pump's small-signal gain at the point, the least-squares slope of charge against phase error over ±20 ps, because lock pulses are that short and the pump delivers more charge for them than 200 ps pulses suggest (see the note on the pump's small-signal gain).

The loop bench compares the model with two settling runs, a 300 ps and a 30 ps phase step, and prints `step_mismatch_pct`, the worse of the two largest differences between the phase-error tracks, each as a share of its step. The model starts from the settling run's own vctrl and zero-node voltages at its first ref edge, with the loop bench's fitted Kvco, lock voltage and varactor load, a filter deck at the lock voltage, and a charge table from +-10 to +-200 ps at the lock voltage. That table is measured with the settling run's own detector inputs (pfd_tap on both pins, fb's fitted edge and its clk_cnt load), because the model bench's charge decks drive the detector straight from 50 ps ramps, which at ss_hot leaves about 5 fC less charge a cycle at a given pin error (note "Model comparison on a small step").

## Running it

Run the model bench at one corner. It prints the CPU seconds of each part, and `bench_cpu_s` for all of them. Each column below is one `signoff sim` run on the shared machine with `MODEL_BENCH_PROCESSES=2`, before and after the pump gain table, the running varactor load and the blocks at -40 and 125 C. The tt runs after read their unchanged decks back from the deck cache, which has since been removed (note "Model bench under the planted R1 fault"), so those parts, and the whole bench, are summed from the before run's figures and the new decks' own.

| Part | tt before (s of CPU) | tt after (s of CPU) | ff_cold after (s of CPU) | ss_hot after (s of CPU) |
|---|---|---|---|---|
| Oscillator decks (table at three temperatures, one window deck) | 445 | 445 | 334 | 230 |
| Bank decks (step under hold, slew at each temperature) | 366 | 380 | 240 | 298 |
| Pump decks (table at each temperature, gain table) | 336 | 1341 | 853 | 662 |
| Filter and varactor decks | 28 | 239 | 156 | 117 |
| Monitor deck | 6 | 6 | 4 | 4 |
| Noise decks | 185 | 185 | 209 | 125 |
| Ramps and relock cases (`tb/run.py`) | 142 | 171 | 148 | 100 |
| Whole bench | 1508 | 2767 | 1946 | 1536 |
| Load average | 7.2 to 7.5 | 6.4 to 8.6 | 5.3 to 7.6 | 3.5 to 4.8 |

Of the pump decks at tt, the three gain decks took 447 s and the tables at -40 and 125 C 283 and 275 s. At ff_cold (-40 C) and ss_hot (125 C) only the other end's decks are added.

```
signoff sim signoff/ocotillo.toml model --corner ss_hot
```

The bench fails, and says why, if a deck fails, if the noise functions are missing, or if `tb/run.py` cannot run its cases. `MODEL_BENCH_PROCESSES` sets how many ngspice processes it runs side by side (four by default, one of them for the noise decks while they run).
