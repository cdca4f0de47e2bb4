Design review
=============

The plan was reviewed before design by reading and calculation only, with the reviewers given the requirements and
the plan and nothing else. Each finding below was shown with a failing case, and the plan carries its fix. The last
column names the run that covers it, or the pending key of the part that will cover it once built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band search by counting clk_cnt over 32 to 512 reference cycles cannot resolve one band (0.77%), so cold
       start at tt keeps a wrong MSB and ends in cal_fail.
     - serious
     - Closed-loop search: each bit applies the trial code under hold, waits 1 us, releases from vmid for 1 us and
       reads vc_mid. Counting is kept for lock detection. band_track centres a search that ends one unit off.
     - Logic bench cases cold_start and band_search (50 start phases with the band plan scaled 0.93 to 1.07,
       ties in both orders), closed around the model.
   * - R2
     - Closed-loop bandwidth is 1.46 fc, not 1.25 fc, and a band-indexed icp table raised the gain at ff_cold,
       giving 5.4 to 5.9 MHz.
     - serious
     - No band-indexed icp table. Icp 440 uA, C1 16 pF, C2 0.8 pF, R1 17.6 kohm, 3.1 MHz nominal.
     - Model rows bandwidth and phase_margin at every corner, judged at vc_lo, vmid and vc_hi in each band
       that holds 3.2 GHz.
   * - R3
     - The varactor's C-V slope shifts about 0.11 V at ss and ff, so Kvco at the window ends falls to about half
       its mean, giving 50.5 deg at ff_cold and 1.76 MHz at ss_hot.
     - serious
     - Distributed-bias varactor slices, Kvco at the window ends within 0.85 to 1.15 of the middle value.
     - osc bench prints kvco_ratio_min and kvco_ratio_max at every corner.
   * - R4
     - A binary bank toggles several units on a carry, and their switching overlaps by about 250 ns, so a step
       such as 15 to 16 gives a 368 MHz excursion.
     - serious
     - Thermometer bank of 40 units, decoded from band[5:0] in the logic, so a tracking step toggles one unit.
     - vco has 40 thermometer units. Model ramp rows, fed by the one-unit step measured in the model bench.
   * - R5
     - A 0.3 us gate RC does not ramp the capacitance, because a switch moves its capacitance within about 0.15 V
       of overdrive. A one-unit step is abrupt, 590 ps at ss_hot against 500 ps.
     - serious
     - Each unit's gate is driven by a current-limited slew, so its capacitance moves over at least 1 us.
     - vco slew drivers. Model ramp_phase_error at every corner, fed by the measured step.
   * - R6
     - A TSPC divide-by-2 has one stage more on its rising edge, 25 to 36 ps at tt and up to 91 ps at ss, against
       31 ps for the whole duty row.
     - serious
     - Duty-cycle corrector in clk_buf, an integrator of clk_core against VDD/2 that sets the first inverter's
       bias.
     - clkdiv bench, 8 mismatch samples at every corner.
   * - R7
     - At ss_hot the MIM unit is 16% larger and the varactor span 5% smaller, so a 19 fF unit gives 28.3% overlap.
     - serious
     - Units of about 15 fF, 40 of them, about 40% overlap at ss_hot.
     - osc bench row band_overlap at every corner.
   * - R8
     - Relock needs at least 30 us because lock_detect waited 8 windows of 256 cycles.
     - moderate
     - Lock after 2 windows of 128 cycles. Relock stays a stretch row.
     - Model relock_us at every corner; logic bench relock case.
   * - R9
     - Pump switches, varactors and vcmon add 0.15 to 0.45 pF on vctrl that C2 left out, so phase margin at
       ff_cold fell to 54 to 56 deg.
     - moderate
     - C2 is 0.8 pF in all on vctrl. The drawn MIM is C2 less the measured parasitic.
     - replica bench prints cp_vcmon_load_pf (AC at 1 MHz); lpf was sized from the pump bench's earlier
       cvctrl_pf, which read about 30% low, and is not yet checked against the new figure.
   * - R10
     - The loop bench repeated the model run and left too little time for 400,000 points of the transistor loop.
     - moderate
     - The loop bench measures only the lock point and its own runs, and records their CPU time.
     - loop bench prints cycles_cpu_s, settling_cpu_s and bench_cpu_s, recorded in the README.

