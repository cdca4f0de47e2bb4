# Detector input match

## Cause

The detector's fb input was the last divider's output itself. Its 3/1.5 um output inverter also clocked the clk_cnt stage and carried the fb wire, about 30 fF in all, so fb reached the detector with 67 to 86 ps edges while ref came through 50 ohm with about 30 ps edges. The slower edge crossed the detector's input inverter 9.5 to 22.6 ps later (ff_cold to ss_hot), and the loop settled with the fb pin early by that much. The pump bench hid it, because it fed both inputs from symmetric 500 ohm sources.

## Fix

Both detector inputs now pass through the same buffer (pfd_tap, two inverters of 1.5/0.75 and 3/1.5 um), which drives the detector's input inverter and nothing else. The ref buffer hangs on the ref pin, and the fb buffer hangs on the fb pin. The fb pin is driven from the last divider by its own driver (fb_drv, 2/1 then 8/4 um), which also clocks the clk_cnt stage and carries the fb wire, and gives the pin an edge close to the 30 ps that ref has through 50 ohm. Because both buffers start at a pin, the detector compares the two pins and not the divider's internal node, so the static phase error is measured at the ref and fb pins of pll_core. A buffer placed on the divider's output in parallel with fb_drv would have left the fb pin one buffer delay (about 50 ps) behind ref in lock.

The pump bench now feeds fb through a real tspc_div2 and the same drivers and loads as pll_core, and ref through 50 ohm with 50 ps edges, which is what the figures assume. The settling run of the loop bench has the same buffers.

| Static phase error, no mismatch (ps) | vc_lo | vmid | vc_hi |
|---|---|---|---|
| tt, symmetric 500 ohm inputs, earlier pump | +6.2 | -8.2 | -16.8 |
| tt, matched inputs, revised pump | +7.4 | -9.0 | -18.6 |
| ss_hot, matched inputs, revised pump | +5.3 | -13.6 | -22.1 |
| ff_cold, matched inputs, revised pump | +11.6 | -5.8 | -19.0 |

The remaining error comes from the pump and detector themselves and runs from positive at vc_lo to about -18 ps at vc_hi at every corner. Its cause has not been found. The dump follower's offset has the same slope, but removing most of it moved the error by about 1 ps (see the note on the dump follower offset).

## Mismatch

With 8 mismatch samples (`signoff sim signoff/ocotillo.toml pump --corner ff_cold`) the worst static phase error at ff_cold is 15.0 to 25.0 ps, against 17.8 to 29.0 ps before these changes, and the spur is -69.1 to -68.3 dBc. At ss_hot (`--corner ss_hot`) it is 11.4 to 28.7 ps, which leaves 1.3 ps to the limit, and the spur is -71.3 to -69.7 dBc. The set at tt was not rerun.

## Whole transistor loop

`make loop-whole CORNER=tt` on these circuits locked and settled at -3.6 ps (peak -4.7 ps over the last 30 cycles) with vctrl at 0.806 V, 0.44 us after the 300 ps step, at 16.0 mW. It took 4099 s of CPU beside other runs. Before the repair the same run settled at -19.7 ps. The pump bench at tt gives +7.4 ps at vc_lo and -9.0 ps at vmid, which puts about -5 ps at 0.806 V, so the two agree within about 1.5 ps. The run printed no model comparison, so its configuration reports the model agreement row as not measured.
