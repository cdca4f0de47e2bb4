# Per-corner slack in the final report

## Cause

The flow times both Liberty corners in one OpenSTA session, and its metrics give only the worse of the two (finish__timing__setup__ws and finish__timing__hold__ws). The first hook after the final report asked for each corner with report_worst_slack -corner, and the final report step stopped with STA-0562, because the OpenSTA built into this OpenROAD has replaced corners with scenes and its report_worst_slack takes no corner.

## Fix

The hook (flow/corner_slack.tcl) now asks each scene for its worst slack with sta::worst_slack_scene and writes one line for each corner and check to 6_corner_slack.rpt. The flow script checks that the worse corner of each check equals the flow's own metric within 1 ps, so a scene that is not the corner it names can't pass unseen.

The hook now also extracts each corner with its own rules, and the report has one section for each corner with both sets of slacks. The comparison with the metrics uses the slacks with the final report's shared SPEF, because the metrics come from that SPEF. The note on corner parasitics gives the rules and the figures.

| Final report step | Result |
|---|---|
| Before, report_worst_slack -corner | Stopped with STA-0562, no figures |
| After, sta::worst_slack_scene | slow setup 0.3631, hold 0.2746, fast setup 3.0266, hold 0.0726 ns, worse corner equal to the metrics |
