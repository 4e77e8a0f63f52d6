# Controller place and route: flow notes

## 1. Design

The controller (rtl/controller.sv) is placed and routed by the stock OpenROAD-flow-scripts on the ihp-sg13g2 platform, with the kit's sg13g2_stdcell library. `make flow` runs flow/run_flow.sh, which calls the flow's own Makefile with DESIGN_CONFIG set to flow/config.mk and WORK_HOME set to build/flow/orfs, so every result, log, report and the routed GDS stay under build/flow. The folder is removed before each run, so a failed step can never leave an older 6_final.odb behind. Synthesis reads the SystemVerilog through the slang front end of yosys.

After the flow, flow/corner_sta.tcl times the routed 6_final.odb once for each corner in a fresh OpenROAD session, with that corner's Liberty alone, parasitics extracted by OpenRCX and flow/constraint.sdc. scripts/flow_report.py then reads the router's metrics, its violation list and the two timing reports, and prints the figures as `name = value` lines. A missing report, an unread line, a corner without a constrained path or an unconstrained endpoint makes the command exit non-zero.

## 2. Floorplan

The floorplan is fixed in flow/config.mk. The following table lists its settings.

| Item | Value |
|---|---|
| Die | 150 um x 150 um |
| Core area as requested | (20, 20) to (130, 130) um |
| Rows | 28 rows of 228 CoreSite sites, 109.44 um x 105.84 um |
| Power grid | platform default: TopMetal1 and TopMetal2 core ring, Metal1 rails, TopMetal1 and TopMetal2 stripes at 75.6 um |
| Pins | placed by the flow's pin placer, Metal2 on the top and bottom edges, Metal3 on the sides |
| Routing layers | Metal2 to Metal5 |
| Placement density | 0.60 |

The platform's routing tracks miss the cells' pin grid, so flow/make_tracks.tcl sets pitches of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and flow/fastroute.tcl sets a global routing layer adjustment of 0.3. Filler cells (sg13g2_fill_1 to sg13g2_fill_8, no decap cells) are placed by flow/fill_before_route.tcl ahead of detailed routing, so the router's own check covers them.

The clock tree is built with CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 50, because the Liberty fanout limit of 8 holds on the clock tree too. With a buffer distance of 100 um or 200 um the root buffer drove 16 leaf buffers.

## 3. Clocks and constraints

Both clocks are created in flow/constraint.sdc. clk_dem is a 1 MHz clock on its port and gets a built tree. clk_phase reaches data pins only (the phase_sampled register and the window logic), so it is a 250 kHz virtual clock with its rising edge 10 ns after a clk_dem rising edge, and it launches the clk_phase port at both of its edges. The clock uncertainty is 0.2 ns for setup and 0.05 ns for hold.

The following table lists the port constraints. Delays count from the clk_dem rising edge at the port. The clock tree's latency (0.62 ns at most, slow corner) is small against every budget, so the port delays are not moved to the mean clock arrival.

| Port | Input delay, min / max (ns) | Hold check | Reason |
|---|---|---|---|
| cmp | 10 / 50 | kept | the comparator latches on the clk_dem edge shifted by 10 ns, and its decision passes level_down |
| clk_phase | 0 / 0 from clk_phase, both edges | kept | clock used as data |
| en, ready | 0 / 0 | false path | asynchronous, synchronised inside |
| force, force_code, force_swap | 0 / 0 | false path | static test inputs |
| every output | 0 / 300 output delay | kept | level_up takes up to 200 ns, and every line must settle within one clk_dem period |

Every input has a transition of 0.3 ns. Every output drives 8 fF, the input stage of level_up (1.5 um2 of sg13_hv gate) with its wire, which is more than the sg13g2_buf_1 that the top level places ahead of each shifter.

## 4. Corners and derate

The flow repairs two Liberty corners at once (CORNERS = slow fast), with a hold margin of 0.1 ns. The following table lists the corners that both the flow and flow/corner_sta.tcl use.

| Corner | Liberty | RC scale in flow/corner_sta.tcl |
|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 1.11 |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 0.89 |

The platform's extraction rules hold one RC corner. The timing script scales resistance, ground and coupling capacitance by 11% towards the Liberty corner (adjust_rc). A derate of 5% (set_timing_derate -early 0.95 -late 1.05) applies to cells and nets at both corners.

## 5. Results

The figures below come from the routed and extracted layout of the run `signoff sim signoff/tutsen.toml flow --out build/flow/signoff_try`, which ran `make -s flow` on 2 cores. The flow took 97.7 s wall, and the whole bench 99.7 s wall and 123.8 s CPU (106.0 s user, 17.8 s system). Two earlier runs of the same bench and of flow/run_flow.sh gave the same cells and slacks.

The following table lists the cells of the routed controller.

| Class | Count | Area (um2) |
|---|---|---|
| Flip-flops (sg13g2_dfrbpq_1) | 65 | 3184.3 |
| Logic gates | 160 | 1616.6 |
| Inverters | 16 | 88.9 |
| Buffers from repair (ports, fanout, hold) | 57 | 431.8 |
| Clock buffers | 21 | |
| Clock inverters | 8 | |
| Total standard cells | 327 | 5851.4 |
| Fillers | 610 | |

The cells fill 50.5% of the 11,583 um2 of rows. Detailed routing left 8,251 um of wire and 2,003 vias. The following table lists the figures that the rows read.

| Figure | slow | fast | Reported (row, limit) |
|---|---|---|---|
| Worst setup slack (ns) | 198.74 | 199.33 | setup_slack_ns = 198.74 (flow_setup, at least 0) |
| Worst hold slack (ns) | 0.382 | 0.131 | hold_slack_ns = 0.131 (flow_hold, at least 0) |
| Largest clock latency (ns) | 0.62 | 0.30 | |
| Detailed-route violations | | | route_violations = 0 (flow_routing, at most 0) |

The worst setup path is the window output, launched on the clk_dem falling edge against the 300 ns output budget. The worst hold path runs from phase[0] to phase[2] at the fast corner. Register-to-register paths have at least 496.7 ns of setup slack at the slow corner, because paths from the falling-edge registers (counter, window, phase_sampled) to the rising-edge ones get half a period. The router's violation count fell from 68 to 0 over four iterations. The flow's own final report, with both corners in one session and unscaled RC, gave 198.75 ns of setup slack and 0.13 ns of hold slack.

The GDS was written by the flow's KLayout merge but was not run through the kit's DRC or LVS decks, and the controller has no configuration of kind block.
