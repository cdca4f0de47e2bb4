# Band tracking after release

## Cause

On the first nominal model set at tt the relock case took 20.96 us from the reference's return to lock, against about 7 us planned. When hold fell after a search, vctrl rose from vmid to about 1.6 V within one reference cycle and stayed above vc_hi for about 170 ns. The detector leaves reset at an arbitrary phase, so its first pulses are several ns long and land on C2 before R1 shares the charge with C1. band_track was enabled from release and counts 16 cycles of vc_hi, so it stepped the band down by one unit although the search had chosen well. In the cold start the loop then locked one band low (band 15 at 0.79 V instead of band 16 at 1.06 V). On relock the search around the held band ended on its window's edge and fell back to the full search, and tracking stepped the band again after that release.

## Fix

band_track ignores the comparators for 100 reference cycles (1 us) after release, the time that the search itself allows the loop to settle before it reads vc_mid. A drift of vctrl towards a rail with temperature takes milliseconds, so tracking is not delayed where it matters.

| First nominal model set at tt | Before | After |
|---|---|---|
| Cold start, band and vctrl at lock | 15, 0.794 V | 16, 1.057 V |
| Relock time from the reference's return (us) | 20.96 | 8.89 |