A second review of the plan and the specification, again by reading only, added four cases.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The search applies a trial code under hold for 1 us, but a slew-limited unit may take longer than that to
       move. Going from trial 32 to trial 16 leaves about 26 units still on when vc_mid is read, so code 16 reads
       as too slow and the search ends about 95 MHz fast.
     - serious
     - The vco's slew limiter is bypassed while hold is high (a boost current into the shared slew bias), and kept
       for tracking steps with hold low.
     - bank bench rows bank_hold_settle (at most 0.5 us with hold high) and bank_track_window (at least 1 us with
       hold low) at every corner. The model takes the unit's settling from its own bank decks.
   * - S2
     - A window of 128 reference cycles resolves 50 MHz at the oscillator, so a loop pinned at a rail and slipping
       about one cycle a window (25 MHz slow) never shows a count difference of 2 and stays reported as locked.
     - serious
     - Once locked, lock_detect carries the count difference across windows and drops lock when it has moved by 2.
     - Logic bench case lock_slip.
   * - S3
     - The lock status, the sequencer and the registers are clocked by ref, so when ref stops the status stays
       locked for the whole outage while vctrl falls to ground.
     - serious
     - A watchdog clocked by clk_cnt clears the lock status asynchronously when ref stops toggling for a few cycles.
     - Logic bench case relock, with the status checked during the outage.
   * - S4
     - The drawn detector and pump are judged alone, while the pump and loop benches use the schematics, so a
       40 ps up and down pulse difference from unequal wiring passes every row and adds 40 ps of static phase error.
     - serious
     - The pump bench and the closed-loop deck run with both extracted netlists substituted together at every corner.
     - Pending ``layout_in_loop``.

