# Worst slack of each corner

**Seen.** An OpenROAD session on the routed design stopped with STA-0562 at
report_worst_slack -corner slow, and again with -scene. The stock final
report gives one worst slack over both corners.

**Cause.** This OpenROAD's report_worst_slack takes no corner at all. The
timer names its corners scenes, and only the path reports take them
(report_checks -scenes).

**Fix.** flow/corner_slack.tcl runs after the stock final report and writes
report_checks -format slack_only for each corner, setup and hold, into
6_corner_slack.rpt. The bench takes the worst of each check over the path
groups and both corners, and fails on a missing corner or an empty group list.
