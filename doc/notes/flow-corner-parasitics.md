# Parasitics of each timed corner

## Cause

The flow's final report step extracts the routed logic once, with the platform's OpenRCX rules (`rcx_patterns.rules` of ORFS's sky130hd), and reads the SPEF without a corner. OpenROAD then gives every corner the same parasitics, so the slow_hot, slow_cold and fast slacks in `6_corner_slack.rpt` all came from one nominal extraction.

## Fix

`flow/config.mk` names the extraction rules of each corner, taken from the kit's OpenRCX decks in `sky130A/libs.tech/openlane`:

| Corner | Liberty | Extraction rules |
|---|---|---|
| slow_hot | ss, 1.60 V, 100 C | `rules.openrcx.sky130A.max.calibre` |
| slow_cold | ss, 1.60 V, -40 C | `rules.openrcx.sky130A.max.calibre` |
| fast | ff, 1.95 V, -40 C | `rules.openrcx.sky130A.min.calibre` |

After the final report, `flow/corner_slack.tcl` first records each corner's slack with the shared SPEF. It then extracts the design once for each corner with that corner's rules, writes `6_final_<corner>.spef` to the results folder, and reads each file with `read_spef -corner <corner>`. The hook stops the flow when a corner has no `<CORNER>_RCX_RULES`, when the rules file is missing, when an extraction writes no SPEF, or when a corner's parasitics leave more drivers unannotated than the shared SPEF does. A corner therefore never falls back to another corner's parasitics.

The report has one section for each corner, with its rules, its SPEF and both sets of slacks:

```
corner slow_cold
rules .../rules.openrcx.sky130A.max.calibre
parasitics .../6_final_slow_cold.spef
shared setup 0.4163
shared hold 0.1762
own setup 0.4495
own hold 0.1829
```

`flow/report.py` fails on a missing section or line, a repeated entry, an unknown corner, a slack that is not a finite number, or two corners that name the same SPEF. `flow/run.py` then checks that each SPEF names pll_ctrl and holds its nets. The shared slacks must still agree with the flow's metrics (finish__timing__setup__ws and finish__timing__hold__ws) within 1 ps, which shows that each scene is the corner it names. The printed figures, and the slow and fast figures that sign-off reads, are the slacks with each corner's own parasitics.

Note that the kit's decks carry no temperature, so both slow corners take the max deck and get the same parasitics from two extractions. Wire resistance is not raised at 100 C.

## Results

You get these figures from `make flow` on commit c61e0ab with uncommitted changes. The shared slacks of this run equal those of commit 03c94aa to the fourth digit, so the placement and routing are unchanged and every difference comes from the parasitics.

| Slack, 5% derate (ns) | Shared SPEF, commit 03c94aa | Own SPEF |
|---|---|---|
| Setup, slow_hot | 1.1699 | 1.1565 |
| Setup, slow_cold | 0.4163 | 0.4495 |
| Setup, fast | 3.7596 | 3.7565 |
| Hold, slow_hot | 0.2764 | 0.2822 |
| Hold, slow_cold | 0.1762 | 0.1829 |
| Hold, fast | 0.0853 | 0.0937 |

The reported slow figures are now 0.4495 ns of setup slack and 0.1829 ns of hold slack, both at slow_cold. The fast figures are 3.7565 and 0.0937 ns. Routing had no violations and the design has 1907 standard cells with well taps.

The final report step, with the three extractions and the second timing pass, took 8 s. The whole run took 4.2 minutes of wall time and 6.6 minutes of CPU on 2 threads, with the machine loaded to about 5 processes.