The first transistor loop was reviewed in the same way, and its CI run was repeated in a fresh clone. One short
transient of three tspc_div2 stages and the detector was run at each corner to size the first finding.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The detector's fb input is driven by the last divider's small output inverter, which also clocks the
       clk_cnt stage and carries the fb wire, so fb reaches the detector with 67 to 86 ps edges against about 30 ps
       on ref. The loop settles with fb early by 9.5 to 22.6 ps more than the pump bench shows, because that bench
       feeds both inputs through equal 500 ohm sources.
     - serious
     - ref and fb each reach the detector through the same buffer (pfd_tap) hung on the pin, and the fb pin has its
       own driver (fb_drv) for the clk_cnt stage and the wire. The pump bench feeds fb through a real tspc_div2 and
       those drivers, with ref through 50 ohm and 50 ps edges. The nominal error still runs from about +7 ps at
       vc_lo to -20 ps at vc_hi (design note on the detector input match).
     - pump bench static_phase_error at every corner with 8 samples; the whole transistor run at tt settles at
       -3.6 ps (was -19.7 ps); pending ``detector_input_match`` for the 5 ps nominal aim.
   * - F2
     - At ss_hot and vc_hi the pump's PMOS source sits in triode, 313 mV across it against a Vdsat of 320 mV.
     - moderate
     - Pump switches 1.5 times wider, which leaves the source 32 mV above Vdsat there (design note on the pump
       source headroom). Doubling them left about 25 fC a cycle on vctrl at vc_lo and was withdrawn.
     - Up and down current against vctrl in the model bench's pump deck at every corner; bandwidth row.
   * - F3
     - The pump reference amplifier in bias has an 18 mV offset at ss_hot, so Icp falls 3.7% beyond the
       ratiometric change.
     - moderate
     - New input pair, loads and pass device: the offset is -0.3, -0.6 and +0.4 mV at tt, ss_hot and ff_cold
       (design note on the bias reference offset).
     - Model bench pump deck (icp_vmid_ua) and bandwidth row at every corner.
   * - F4
     - The bank was listed as running about 20 MHz (1.5 bands) faster with hold high than with hold low, which
       could bias a search bit by one band.
     - serious
     - Measured with the tank running, the shift is at most 0.011 band at the three corners and the off units'
       switch bias stays at vdd, so the bank was left as it is (design note on the bank frequency under hold).
     - bank bench row bank_hold_shift (at most 0.25 band) at every corner; logic bench band_search case over 50
       start phases with the band plan scaled 0.93 to 1.07.
   * - F5
     - The bank bench ran the units without the tank swing, so its track window is optimistic for the ramp.
     - moderate
     - The bank bench runs the hold shift and a one-unit step with the tank running. The track window and the
       model's hold-low unit profile still come from runs with the tank stopped, because a tank-running slew of 2
       to 4 us costs about 30 minutes of CPU a corner.
     - Model ramp_phase_error and ramp_lock_held at every corner; pending ``model_track_without_tank``.
   * - F6
     - The pump's replica loop had 6.3 pF of gate on vbpc beside 1.8 pF of MIM, and neither its stability nor its
       recovery from power-down had been simulated. Simulated, it rang at about 45 MHz with 81 to 104% overshoot.
     - moderate
     - A 1 pF Miller capacitor with about 1 kohm from rep to vbpc (design note on the replica loop compensation).
       Overshoot is now 0.13 to 1.5%, and vbpc recovers within 0.47 to 0.58 us of pd falling.
     - replica bench rows replica_overshoot (at most 25%) and replica_pd_recovery (at most 2 us) at every corner.
   * - F7
     - Only bias had a pd input, so with pd high the core drew 1.17 mA at tt and nodes such as the mid node of
       cml2cmos and the input bias of clk_buf floated near a threshold.
     - moderate
     - pd ports on vco, cml2cmos and clk_buf with ties on their floating nodes. vcmon, tspc_div2, the bias ladder
       and the pump's tail and dump nodes are still untied.
     - powerdown bench row powerdown_current (at most 100 uA) at every corner, with pd_mid_nodes printed; pending
       ``powerdown_floating_nodes``.
   * - F8
     - The whole transistor loop took 40 to 51 minutes of CPU a corner in a whole sign-off run, over the 30
       minutes that one run a corner may take, and at ff_cold it passed the bench's 60-minute limit, so
       lock_corners gave no value.
     - serious
     - Two runs in the loop bench: a settling run with the oscillator and dividers as a phase integrator fitted at
       the corner, and ten reference cycles on every transistor from the same lock point. The whole run is kept as
       ``make loop-whole``.
     - loop bench at every corner (lock_typical, lock_corners, power); CI time in the README.

