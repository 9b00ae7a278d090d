# Calibration logic through the OpenROAD flow

The calibration sequencer rtl/cal_seq.sv goes through the kit's stock OpenROAD flow (ORFS under
$FLOW_HOME, platform ihp-sg13g2) with `flow/run_flow.sh [OUT]`. The script runs the stock
Makefile from synthesis to the final report into OUT (default $SIGNOFF_DIR, else build/flow),
never into $FLOW_HOME or the source tree, then times the routed layout itself and prints four
figures. The sign-off configuration runs it as the command bench `flow`:

    signoff sim signoff/kettle_trim.toml flow

It takes about 70 s on one thread. It exits non-zero if a flow step fails or a figure cannot be read.

## Files

| File | What it does |
|---|---|
| flow/run_flow.sh | runs `make -C $FLOW_HOME ... finish`, checks the router's DRC report, runs flow/sta.tcl at each corner, prints the figures |
| flow/config.mk | the ORFS design configuration |
| flow/constraint.sdc | clock, port budgets, 5% derates, reset bound |
| flow/post_cts.tcl | POST_CTS_TCL: reads the SDC again after the tree, repairs timing, legalises |
| flow/make_tracks.tcl, flow/fastroute.tcl | MAKE_TRACKS and FASTROUTE_TCL |
| flow/sta.tcl | timing of 6_final.odb with 6_final.spef at one Liberty corner |
| flow/estimate_075.py | the 0.75 V estimate below |
| flow/layout_png.py | the picture below, with `$PYTHON_EXE flow/layout_png.py` |

## Settings

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| Clock | clk = phi1, 10,000 ns, uncertainty 0.2 ns setup, 0.05 ns hold | 100 kHz phase |
| Port budgets | decision in, all outputs out: -max 2000 ns, -min 0, from the mean clock arrival (`at_mean_arrival` of /opt/signoff/sdc.tcl) | 20% of the period |
| rst_n | `set_max_delay -ignore_clock_latency 2000` and `set_false_path -hold` | asynchronous, synchronised inside |
| Ports | driven by sg13g2_buf_4, 10 fF on each output, max fanout 8 | |
| Derate | `set_timing_derate -early 0.95` and `-late 1.05`, in the SDC and again in sta.tcl | |
| CORNERS | slow fast (sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C) | the flow repairs both |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.6 | small die |
| CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER, CTS_BUF_DISTANCE | 8, 50 um, 100 um | Liberty's fanout limit of 8 |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | port budgets follow the tree |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| NUM_CORES | 1 | |

The flow's own `make lvs` and `make drc` do not run: its LVS fails as installed.

## Figures

From `signoff sim signoff/kettle_trim.toml flow` and from `flow/run_flow.sh` into build/flow (the
two runs print the same):

| Figure | Value | Row |
|---|---|---|
| setup_slack_ns | 1999.30 | flow_setup, at least 0 |
| hold_slack_ns | 0.1031 | flow_hold, at least 0 |
| route_violations | 0 | flow_routing, at most 0 |
| logic_area_um2 | 1710.98 | cell area of the routed design, fillers excluded |

- Setup slack comes from the reset bound (2000 ns less the path from rst_n). The worst clocked
  path, decision to trim_mag[1], has 7998 ns at the slow corner.
  Setup slack is 1999.30 ns at slow and 1999.71 ns at fast.
- Hold slack is 0.314 ns at slow and 0.103 ns at fast. The flow's own last hold slack was 0.101 ns.
- route_violations is the count in the detailed router's report (5_route_drc.rpt). It must agree
  with the last count in the router's log.
- The design has 99 cells: 21 registers, 43 multi-input gates, 22 timing-repair buffers, 5 clock
  buffers and 8 inverters. They cover 1711 um2 of a 3919 um2 core (44%). The die is
  100.4 um by 100.4 um, with the platform's 17.5 um ring margin.

![Routed calibration logic, Metal1 to TopMetal2](logic_layout.png)

## Margin at 0.75 V

The kit's Liberty stops at 1.08 V, and the stage runs the logic at 0.75 to 0.85 V. The numbers
below are an estimate from cell delays, not a timing run at 0.75 V.

1. `make tables` runs the transistor-level delay decks of kettle_trim/delays.py. It writes
   build/tables/delay_cells.csv for inv_1, buf_1, nand2_1 and nor2_1 into 2, 10 and 50 fF.
2. `python3 flow/estimate_075.py [FLOW_OUT]` compares each delay at slow_cold (ss, -20 C, 0.75 V)
   with the slow Liberty's (1.08 V, 125 C) for the same input edge and load. It then scales the
   slow-corner paths of the run by the largest of these ratios.
   
The ratios run from 2.7 to 4.35. The largest is nand2_1 falling into 50 fF.

| Path | Slow Liberty | Estimate at 0.75 V, slow_cold | Against |
|---|---|---|---|
| Register to register (state[1] to trim_mag[1]): clock-to-Q, logic, setup and skew | 1.47 ns | 6.4 ns | the 10,000 ns period |
| decision to trim_mag[1] | 2.17 ns | 9.5 ns | the 200 ns gap from the strobe on phi2's falling edge to the next phi1 edge, less the comparator's decision: at most 68.6 ns at slow_cold over the nominal run and its 8 draws, which leaves at least 127.4 ns (cal bench, extracted core, clean-clone sign-off run on commit b69ca0b) |
| clk pin to cal_int, tree included | 0.86 ns | 3.7 ns | 10 ns or more: the phase driver sets its S5 latch from phi1 at that point, once cal_int has settled |
| clk pin to the other outputs | 0.83 to 0.89 ns | 3.6 to 3.9 ns | phi1's 4.8 us, before the phi2 strobe |

The register paths use well under 0.1% of the period. The closest margin is cal_int against the
phase driver's delay: about 3.7 ns against 10 ns. That delay chain slows at slow_cold as well, so
10 ns is its floor. Treat this estimate with care:

- Registers and the cells outside the tables are assumed to slow down like the four tabled cells.
- The outputs drive 10 fF here, not the phase driver's real gates and wires.
- Hold is not estimated at 0.75 V. To first order, launch and capture slow down alike.
