## Trim register

`rtl/wento_trim.sv` holds the setting that the production tester writes once: the range bit and
the 8-bit code that `wento_dac`'s switches see (RANGE, T7..T0). It runs on VDDD, the always-on
1.6–1.95 V rail, so its outputs reach the 1.8 V switch gates directly.

### Operation

| port | dir | meaning |
|---|---|---|
| RST_N | in | asynchronous reset, active low: RANGE 0, code 128 (the middle of the first range) |
| CS_N | in | frame select, active low; its rising edge ends the frame |
| SCK | in | SPI clock, mode 0 (idle low); SDI is sampled on its rising edge |
| SDI | in | frame data, most significant bit first: RANGE, then TRIM[7] down to TRIM[0] |
| RANGE, TRIM[7:0] | out | the setting, to the DAC |

A frame is exactly 9 bits. While CS_N is low each rising SCK edge shifts SDI into a 9-bit shadow
register and counts one (the count saturates at 9), and registers the frame's verdict, frame_ok:
this edge was the 9th. CS_N's rising edge copies the shadow register to the outputs whole, and only
when frame_ok is set, so a frame that is short or long changes nothing and the outputs never show a
half-written setting (double buffering). The count is cleared while CS_N is high, so each frame
counts from zero, and SCK activity with CS_N high (another device on the tester's bus) is ignored.
The verdict is a register of its own, not the count itself, so that CS_N's rising edge, which also
clears the count, never races the load (docs/trim-flow.md).

In RTL simulation the count is cleared on an edge, so with CS_N high from time 0 the first frame
after power-up loads only if CS_N has been pulsed once before it. The gates clear the count while
CS_N is high, so a part is not affected.

### Bench: benches/logic/wento_trim_tb.sv

A self-checking Icarus bench (`iverilog -g2012`, Icarus 13) of the register driving the
oscillator's real-number model (`model/wento_osc_model.sv`, powered, VDDD up). The tester writes
real SPI edges: SDI changes with SCK low, CS_N falls half an SCK period before the first rising
edge and rises half a period after the last falling one. Every case runs twice, with SCK at 1 MHz
(the production tester) and at 20 MHz.

Two things are checked after each write:

- the register's outputs against the setting written (and, at every bit of every frame, against
  the old setting: nothing shows until CS_N rises);