The revised plan (detector inputs, control logic, model, benches and layout) was reviewed once more by reading and
calculation, with two throwaway models of the sampled loop and of one band-search bit.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - In lock every clk_cnt edge falls at the same point of the ref cycle, so a watchdog that samples ref with
       clk_cnt sees no toggle and clears lock 160 ns after every lock.
     - serious
     - ref advances a 2-bit Gray count in its own domain, and the watchdog on clk_cnt fires when that count, seen
       through a synchroniser, has not moved for 8 cycles.
     - logic bench cases edge_after_ref and relock; the planted watchdog fault.
   * - G2
     - Ten transistor cycles started in lock read only part of their starting error, so a settled error cannot be
       read from them, and a -34 ps error could pass a 30 ps row.
     - moderate
     - The ten cycles show the edge count, the sign of the correction and the power only. The static phase error
       comes from the pump bench, and the whole transistor run records the loop's own settled error.
     - loop bench figures cycles_count_ok and cycles_correction_ok; pump bench static_phase_error; whole run at tt.
   * - G3
     - The benches summed to 291 CPU minutes before the faults, which rerun a fault's row at every corner, so CI
       would take about 70 minutes.
     - moderate
     - Pump lock points start at the measured balance point, and the model bench runs its decks side by side.
       The pump bench still takes about 3.5 minutes of CPU a sample and the model bench about 22 a corner.
     - CI wall time and each bench's time in the README; pending ``pump_bench_runtime``.
   * - G4
     - A full relock search with two lock windows takes 14.56 us, and at ss_hot some targets need a tracking step
       first, over the 15 us stretch row.
     - moderate, stretch row
     - Relock first searches band - 2 to band + 1 around the held band and falls back to the full search at an
       edge, and the first lock window starts at release.
     - Model relock_us at every corner; logic bench cases relock and relock_far.
   * - G5
     - A model stepped once a reference cycle makes no fb or clk_cnt edges while ref is stopped, so the watchdog
       never counts.
     - moderate
     - With no reference the model steps on its own feedback edges with dn held on.
     - logic bench relock case, with the lock status checked during the outage.
   * - G6
     - A hold-shift row on a bank bench without the tank reads near zero whether or not the off units sag.
     - moderate
     - The bank bench runs the oscillator with its coil and the first divider, hold high against hold low.
     - bank bench row bank_hold_shift.

