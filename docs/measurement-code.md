# The measurement code

The Python under `wento/` is product code: it runs the whole-circuit simulations of the command
benches, reads their waveforms and turns them into figures. This page keeps what each module does
and why, so that the modules themselves open with one line.

## `wento/spice.py`

Whole-circuit ngspice runs of wento_osc for the command benches.

The sign-off tool starts a command bench in the project's root with SIGNOFF_HEADER (models, .temp,
.param vdd/vref/vdig, .option seed), SIGNOFF_NETLIST (the listed cells) and SIGNOFF_DIR (the run
folder) set. Each run here writes its own deck in SIGNOFF_DIR, includes the header, the netlist and
circuits/wento_osc.spice, and instantiates

    Xdut VDD VSS VREF T0 T1 T2 T3 T4 T5 T6 T7 RANGE CLK VDDD wento_osc

VDD from {vdd}; VREF from {vref} through 10 kohm; VDDD from {vdig}; the range bit RANGE and each
trim bit Tk from {vdig} or 0 through 1 kohm, as the trim register drives them; CLK loaded by
CLK_LOAD. A setting is (range, code); RANGE 1 makes the clock about 1.5 times slower. A steady run
first solves and checks an operating point with the latch stated (Q high: ramp A charging), then
runs a transient from it (.ic, no uic), and returns the frequency that measure.py takes from
v(clk). Any ngspice error, a missing operating point, a node above 10 V, or a waveform that
measure.py refuses raises SimulationError.

## `wento/measure.py`

Frequency of a simulated or measured clock waveform.

The period comes from rising threshold crossings, each placed by linear interpolation between the
two samples that straddle the threshold, and averaged over many cycles; raw time points are never
used as edges. The first cycles after the start are discarded, and the run must have settled: the
mean period of the first half of the averaged cycles and that of the second half must agree
within SETTLE_TOL_PCT.

Waveforms are ngspice `wrdata` files: whitespace-separated columns "time value [time value ...]",
one row a time point.

## `wento/model.py`

The real-number model's parameters from block simulations, and the model run in Icarus.

The model (model/wento_osc_model.sv) counts each ramp's charge:

    T/2 = (C + C_p) (VTH + s_x t_d) / I_DAC,   I_DAC = k(code, RANGE) VR/R (1 - LAMBDA dV_IOUT)

