# Restart during the band search

## Cause

Clearing enable sends the sequencer to power-down, but band_search kept its own state and carried on. When enable was set again 10 cycles later, the start of the new search arrived while the old one was still running and was ignored. The sequencer then waited for the old search, whose later bits had been read with the loop powered down and vctrl held at vmid. It ended at band 7 where band 16 was needed, the lock wait ran out, and cal_fail was set 50 us after the restart. The registers case of the logic bench found it, with enable cleared 300 cycles into the search.

## Fix

band_search returns to idle whenever enable is low, so every start begins a fresh search.

| Restart 300 cycles into the search, first nominal model set at tt | Before | After |
|---|---|---|
| Band at the end | 7 | 16 |
| Result | cal_fail after 49.96 us | Lock after 21.95 us |