- the model's frequency, the mean of 4 CLK periods (rising edges) started after the first CLK edge
  that follows the write, against the period of the setting written, computed from the model's own
  functions (`frequency_hz`: both ramps' half periods), within 1 ppm.
  The bench holds no figure of the model, so it checks that the setting written reaches the
  oscillator with its bit order and range, whatever parameter file the model is given. One LSB
  moves the period by about 0.2 %, and Icarus times to 1 fs (about 1e-10 of a period).

At its start the bench checks that the model can tell the settings apart at all: in each range,
the eight one-bit codes and code 0 give periods at least 1e-4 apart, and RANGE 1 lengthens the
period at code 0. Otherwise a frequency check could not see a swapped bit.

| case | what must hold |
|---|---|
| reset, tester idle | RANGE 0, code 128, and its frequency |
| straight after reset, a CS_N pulse with SCK idle, then a 1-bit frame | RANGE 0, code 128 after each, and its frequency |
| both ranges at codes 0, 128, 255 | outputs and frequency |
| walking one and walking zero, both ranges (32 writes) | outputs and frequency of every bit alone |
| three back-to-back frames, CS_N high for a tenth of an SCK period between | each frame's setting in its gap; the last one's frequency |
| frames of 0, 1, 8, 10, 17 and 25 bits (8, 10 and 17 also from RANGE 1) | nothing changes; the last 9 bits sent are the inverse of the setting held, so a wrong load shows in every bit; 25 = 16 + 9 catches a 4-bit count that wraps |
| SCK and SDI busy for 12 periods with CS_N high | nothing changes |
| a frame held with 8 bits in, then with 9 bits in and CS_N still low | outputs and frequency still the old setting; the new one after CS_N rises |
| RST_N pulsed after 4 bits of a frame, the frame's other 5 bits then clocked in | RANGE 0, code 128 during the reset and after the frame ends (5 bits load nothing); the next whole frame works |

The case straight after reset is the only one that sees frame_ok's reset value, because every
other frame sets the verdict on its own SCK edges first. A register whose frame_ok reset to 1 would
load the cleared shift register (RANGE 0, code 0) on the CS_N pulse. On a copy with that change the
bench fails 26 of its 1383 checks, 13 at each SCK rate (`signoff sim signoff/wento.toml logic`,
tt, bench on commit 38a4495, 2026-12-25).

Each failed check prints one line `FAIL: t = ... us, <pass> SCK: <what>` and counts. The bench ends
with `failures = N` and `checks = N` (1383 checks). A watchdog at 200 ms of simulated time (a
whole run takes about 20 ms) prints a FAIL line and stops the bench before its final lines; so do
unknown outputs while the model is powered (the model cannot time an unknown setting, below). A
CLK that stops fails its own check after 4 times its expected time.

### Reset test: benches/logic/wento_trim_reset_tb.sv

From power-up every input of the register (SCK, SDI, CS_N, RST_N) and every flip-flop is x. The
test first checks that all 9 outputs are x before reset; if not, it prints a FAIL line, since it
could not tell a reset from none, and the command bench exits non-zero. It then drives RST_N alone:
low for 1 µs, then high for 1 µs, the other inputs still x, and samples the outputs after each.
Then the model is powered and CLK is sampled at 8 of its edges and 1 µs after each. It prints
`reset_unknown_bits = N`, the number of output bits (RANGE, TRIM[7:0], and CLK) seen x or z at any
sample after RST_N fell. A watchdog at 10 ms of simulated time (the test takes about 0.09 ms)
prints a FAIL line and ends the test before that final line, so a CLK that never comes (RANGE
left x, for one) fails the test, and the command bench with it.

The model starts CLK at 0 (an `initial`), so CLK cannot show x here; it is counted because it is
the system's output, and a wrong frequency after reset is the logic bench's first case. The model
is powered after the reset because it cannot run on an unknown setting: an x RANGE gives
k = 0 and T/2 = inf, and `#(inf)` stops Icarus's time at 0 (seen with the model as committed);
x code bits read as 0.

### Command bench and rows

`python3 -m wento.bench_logic` (bench `logic` in `signoff/wento.toml`, no corners) compiles both
benches with the RTL and the model in `$SIGNOFF_DIR`, runs them with `vvp`, and prints only
`failures`, `checks` and `reset_unknown_bits`; the benches' own lines go to stderr. It exits
non-zero on a missing tool or file, a compile error, a non-zero exit of vvp, a line it cannot read,
a final line missing, a failure tally that disagrees with the FAIL lines, zero checks, or a FAIL
line from the reset test. Rows: logic_bench (logic.failures ≤ 0) and logic_reset
(logic.reset_unknown_bits ≤ 0), at tt alone. `tests/test_logic.py` tests the parsing.

### Planted fault: trim_lsb_first

`tests/faults/trim_lsb_first.patch` shifts the frame the wrong way (`shift <= {SDI, shift[8:1]}`):
the first bit sent (RANGE) ends in TRIM[0] and the last (TRIM[0]) in RANGE. Writing code 128
then reads back code 2. The logic bench fails 1106 of its 1383 checks with it (outputs and
frequency), so the row logic_bench fails; the reset test is untouched by it.

Other slips tried on copies of the RTL while writing the bench, each caught by it: the update on
CS_N's falling edge, a load at 8 bits, no saturation of the count (the 25-bit frame), a reset to
code 0, no clear of the count with CS_N high, a load at any count (the 1-bit frame), RANGE and TRIM
swapped in the load, frame_ok reset to 1 (the case straight after reset), and (by the reset test)
TRIM left out of the reset. Shifting with CS_N high is not visible at the outputs (the count
decides) and is not caught.

### Known limits

- **CS_N clears the count and clocks the outputs at once.** CS_N's rising edge loads the outputs
  from `count == 9` while the same edge starts clearing the count through its asynchronous clear.
  In RTL the load sees the old count; in gates it is a hold path from CS_N through the count's
  clear to the output flip-flops' D, against the CS_N clock's own insertion delay, which the flow's
  timing must show met.
- **Icarus 13's `$isunknown`** returned 1 for the concatenation of a 1-bit and an 8-bit known
  value; the benches test unknown bits one by one, or by the XOR of a vector being x.
