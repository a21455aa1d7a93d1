Control logic flow
==================

The control logic lempf_ctrl (rtl/lempf_ctrl.sv) is taken from RTL to GDS through the stock OpenROAD flow scripts (ORFS) on their ihp-sg13g2 platform. The run shows that the logic routes without violations and meets its timing at the kit's slow and fast corners. The routed block is not placed in the filter layout, and the benches of the filter simulate the netlist of syn/, not the one of this flow.

The flow is started by ``make flow`` or by the flow bench, ``signoff sim signoff/lempf.toml flow -j 1``. Both run flow/run.sh, which empties build/flow, runs ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow finish`` from the project root and prints the bench's figures. Every path is relative to the project root, so a copy of the project writes only into its own build folder. The flow's log is build/flow/flow.log.

Constraints
-----------

The logic is combinational, so flow/constraint.sdc times it against a virtual clock. The input and output delays leave 2 ns from the code and pd pins to the enables.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - Virtual clock (vclk)
     - 4 ns period, no port
   * - Input delay (code0, code1, code2, pd)
     - 1 ns
   * - Output delay (en1 to en5, en1_b to en5_b)
     - 1 ns
   * - Derate
     - ``set_timing_derate -early 0.95 -late 1.05``
   * - Input drive
     - sg13g2_buf_1
   * - Output load
     - 30 fF

The output load stands for the switch and timer gates that each enable drives in the bias block (about 20 um of gate width).

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - HDL frontend
     - ``SYNTH_HDL_FRONTEND = slang``
   * - Synthesis Liberty
     - sg13g2_stdcell_typ_1p20V_25C.lib of the PDK
   * - Corners
     - ``CORNERS = slow fast``
   * - Slow corner
     - sg13g2_stdcell_slow_1p08V_125C.lib of the PDK (1.08 V, 125 C)
   * - Fast corner
     - sg13g2_stdcell_fast_1p32V_m40C.lib of the PDK (1.32 V, -40 C)
   * - Hold slack margin
     - 0.05 ns
   * - Die area
     - 0 0 120 120 (um)
   * - Core area
     - 20 20 100 100 (um), snapped to the rows as 6023.8 um²
   * - Routing tracks, Metal1 to Metal5
     - 0.48 um in x, 0.42 um in y (flow/make_tracks.tcl)
   * - Global routing layer adjustment
     - 0.3 on Metal2 to Metal5 (flow/fastroute.tcl)
   * - Threads
     - ``NUM_CORES = 2``

The die is far larger than the cells need. The platform's power grid places TopMetal1 and TopMetal2 straps at a 75.6 um pitch and stops with PDN-0185 on a smaller core. The platform's own routing tracks do not fall on the grid of the cells' pins, so the tracks of Metal1 to Metal5 follow the 0.48 um site width and the 0.42 um pitch that divides the 3.78 um row height.

Figures
-------

The bench prints three figures, each judged by a row of the specification at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Limit
   * - flow.violations
     - detailedroute__route__drc_errors plus detailedroute__antenna__violating__nets in logs/ihp-sg13g2/lempf_ctrl/base/5_2_route.json
     - at most 0
   * - flow.slack_slow_ns
     - worse of the setup and hold slack at the slow corner
     - at least 0 ns
   * - flow.slack_fast_ns
     - worse of the setup and hold slack at the fast corner
     - at least 0 ns

The finish report of the stock flow gives the worst path over both corners only. flow/corner_slack.tcl therefore runs as the flow's POST_FINAL_REPORT_TCL, on the parasitics that OpenRCX extracted from the routed block, and writes the worst setup and hold slack of each corner to reports/ihp-sg13g2/lempf_ctrl/base/6_corner_slack.rpt. flow/figures.py reads that report and the route metrics. It also compares the worst slack over both corners with finish__timing__setup__ws and finish__timing__hold__ws of logs/ihp-sg13g2/lempf_ctrl/base/6_report.json, which must agree within 2 ps. A failed flow, a missing report or metric, a line that does not parse or an unconstrained corner fails the bench, and no figure is printed.

Results
-------

The figures below come from the routed control logic with its extracted parasitics. They were made by ``signoff sim signoff/lempf.toml flow -j 1`` on commit 17cb9d2, where the flow took 50 s of wall time on two threads (51 s for the whole bench).

.. list-table::
   :header-rows: 1

   * - Result
     - Value
   * - Standard cells
     - 26 (10 multi-input gates, 2 inverters, 14 port buffers)
   * - Cell area
     - 203.2 um²
   * - Fill cells
     - 494
   * - Die area
     - 14400 um²
   * - Violations (route DRC and antenna)
     - 0
   * - Setup slack, slow
     - 1.138 ns
   * - Hold slack, slow
     - 2.411 ns
   * - Setup slack, fast
     - 1.654 ns
   * - Hold slack, fast
     - 2.164 ns
   * - flow.slack_slow_ns
     - 1.138 ns
   * - flow.slack_fast_ns
     - 1.654 ns

The worst setup path runs from code2 through the port buffer, the code decode and the output buffer to en5, with 0.86 ns of the 2 ns budget used at the slow corner. The hold slack exceeds 2 ns because the 1 ns input and output delays apply to the hold checks as well.