The landed logic, model and drawn detector and pump were reviewed by reading each netlist and script, with short
runs: open-loop charge decks at each lock point on the schematic and on the extraction, the model's own filter,
pump and varactor decks at three corners, the logic bench with nine mutations of the RTL, DRC and LVS of four
patched pump layouts, and OpenSTA on the routed logic with each slow Liberty of the kit. A row marked open names
the part of the project that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Above vmid the dn switch that is on acts as a follower and tailn sits near 0.85 V, so at the dn and dnb
       crossing neither switch conducts and tailn's capacitance supplies the current. The nominal static phase
       error runs from +5 ps at vc_lo to -22 ps at vc_hi, and a mismatch sample at ss_hot reaches 34.8 ps.
     - serious
     - A longer reset through two inverters, low-threshold dn switches and replica, the window recentred with the
       up driver's pull-ups, and a short strapped tailn in the drawing.
     - Pump bench static_phase_error met at every corner with 8 samples on the redrawn pump (worst 22.1, 24.5 and
       24.4 ps) and the row pump_window_spread, in the CI run of commit a793bde. The spread is 23.0, 15.7 and 34.2 ps against 10 (pending
       ``ocotillo:spec:pump_window_spread``). The longer reset and low-threshold dn pair made it wider and are not
       kept (note "Pump handover and the detector's reset"); the low-threshold dn pair is kept in the redrawn pump.
   * - H2
     - The extracted pump overshoots to about 690 uA in the first 0.4 ns of a pulse, so the charge slope at the
       lock pulse is 40% above the slope over +-200 ps that the model uses, and the true bandwidth is 5.2 MHz at
       tt and 5.5 MHz at ff_cold.
     - serious
     - Remove the overshoot at the tail nodes, and let the model take the slope at the lock pulse from a charge
       table over +-10 to +-200 ps.
     - Model rows bandwidth and phase_margin from the slope over +-20 ps, met after R1 and C1 were recentred (2.30
       to 4.11 MHz, 59.6 deg or more), and the row pump_gain_ratio (1.327 to 1.371 against 1.1, pending
       ``ocotillo:spec:pump_gain_ratio``), in the CI run of commit a793bde. The overshoot is not removed at its source.
   * - H3
     - The model comparison runs a parameter set built for it and a 300 ps step, and cannot tell plants of 520
       and 729 uA apart.
     - serious
     - Compare the model built from the corner's own parameter file, on a 30 ps step as well.
     - open: the comparison still uses its own parameter set and the 300 ps step (pending
       ``model_small_step_comparison``); a 30 ps step at tt read 38.7%.
   * - H4
     - The wells of varactor slices 5 and 6 fall to about 0 V when vctrl is below 0.65 V, while slice 6's gate
       sits at vdd plus the swing, 2.28 V across thin oxide at ff_cold.
     - serious
     - Hold vw at 0.4 V or more, or bias the gate from a lower tap.
     - open: a row of the project's own for the largest oxide voltage in the oscillator.
   * - H5
     - The divider bench drives cml_div2 with 1.2 V about 0.9 V, stronger and higher than the tank gives.
     - serious
     - Drive the divider chain from the oscillator and coil themselves.
     - open: clkdiv bench duty_pct with the tank's own drive.
   * - H6
     - Every ref-domain flop takes raw rst_ni, so a release inside the first edge's recovery window can leave
       the one-hot state all zero and the loop idle until enable is toggled.
     - serious
     - A reset synchroniser in the ref domain, timed by the SDC with a false path only into it.
     - Logic bench reset test (rst_ni released at seven points of the ref cycle) and the netlist check in ``make lint``, in the CI runs of commits fe1169b and 23d9f92.
   * - H7
     - bank_o, hold_o and pd_o are decodes, so a band step can pass through 0 or 31 for a moment and a state
       change can glitch hold.
     - serious
     - Drive them from flops, the bank as a registered thermometer code that moves one unit a step.
     - Netlist check in ``make lint``, and the logic bench's checks of one bank unit a step and hold only in a search, in the CI runs of commits fe1169b and 23d9f92.
   * - H8
     - Five slips of the RTL pass every case of the logic bench, and tie pairs sit inside the comparator's
       hysteresis.
     - serious
     - Assert the mechanisms (relock bits and time, band held from search to lock, no early lock), add the
       cal_fail scales 0.915 and 1.1125, an fb edge crossing ref and ties beyond the hysteresis, and keep the
       slips as patches.
     - Logic bench in the CI runs of commits fe1169b and 23d9f92. The five slips are planted faults of sign-off on
       the logic bench since commit 52cdc68 (K11). The tie pairs do not always split (pending ``logic_tie_split``).
   * - H9
     - At ss, 1.60 V and -40 C the routed logic has -1.32 ns of setup slack on the window arithmetic.
     - serious
     - Time the slow corner at both temperatures and pipeline the window arithmetic.
     - Flow bench rows setup_slack_slow and hold_slack_slow from both slow Liberty files, in the CI runs of commits fe1169b and 23d9f92.
   * - H10
     - The pump drawing puts 38 fF on tailn, orders its tracks by name so vctrl runs beside vbpc, breaks the
       ABBA order at tap rooms and has no guard ring.
     - serious
     - Switch pairs over their tails, every track set by hand with shields, taps at the row ends, rings, and the
       centroids asserted.
     - cp.toml's row at every corner (1.07, 1.80 and 3.04 fC) in the CI run of commit a793bde, 3.06 fC at the slow, cold crossing by
       hand, the centroid assertion in ``layout/cp.py`` and the planted fault cp_replica_tail_unit.
   * - H11
     - The model takes the varactor load with the tank stopped, about 2 deg of phase margin pessimistic.
     - moderate
     - Take the load from the running-tank ramp.
     - Model phase_margin with the running tank's load, in the CI run of commit a793bde; the load moved it by 0.4 deg.
   * - H12
     - The temperature ramp moves only the oscillator.
     - moderate
     - Run the pump, filter and bank-slew decks at -40 and 125 C too.
     - Model ramp rows with the pump, filter and slew decks at -40 and 125 C, in the CI run of commit a793bde.
   * - H13
     - The relock row reports only the narrow search, while the full-search fallback took 19.68 us.
     - moderate, stretch row
     - Report the worse of the two.
     - Model relock_us, the worse of relock and relock_far, in the CI runs of commits fe1169b and 23d9f92.
   * - H14
     - The model's oscillator points are read 2 to 4 ns after start while a band drifts a third of a band over
       the next 45 ns, and the comparator hysteresis is typed as 10 mV against 30 to 35 mV measured.
     - moderate
     - Read after the amplitude settles and measure the hysteresis.
     - The model bench's settling check on every oscillator point and its measured hysteresis, in the CI runs of commits fe1169b and 23d9f92. The 6.4 MHz drift was not seen (0.22 to 0.58 MHz at four points), and the hysteresis measures 9.2 to 10.6 mV.
   * - H15
     - Neither Gray bus has a skew bound, and vcmon and the bias ladder float in power-down.
     - moderate
     - set_max_delay -datapath_only of one source period into the first synchroniser stages, and pd ties in
       vcmon and the ladder.
     - The Gray bounds in the flow bench, in the CI runs of commits fe1169b and 23d9f92. The power-down ties are open: powerdown bench pd_mid_nodes (pending ``powerdown_floating_nodes``).
   * - H16
     - The pump bench leaves vctrl without the varactor load, the cp bench's settled pulses cannot see the
       handover gap, and the layout pictures are stale.
     - moderate
     - Load the pump bench as the loop does, drive the cp bench from the detector, regenerate the pictures.
     - The charge bench on the drawn detector and the skew bench under the drawn pump, own rows in the CI run of commit a793bde (both
       missed and pending), and the labelled pictures in doc/plots. The pump bench with the oscillator on vctrl
       doubled its CPU and is not kept (pending ``pump_vctrl_load``).
   * - H17
     - CI took 132 minutes, because the loop and model benches started last.
     - serious
     - Reorder the locked rows and cut each bench's CPU.
     - CI wall and CPU time in the README, from the CI run of commit 2bc9e54: 48.8 minutes and 219.4 minutes of CPU on a
       machine with 8 AMD EPYC cores, inside the 60 and the 240, with half as many of the core's runs as cores at once
       and the pump table from held decks, and 45.2 and 215.3 in a repeat on commit 4c43a2a (69.6 and 504.5 on
       commit a793bde on the earlier machine; the note on CI time).

