# Known-answer inputs of the flow report parser (python/ustapll/flowreport.py)

Excerpts written for the tests, in the form of the OpenROAD flow's own files (not the output of a run):
`6_report.json` (final metrics), `5_2_route.json` (detailed-routing metrics) and `6_finish.rpt` (the final
report's text, its paths cut short). The values are chosen apart so that a swap shows: the worst setup path is
at the fast corner (-0.23 ns) and the worst hold path at the slow one (0.07 ns), the other corner's being
-0.12 and 0.19 ns; power is 8.17 mW at slow and 11.8 mW at fast; 3 violations are left after routing.
`garbled_slack.rpt` is `6_finish.rpt` with one slack line that does not parse.
`power_top_bin.rpt` is in the form of flow/power.tcl's report: the locked state 1.23 / 1.56 mW and the
calibrating state 2.34 / 2.89 mW at slow / fast, the calibrating section's corners in the other order.
