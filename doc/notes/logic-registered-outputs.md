# Registered bank, hold and power-down

## Cause

bank_o was a comparison decode of the band register, and hold_o and pd_o were decodes of the sequencer and search states. A change of band from 15 to 16 flips five band bits, and until they settle the decode can pass through band 0 or 31, so many units of the bank could switch for a moment. A state change could glitch hold in the same way, which resets the detector and presets vctrl (design review of the logic, model and drawn blocks, finding H7). Synthesis of the old logic left 39 bank bits and hold_o on gates, and only pd_o on a flop.

Reading the search's states also showed that hold fell for one cycle when a relock search ended on its window's edge after the final code's settle. The decision between the narrow window and the full search took one cycle with hold low, and the full search then raised it again. No case of the logic bench takes that path (relock_far falls back after a read, with hold already low).

## Fix

bank_o is now a 40-bit register that walks one unit a ref cycle towards the band, turning on the next unit or turning off the top one, so it is a thermometer code at every cycle and changes by exactly one unit a step. hold_o and pd_o are registers loaded from the next state, so they change on the same edge as before the change. Hold stays high through the decision after the final code. `make lint` fails when any bit of bank_o, hold_o or pd_o is not a flop's output in the synthesised netlist.

The bank now follows a change of band one cycle a unit later, so a search trial that moves the band by n units is reached n cycles after the band register changes, at most 39 cycles (0.39 us) into the 1 us that the trial is held. A unit's profile under hold in the nominal model settles in 0.21 us, so every trial is settled before its release. A tracking step moves the bank one cycle after the band register.

| | Before | After |
|---|---|---|
| Output bits of bank_o, hold_o and pd_o not on a flop (netlist check) | 40 of 42 | 0 |
| Bank change for a band step of n units | all n units in one cycle, through the decode | one unit a cycle, n cycles |
| hold_o and pd_o against the state | decoded in the same cycle | registered from the next state, same edge |
| Hold in the decision after a relock search's final code | low for one cycle | high |
