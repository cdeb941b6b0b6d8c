# The trim register through the kit's stock flow

`rtl/wento_trim.sv` goes through OpenROAD-flow-scripts' stock sky130hd flow, as installed in
`$FLOW_HOME`, from Yosys to the routed and extracted block. The project's part is three files in
`flow/`: `config.mk` (the design's settings), `constraint.sdc` (clocks, port delays, derate) and
`sta_corner.tcl` (OpenSTA on the routed block, one corner at a time). The sign-off bench "flow"
(`python3 -m wento.bench_flow`) runs the flow in its run folder and prints the five figures of the
rows flow_route and flow_setup/hold_slow/fast.

By hand, from the project's root (outputs outside the repository):

    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=/tmp/wento_flow NUM_CORES=2

and as the sign-off runs it:

    signoff sim signoff/wento.toml flow --corner tt

The flow's `make lvs` fails as installed and is not run; LVS of the block, when it is placed in the
macro, comes from the sign-off (Magic and netgen).

## Clocks and constraints

The block has no system clock: the production tester (later the patch's boot code) writes one 9-bit
frame in SPI mode 0 while CS_N is low, and CS_N's rising edge loads the outputs. The specification
states no SPI rate; the SDC takes 10 MHz, a usual tester rate, and every path keeps tens of ns to
spare, so a faster tester is a change of `sck_period` and a re-run.

| item | constraint | why |
|---|---|---|
| SCK | clock, 100 ns, rising at 0 | the tester's SPI clock; mode 0 samples SDI on the rising edge |
| CS_N | clock, 100 ns, rising at 75 ns, falling at 125 ns | it clocks the output register and is also data (the shift enable, the count's clear). A frame is not periodic, so it is modelled in SCK's period: CS_N rises t_lag = 25 ns after the last SCK falling edge and falls t_lead = 75 ns before the next frame's first SCK rise. These are the frame timings the tester must keep |
| uncertainty | 0.1 ns on both clocks | jitter and the tree's spread before it is built; the tester's edge placement is in the frame timings and in SDI's delays (1 ns here left 22 hold violations, −0.69 ns worst, after the tree; the repair's 42 hold buffers did not close them and the legaliser could not seat them) |
| SDI | input delay to SCK's falling edge, max 15 ns, min −5 ns | mode 0: the tester changes SDI on SCK's falling edge; 15 ns of tester skew, probe card and board; 5 ns of edge placement early |
| RST_N | asynchronous: `set_false_path -hold`, `set_max_delay 20 -ignore_clock_latency` | asserted and released only while SCK is idle low and CS_N high (the tester's pattern and the boot code hold both for over 1 µs around it), so no clock edge meets its release; the bound keeps its tree from growing without limit. Its recovery checks are replaced by the bound, so OpenSTA's check_setup lists it as an input without input delay, on purpose |
| inputs' drive | `sky130_fd_sc_hd__buf_2` | a modest core-side driver stands in for the pads outside the macro |
| outputs | load 0.3 pF; output delay to CS_N, max 50 ns, min 0 | RANGE and TRIM[7:0] drive the DAC's nfet_01v8 source switches (bit 7's gate, W = 53.76 µm L = 0.5 µm, is about 0.23 pF, with its wire 0.3 pF); the setting lands whole within 50 ns of CS_N's rising edge; the DAC samples nothing, so no hold time is added |
| derate | `set_timing_derate -early 0.95`, `-late 1.05` | the specification's 5 % on every cell and net delay, early and late |

The checks these give: SDI to the shift register (35 ns of setup budget); the shift register and
the frame's verdict to the output register (75 ns); the count's clear released by CS_N before SCK's
next rise (recovery, 75 ns) and after its last (removal, 25 ns); the shift enable around SCK's rise;
the outputs (50 ns).

## Flow settings (flow/config.mk)

- **Corners.** VDDD spans 1.6 to 1.95 V over 0 to 70 °C. `CORNERS = slow fast` with
  `SLOW_LIB_FILES` = sky130_fd_sc_hd__ss_100C_1v60.lib and `FAST_LIB_FILES` =
  sky130_fd_sc_hd__ff_n40C_1v95.lib from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`: the
  kit's views that bound the rail, so the flow repairs both at once. Synthesis maps at the
  platform's tt view.
- **Floorplan.** CORE_UTILIZATION 40 %, square, 4 µm margin: 23 flip-flops and their muxes leave
  room for hold buffers.
- **Timing repair.** HOLD_SLACK_MARGIN = SETUP_SLACK_MARGIN = 0.1 ns, so that routing's extra wire
  keeps what repair won; TNS_END_PERCENT 100.
- **Clock tree.** `CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {SCK CS_N}` (the
  stock arguments, with the two roots named): see design-notes, "Trim register through the stock
  flow".
- **Not used.** SKIP_CTS_REPAIR_TIMING with a POST_CTS_TCL that sources the SDC again: that serves
  an SDC whose port budgets count from the mean clock arrival once the tree is built. Here the
  tester's edges are at the pins, so the port delays are stated against the ideal edges at the
  ports and the propagated tree counts against them; nothing in the SDC changes after the tree.
- The platform's power grid names its nets VDD and VSS; in the macro they are VDDD and VSS.

## The RTL change the flow needed

The first RTL loaded the outputs on CS_N's rising edge when `count == 9`, and the same edge cleared
the count asynchronously (`clear_n = RST_N & ~CS_N`). That load raced the count's clear, and
OpenSTA cannot time it: the clear is CS_N's clock reaching a reset pin, and a clock does not
propagate through a register's clear-to-Q arc as data (`report_checks -through clear_n -to TRIM*/D`
found no path, also with `sta_preset_clr_arcs_enabled`). The kept RTL registers the frame's verdict
on SCK (`frame_ok <= (count == 8)` on every SCK edge with CS_N low, reset by RST_N alone, not by
CS_N), and the output register loads on `frame_ok`: nothing that CS_N's rising edge changes feeds the
register it clocks. The count now saturates at 9. Behaviour at the ports is unchanged:
double-buffered, only 9-bit frames load, RST_N gives RANGE 0 and code 128. An Icarus comparison of
the old and new module over 20 000 random frames (0 to 12 bits, a third of them 9 bits, RST_N
pulses and stray SCK edges with CS_N high) gave no mismatch at RANGE and TRIM (run by hand,
2026-12-25; not kept, the logic bench is the project's check).

## Results

Run: `signoff sim signoff/wento.toml flow --corner tt --out /tmp/wento_signoff_flow`,
2026-12-25 13:14:49-13:16:01 UTC, 71 s wall on 2 cores (ORFS as installed in /opt/orfs, OpenROAD 26Q2,
Yosys 0.69), every row met:

| row | figure | limit | value |
|---|---|---|---|
| flow_route | flow.route_violations | 0 | 0 |
| flow_setup_slow | flow.setup_slack_slow_ns | ≥ 0 | 18.85 ns |
| flow_hold_slow | flow.hold_slack_slow_ns | ≥ 0 | 0.891 ns |
| flow_setup_fast | flow.setup_slack_fast_ns | ≥ 0 | 19.54 ns |
| flow_hold_fast | flow.hold_slack_fast_ns | ≥ 0 | 0.210 ns |

Where each number comes from:

- **route_violations**: the detailed router's final count in the route stage's metrics
  (`logs/sky130hd/wento_trim/base/5_2_route.json`, `detailedroute__route__drc_errors`; 1, 4, 0 over
  its three iterations); the bench fails unless the router's DRC report
  (`reports/.../5_route_drc.rpt`) lists as many entries (here none).
- **slacks**: OpenSTA (`flow/sta_corner.tcl`, in openroad) on the routed `6_final.odb` with the
  flow's OpenRCX extraction `6_final.spef` and the committed `flow/constraint.sdc`, clocks
  propagated, with only one corner's Liberty loaded per session: `report_worst_slack -max` (setup,
  recovery, the RST_N bound, outputs) and `-min` (hold, removal). The flow's own final report gives
  0.2055 ns hold and 19.02 ns setup over both corners at once.
- Worst paths: setup, the RST_N bound into the count's clear (18.85 ns of 20 ns at slow); the SPI
  paths themselves keep 35 ns or more. Hold: SCK-to-SCK and CS_N-to-CS_N register loops through
  their enable muxes (0.21 ns at fast), with no hold buffer inserted (the flow's repair after the
  tree found no violation).
- Six drivers are unannotated in the SPEF: two unused half-adder sum outputs and the tree
  builder's four dummy loads, nets with no load.

The block (flow outputs in the run folder, not committed):

| | |
|---|---|
| die | 56.7 × 56.7 µm (3218 µm²); core 2233 µm² |
| standard cells | 116 (fill and tap aside), 1424 µm², 64 % of the core |
| registers | 23: 22 sky130_fd_sc_hd__dfrtp_1, 1 dfstp_1 (TRIM[7], set to 1 by reset) |
| logic | 18 mux2_2 and 1 mux2_4 (shift enable, verdict and output load), 4 ha_1 (the count), 11 small gates |
| buffers | on SCK and CS_N 14 tree buffers (10 clkbuf_8, 4 clkbuf_16) and 3 dummy loads (2 clkbuf_1, 1 clkinv_1); 9 buf_12 at the outputs for the 0.3 pF loads; 2 clkdlybuf4s15_1 input buffers (SDI, RST_N) and 1 buf_2 on the reset net; 2 inv_1 |

![wento_trim routed](wento_trim_layout.png)

## Not done

- The tester's SPI rate and frame timings (10 MHz, t_lead 75 ns, t_lag 25 ns) are this SDC's
  assumptions; the tester's program must keep them.
- The rows time ss 100 °C 1.60 V and ff −40 °C 1.95 V. The kit's other ends of the rail were timed
  once by hand with the same script on the same routed block (`WENTO_LIB=... openroad -exit
  flow/sta_corner.tcl`, 2026-12-25): ss −40 °C 1.60 V, setup 18.51 ns (slower than ss 100 °C at this
  voltage) and hold 0.905 ns; ff 100 °C 1.95 V, setup 19.55 ns and hold 0.231 ns. No row judges them.
- No configuration of kind block judges this block (known-traps: the logic gets none); the flow's
  figures are the only timing record.
