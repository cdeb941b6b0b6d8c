# wento_trim: the tester's SPI write, mode 0, at 10 MHz; times in ns, loads in pF (sky130hd Liberty units)
current_design wento_trim

# SPI clock
# The production tester's SPI clock: 10 MHz (no rate is given; 10 MHz is a usual
# tester SPI rate, and every path below has tens of ns to spare, so a faster tester is a re-run).
set sck_period 100.0
create_clock -name SCK -period $sck_period -waveform [list 0 [expr {$sck_period / 2}]] [get_ports SCK]

# Frame strobe
# CS_N clocks the output register on its rising edge and also acts as data (the shift enable and the
# bit count's clear). A frame is not periodic: it is modelled as a clock of SCK's period whose rising
# edge comes t_lag = 25 ns after the last SCK falling edge (75 ns after the last sampling edge) and
# whose falling edge comes t_lead = 75 ns before the first SCK rising edge. These are the frame timings
# the tester must keep (docs/trim-flow.md); the checks they give: the shift register and the frame's
# verdict to the output register (setup 75 ns), the count's clear released before SCK's next rise
# (recovery 75 ns) and after its last (removal 25 ns), and the shift enable around SCK's rise.
set t_lag 25.0
set cs_rise [expr {$sck_period / 2 + $t_lag}]
create_clock -name CS_N -period $sck_period -waveform [list $cs_rise [expr {$cs_rise + $sck_period / 2}]] \
  [get_ports CS_N]

# Uncertainty
# Jitter and the tree's spread before it is built; the tester's edge placement is in the frame timings
# above and in SDI's delays below.
set_clock_uncertainty 0.1 [all_clocks]

# Inputs
# The pads' core-side drivers: a modest sky130hd buffer stands in for them (the pads are outside the macro).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {SCK SDI CS_N RST_N}]
# SDI: mode 0, the tester changes it on SCK's falling edge; valid from 5 ns before (edge placement) to
# 15 ns after (tester skew, probe card and board).
set_input_delay -clock SCK -clock_fall -max 15.0 [get_ports SDI]
set_input_delay -clock SCK -clock_fall -min -5.0 [get_ports SDI]

# Reset
# RST_N is asynchronous: it is asserted and released only while SCK is idle low and CS_N high (the tester's
# pattern, and the patch's boot code, hold both for over 1 us around it), so no clock edge meets its
# release; no hold or removal check applies, and a bound keeps its tree from growing without limit.
set_false_path -hold -from [get_ports RST_N]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports RST_N]

# Outputs
# RANGE and TRIM[7:0] drive the DAC's nfet_01v8 source switches (static levels, no clock samples them);
# the largest gate, bit 7's switch, W = 53.76 um L = 0.5 um, is about 0.23 pF, with the wire to the DAC 0.3 pF.
set_load 0.3 [all_outputs]
# the new setting lands whole within 50 ns of CS_N's rising edge, half an SCK period, before the
# tester's next frame or measurement can start; -min 0: no output moves before that edge (the DAC
# samples nothing, so there is no hold time to add)
set_output_delay -clock CS_N -max [expr {$sck_period - 50.0}] [all_outputs]
set_output_delay -clock CS_N -min 0.0 [all_outputs]

# Derate
# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