and this module gives it every parameter from block simulations at the header's corner:
    mim        each ramp's MIM alone, .ac: C
    node       the loaded ramp node (its switches off, its comparator, the top's wire load), .ac
               over the ramp's swing: C_p, the mean capacitance beyond the MIM
    loop       V-to-I loop and DAC at DC with IOUT held: I_R, VR, R = VR/I_R, I_DAC of code 0, of
               each bit alone and of code 128 in both ranges (k = I_DAC/I_R, the range ratio),
               IOUT's capacitance (.ac at 1 MHz), and the DAC's output conductance (LAMBDA)
    threshold  ramps, both comparators and the latch on a slow ramp: each comparator's VTH
    ramp       the same fed the DAC's current by a stand-in source with IOUT's capacitance, at the
               lowest, middle and highest current of the settings: s_x, the ramp's slope at its VTH
               crossing, t_d from that crossing to its own steer off, and IOUT's mean level
In steady state IOUT's node is back at the same level at every crossing, so its charge cancels,
and the ramp block's half periods check the equation (residual_pct) without feeding it.

## `wento/bench_model.py`

Command bench `model` (row model_agreement).

python3 -m wento.bench_model, from the project's root, with the sign-off tool's environment. It takes
every parameter of the real-number model from block simulations at the header's corner
(wento/model.py), writes them to wento_osc_params.svh in the run folder, runs the model in Icarus at
codes 0, 128 and 255 in both ranges, simulates the whole transistor circuit at the same settings,
and prints (figures from the model, against the transistors):
    error_pct                  largest |f_model/f_transistor - 1| x 100 over the six settings
    f_model_rR_cCCC, f_tran_rR_cCCC, err_rR_cCCC_pct   each setting
    residual_pct               the ramp block's half periods against the equation, worst
    the parameters: r_mohm, vr_mv, k_base, k_bit0..7, range_ratio, lambda_per_v, v_iout_ref_mv, the
    ramp block's currents and IOUT levels (i_pointN_na, v_ioutN_mv), and for ramps a and b c_pf,
    cp_ff, vth_mv, and s_x and t_d at the three currents (sx_aN_mv_us, td_aN_us)
With --blocks-only (benches/records.toml) it stops after the model's six frequencies.

## `wento/bench_drift.py`

Command bench `drift` (rows drift, drift_stretch).

python3 -m wento.bench_drift, with the sign-off tool's environment. Every res_xhigh_po of the circuit
is pointed at a copy with the kit's stated temperature coefficient restored (wento/restore_tc.py).
The trim procedure runs at 27 C, 0.6 V; then, with that setting (range and code) held, the
circuit runs at 0, 27, 70 C x 0.55, 0.6, 0.65 V (the header's .temp and vdd rewritten for each
point; the point 27 C, 0.6 V is the trim's own run at that setting). Prints drift_pct =
max |f/f_trim - 1| x 100, each point as f_<T>c_<mV>mv_khz, the code, the range and f_trim_khz.

## `wento/bench_startup.py`

Command bench `startup` (row startup).

python3 -m wento.bench_startup, with the sign-off tool's environment (the row runs it at 0.55 V).
The setting (range and code) is found as the trim procedure finds it (27 C, 0.6 V, this corner).
Then every node starts at 0 V (uic, no .ic) while VDD, VREF, VDDD and the set range and trim bits
ramp from 0 in 100 us to their header values, for 3.5 ms. f(2 ms) is the mean of the first whole
periods (up to 10) that start after 2 ms, crossings at VDD/2; f_final comes from a separate steady
run at the same setting, corner and supply, started in the running state. Prints error_pct =
|f(2 ms)/f_final - 1| x 100, f_2ms_hz, f_final_hz, the code and the range, and exits non-zero when
the start-up run has too few crossings after 2 ms. main(setup) runs on a given setup (wento/bench_tc.py
passes the one with the resistor's TC restored).

## `wento/bench_tc.py`

Command bench: a deck or a command bench with every res_xhigh_po's stated TC restored.

    python3 -m wento.bench_tc benches/loop.sp          a plain deck
    python3 -m wento.bench_tc wento.bench_startup      a command bench module with main(setup)

With the sign-off tool's environment (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR). For a deck, the
run deck in SIGNOFF_DIR is: the header, the restored copy of the kit resistor (wento/restore_tc.py,
generated from the kit's own file), the listed cells' netlist and the deck itself, each with its
sky130_fd_pr__res_xhigh_po instances pointed at the copy. The deck's .include lines are resolved
from the project's root: a file whose subcircuits all come in the netlist is dropped (as the
sign-off tool drops a deck's own copies of listed cells), any other (the top, wento_osc) is
included as a rewritten copy. ngspice runs in SIGNOFF_DIR and the deck's figures ("name = number"
lines of its log) are printed as they are. A command bench module runs its main on the setup of
wento/bench.py with_restored_tc, as the drift bench does. Exits non-zero when a simulation fails,
when no instance is rewritten, or when the deck prints no figure.

## `wento/restore_tc.py`

Restore the stated temperature coefficient of sky130_fd_pr__res_xhigh_po.

The kit's body resistor is behavioural (`r = {expression of v(...)}`), so ngspice makes it a B
source and drops the .model card's tc1 and tc2: the resistor reads the same at every temperature.
What was measured to work here (known-traps.md, "Restoring the stated TC"): a renamed copy of the
kit's subcircuit, defined after the models, whose body keeps its expression scaled to the card's
value at ngspice's TNOM,

    r = {(kit expression) * (1 + tc1*(27 - 25) + tc2*(27 - 25)^2)}   tc1 = {card's tc1}  tc2 = card's tc2

because instance TCs of a behavioural resistor count from ngspice's TNOM (27 C) while the card's
count from its tnom (25 C). A 100 um resistor (w = 0.35) then reads 784.1 kohm at 0 C, 733.7 kohm
at 27 C and 659.5 kohm at 70 C.

The copy is generated at run time from the kit's own file (no kit text is kept in the project), and
`rewrite` points every sky130_fd_pr__res_xhigh_po instance of a netlist at it.

## `wento/ci_record.py`

The record of one CI run, generated from the sign-off reports (build/signoff/*/report.json).

python3 -m wento.ci_record RUN_TSV OUT.md: RUN_TSV is .ci/run's own log of the run (commit, start,
each configuration's wall time and exit code); OUT.md gets the commit, the wall times, each
configuration's verdict, its checks and every spec item with its text. Anything missing or
unreadable stops it: a record is never written from part of a run.
## `wento/bench_trim.py`

Command bench `trim` (rows trim_typical, trim_every_corner, trim_every_seed, trim_span_down,
trim_span_up). It runs the trim procedure (wento/trim.py) on the whole circuit at the header's
corner: it picks the range bit, then the code. At a nominal corner it then measures code 128 of
the range it trimmed to, and codes 0, 128 and 255 of the other range (each setting is simulated
once; the trim's own runs are reused). A mismatch sample (the header's MC_MM_SWITCH = 1) stops
after its trim, because the span rows hold the nominal corners only. It prints:

| figure | meaning |
|---|---|
| error_pct | \|f/32768 − 1\| × 100 at the returned setting |
| code, range, f_hz | the returned setting and its frequency |
| bracketed | 1 or 0 |
| span_down_pct, span_up_pct | (1 − f(0)/f(128)) × 100 and (f(255)/f(128) − 1) × 100 in the range the part trims to (nominal corners) |
| span_down_other_pct, span_up_other_pct | the same in the other range (nominal corners) |
