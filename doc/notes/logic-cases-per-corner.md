# Logic cases on each corner's plant

## Cause

The cold start, band search and calibration failure cases ran only in the logic bench, on a parameter file that the model bench had written at tt long before (R1 17.66 kohm, C1 16.03 pF, no charge table), so their rows judged a loop that no longer exists (design review K3). They now run in the model bench on each corner's own parameter file, beside the ramps and relock.

Their band plan scales were typed in for that tt plant. The band search spread its runs over 0.93 to 1.07, and calibration failure used 0.915 and 1.1125, the scales at which the end codes phase-lock beyond vc_hi and vc_lo so that only the rail check refuses lock. The bank's range moves with the corner (2.878 to 3.482 GHz at tt, 2.732 to 3.348 at ss_hot and 3.011 to 3.584 at ff_cold across the window, osc bench), so at ff_cold code 0 scaled by 0.915 still reaches 3.28 GHz, the loop would lock, and the case would fail for a reason that is not the logic's.

## Fix

The cases take their scales from the plant. The band search spreads its runs over the scales at which codes 1 to 38 hold 3.2 GHz at vc_mid, kept inside 0.93 to 1.07, and places its tie pairs inside that span. Calibration failure scales the plan so that code 0 phase-locks at 0.81 of vdd and code 39 at 0.199 of vdd (1.458 and 0.358 V at 1.8 V, the points the typed scales were chosen for), and keeps 0.85 and 1.20 for the two scales that put 3.2 GHz outside the bank. `tests/test_logic_scales.py` checks both on plants with known answers.

## Measured

Scales that the calibration failure case took in the model bench, CI run of commit e295f64, and where the loop held vctrl.

| Corner | Slow end scale | vctrl (V) | Fast end scale | vctrl (V) |
|---|---|---|---|---|
| tt | 0.9149 | 1.460 | 1.1125 | 0.359 |
| ss_hot | 0.9508 | 1.383 | 1.171 | 0.339 |
| ff_cold | 0.8888 | 1.526 | 1.0642 | 0.373 |

At tt the scales equal the ones that were typed in. Every case passed at every corner in that run.
