# Logic flow

The calibration logic (rtl/calctl.sv) goes through the stock OpenROAD-flow-scripts in $FLOW_HOME on the ihp-sg13g2 platform, from synthesis with Yosys's built-in slang reader to detailed routing and the final report. `python3 flow/run.py` runs the flow, times the routed block in its own OpenROAD session (flow/slack.tcl) and prints three figures, which the flow bench of signoff/gridtrim.toml holds to the locked rows. `make flow` does the same into build/flow.

| Figure | Source |
|---|---|
| setup_slack_ns | worst setup, recovery and output slack over the slow and fast corners |
| hold_slack_ns | worst hold and removal slack over the slow and fast corners |
| route_violations | the detailed router's last violation count, which its DRC report must list one by one |

The script exits non-zero when the flow stops, when a log or report is missing, or when a figure cannot be read.

## Corners and constraints

The flow repairs both corners of the kit's standard cells (CORNERS = slow fast), slow at 1.08 V and 125 C and fast at 1.32 V and -40 C, with a hold margin of 0.1 ns. The timing session loads each corner's Liberty, the routed database and the SPEF of the flow's OpenRCX extraction, which is one nominal set used at both corners. Every cell and net delay is derated by 5% (early 0.95, late 1.05) in flow/constraint.sdc, so the flow's repairs and the reported slacks both include it.

| Constraint | Value |
|---|---|
| clk | 1000 ns, uncertainty 0.2 ns setup and 0.05 ns hold |
| inputs (cmp, bias_ok, gain, rst_n) | driven by sg13g2_buf_4, 200 ns late and 10 ns early after the rising edge |
| outputs | 10 fF load, 200 ns before the next rising edge, 0 ns hold |

The early input bound is real for cmp, which moves only after the strobe has been through lsup, the comparator and lsdown. The other inputs are asynchronous and go to synchronisers or to reset pins.

## Floorplan

The die is 141.12 um square with a 100.8 um core 20.16 um inside it, so the stock power ring fits. Both figures are multiples of 3.36 um, which keeps the rows and the routing tracks (0.48 um in x and 0.42 um in y on Metal1 to Metal5) on the cells' pin grid. The clock tree clusters at most 8 sinks, as Liberty's fanout limit asks. Fill cells without decaps are placed before detailed routing, so the router's count covers them.

## Results

Everything goes into the work folder, which is $SIGNOFF_DIR under signoff and build/flow otherwise. flow.log holds the flow's output, and the flow's own logs/, reports/ and results/ folders are under ihp-sg13g2/calctl/base. The timing session's log is logs/ihp-sg13g2/calctl/base/7_slack.log. No GDS is written.

In the flow bench of the CI run of revision 87eca2d, and in an earlier `signoff sim signoff/gridtrim.toml flow --corner tt` on two cores with the same figures, the block had 291 cells besides the fillers, 43 of them registers. The worst setup slack was 298.92 ns at the slow corner, on the cmn output, which leaves its register on the falling edge. The worst hold slack was 0.130 ns at the fast corner, on trim[6], whose output comes back to its own input, and the router ended with no violations.