The sign-off's own figures were reviewed next, by reading each bench, the sign-off configuration and the
documents against the run folders of one CI run. The findings on the sign-off's figures follow.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The model bench kept each deck's results in the build folder, which sign-off copies into each planted
       fault's copy, so under the R1 fault 14 of its 15 decks were read back from the clean run and only the
       filter deck was simulated.
     - serious
     - No stored deck results. Every deck of every bench is simulated in its own run.
     - The R1 fault's rerun of the model bench at every corner, every deck simulated, in the CI run of commit
       e295f64.
   * - K2
     - CI met its 240 minutes of CPU (219.4) only by reading those stored results back.
     - serious
     - ``ci_time`` back in pending until met with every deck simulated. KLU in the decks that hold no
       oscillator.
     - CI wall and CPU time of the CI run of commit e295f64, in the README and the note on CI time.
   * - K3
     - The logic bench ran on a parameter file that the model bench wrote 86 commits earlier (R1 17.66 kohm,
       C1 16.03 pF, no charge table), so its rows judged a loop that no longer exists.
     - serious
     - The cases that the plant sets (cold start, band search, calibration failure, both ramps and both relock
       cases) run in the model bench on each corner's own parameters, with the own row
       ``model_logic_failures``. The logic bench runs on a plant typed in from the plan, and a test fails when a
       committed plant's R1 or C1 differs from ``ip/lpf.spice`` by over 3%.
     - Row ``model_logic_failures`` at every corner and the logic bench's rows, in the CI run of commit e295f64;
       ``tests/test_plant_filter.py``.
   * - K4
     - ``doc/results.py`` read the run folders and took the worst over every sample folder, the nominal run
       included, so the datasheet gave the window spread as 30.03, 24.85 and 42.72 ps where sign-off judged
       23.0, 15.7 and 34.2 ps.
     - serious
     - The tables take each row's figure and verdict from sign-off's ``values.csv`` and ``report.json`` only.
     - The README's, datasheet's and results tables, written from the CI run of commit e295f64.
   * - K5
     - ``pump_gain_ratio`` had only its upper bound, so a pump whose small-signal gain falls to half its tail
       current at vc_lo passed.
     - serious
     - Lower bound of 0.9 beside the 1.1, with the bench printing the lowest and the highest ratio of the three
       lock points under the row's figure.
     - Row ``pump_gain_ratio`` at every corner in the CI run of commit e295f64; ``tests/test_model_gain.py``.

The same review read the model comparison, the logic bench's planted slips, the flow and the README. Its findings
follow. K6, K7 and K10 are the pump's, and are still open.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K8
     - While hold was high in the settling run, vcmon's preset pulled vctrl 82 mV below the lock voltage, so the
       transistor run started off lock and the model on it. A 30 ps step read 38.7% at tt.
     - serious
     - The model starts from the settling run's own vctrl and zero node at its first ref edge.
     - Row ``model_agreement`` at every corner in the CI run of commit 849d1bc; ``tests/test_loop.py``.
   * - K9
     - The comparison model took the pump's 200 ps figure, not a charge table, and the stop rule ended while the
       zero node still moved 2.3 fC a cycle.
     - serious
     - A charge table from -200 to +200 ps at the lock voltage, taken with the settling run's own detector
       inputs, because the model bench's decks drive the detector from 50 ps ramps and leave 5 fC less a cycle at
       ss_hot (pending ``model_detector_inputs``). C1's charge a cycle joins the stop rule.
       ``step_mismatch_pct`` is the worse of a 300 ps and a 30 ps step.
     - Row ``model_agreement`` at every corner in the CI run of commit 849d1bc; note "Model comparison on a
       small step".
   * - K11
     - The logic's five slips ran through the project's own patch runner, the relock's fallback from the
       window's bottom code had no case, and the plant's comparators ignored the measured trips.
     - moderate
     - The five slips are ``[[fault]]`` entries on ``spec:logic_failures``, and the runner is gone.
       relock_far_low covers the bottom code's fallback beside relock_far, and relock_low_edge and
       relock_high_edge the window ends that are the bank's own. The plant switches at ``monitor.trips_v``, and
       each tie point lies half the hysteresis beyond a trip.
     - The six planted faults on the logic bench in the CI run of commit 849d1bc;
       ``tests/test_model_plant.py``, ``tests/test_logic_scales.py``.
   * - K12
     - The flow read one SPEF for every corner.
     - minor
     - Each corner is extracted with its own OpenRCX rules and read with ``read_spef -corner``.
     - Flow rows in the CI run of commit 849d1bc; ``tests/test_flow_report.py``.
   * - K13
     - The netlist check looked only for rst_ni itself.
     - minor
     - Each flop's reset is traced to a synchroniser of its own clock and edge. Another domain's synchroniser, a
       gate of two resets, rst_ni itself or a trace that cannot be resolved fails.
     - ``make lint`` in the CI run of commit 849d1bc; ``tests/test_netlist_check.py``.
   * - K14
     - The model and loop time-outs stood at 60 minutes, the netlist check fell back to a fixed kit path, and the
       pump bench typed in a 16.8 pF filter total and an old Kvco.
     - minor
     - Time-outs of 25 and 20 minutes, about twice the longest run. The check fails without PDK_ROOT. The pump
       bench takes 21.6 pF and the osc bench's Kvco of c61e0ab, each with its source.
     - The CI run of commit 849d1bc; ``tests/test_netcheck.py``.
   * - K15
     - The README ran to 418 lines, with the set-up commands at line 341.
     - minor
     - A user guide of about 250 lines, set-up after the results, the CI account in the note on CI time.
     - Reading.

A finding on the pump bench after the reviews follows.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The nominal error at vc_hi lies within one sigma of 30 ps, so a second draw (by hand, 419785b) reads 32.63
       and 36.67 ps at tt and ss_hot.
     - serious
     - None kept (note "Static phase error against the mismatch draw").
     - Row ``static_phase_error_3sigma``, pending.
