// wento_trim_tb: self-checking bench of the trim register driving the oscillator's model (Icarus).
`timescale 1ns / 1fs
`include "wento_osc_params.svh"  // the model's typical-corner parameters (model/typical/)
module wento_trim_tb;

  // tester and measurement
  localparam real SCK_SLOW_NS = 1000.0;   // the production tester's 1 MHz SPI clock
  localparam real SCK_FAST_NS = 50.0;     // a 20 MHz tester, twenty times faster
  localparam int  PERIODS     = 4;        // CLK periods averaged in one frequency reading
  localparam real REL_TOL     = 1e-6;     // of a period: one LSB moves it ~0.2 %, fs rounding ~1e-10
  localparam real SEPARATE    = 1e-4;     // least relative step between one-bit settings the model must give
  localparam real WATCHDOG_NS = 200e6;    // 200 ms of simulated time; a whole run takes about 20 ms

  // the register and the oscillator it sets
  logic       rst_n, sck, sdi, cs_n;
  logic       vdd_ok;
  logic       range_q;
  logic [7:0] trim_q;
  logic       clk;

  wento_trim dut (.RST_N(rst_n), .SCK(sck), .SDI(sdi), .CS_N(cs_n), .RANGE(range_q), .TRIM(trim_q));
  wento_osc_model #(`WENTO_OSC_PARAMS) osc (.VDD_OK(vdd_ok), .VDDD_OK(1'b1), .RANGE(range_q), .TRIM(trim_q), .CLK(clk));

  // the setting the register should hold, and the tally
  logic       exp_range;
  logic [7:0] exp_code;
  real        t_sck;
  int         failures = 0;
  int         checks = 0;
  string      pass_name;

  task automatic fail(input string what);
    failures++;
    $display("FAIL: t = %0.3f us, %s SCK: %s", $realtime / 1e3, pass_name, what);
  endtask

  // expected period of a setting, from the model's own parameters and functions
  function automatic real period_s(input logic r, input logic [7:0] c);
    return 1.0 / osc.frequency_hz(r, c);
  endfunction

  function automatic string setting(input logic r, input logic [7:0] c);
    return $sformatf("RANGE %b code %0d (%b)", r, c, c);
  endfunction

  // the register's outputs against the expected setting
  task automatic check_outputs(input string what);
    checks++;
    if ({range_q, trim_q} !== {exp_range, exp_code})
      fail($sformatf("%s: outputs %s, expected %s", what, setting(range_q, trim_q),
                     setting(exp_range, exp_code)));
  endtask

  // CLK's mean period over PERIODS periods against the expected setting's; the half period running
  // when the setting changed was timed before it, so the reading starts after the next edge
  task automatic check_frequency(input string what);
    real t_exp_ns, t0, t1, t_ns;
    bit  done;
    t_exp_ns = period_s(exp_range, exp_code) * 1e9;
    done = 0;
    checks++;
    fork
      begin
        @(clk);
        @(posedge clk) t0 = $realtime;
        repeat (PERIODS) @(posedge clk);
        t1 = $realtime;
        done = 1;
      end
      #(4.0 * (PERIODS + 2) * t_exp_ns);
    join_any
    disable fork;
    if (!done) begin
      fail($sformatf("%s: CLK gave no %0d periods in 4 times the expected time (%s)", what, PERIODS,
                     setting(exp_range, exp_code)));
      return;
    end
    t_ns = (t1 - t0) / PERIODS;
    if (t_ns / t_exp_ns - 1.0 > REL_TOL || 1.0 - t_ns / t_exp_ns > REL_TOL)
      fail($sformatf("%s: f = %0.4f Hz, expected %0.4f Hz for %s (outputs %s)", what, 1e9 / t_ns,
                     1e9 / t_exp_ns, setting(exp_range, exp_code), setting(range_q, trim_q)));
  endtask

  // one SPI mode 0 frame of n bits, bits[n-1] first: SDI changes with SCK low, the register samples
  // it on SCK's rising edge; the outputs must hold the old setting until CS_N rises, and then hold
  // the frame's 9 bits if n is 9. CS_N stays high for gap_ns after the frame.
  task automatic frame(input logic [31:0] bits, input int n, input real gap_ns, input string what);
    cs_n = 1'b0;
    for (int i = n - 1; i >= 0; i--) begin
      sdi = bits[i];
      #(t_sck / 2) sck = 1'b1;
      #(t_sck / 2) sck = 1'b0;
      check_outputs($sformatf("%s, held after bit %0d of %0d", what, n - i, n));
    end
    #(t_sck / 2) cs_n = 1'b1;
    if (n == 9) {exp_range, exp_code} = bits[8:0];
    #(gap_ns / 2) check_outputs($sformatf("%s, after CS_N rose", what));
    #(gap_ns / 2);
  endtask

  // a whole write, its outputs and the oscillator's frequency
  task automatic write_check(input logic r, input logic [7:0] c, input string what);
    frame({r, c}, 9, t_sck, $sformatf("%s %s", what, setting(r, c)));
    check_frequency($sformatf("%s %s", what, setting(r, c)));
  endtask

  // a frame of n bits that must change nothing: its last 9 bits (or all of them) are the inverse of
  // the present setting, so a wrong load shows in every output bit
  task automatic wrong_length(input int n);
    logic [31:0] bits;
    logic [8:0]  held;
    held = {exp_range, exp_code};
    bits = {23'h555555, ~held};   // the bits before the last 9 alternate
    frame(bits, n, t_sck, $sformatf("%0d-bit frame", n));
    checks++;
    if ({exp_range, exp_code} !== held) fail("bench: a wrong-length frame changed the expected setting");
    check_frequency($sformatf("after a %0d-bit frame", n));
  endtask

  // the model must tell every bit and the range apart, or the frequency checks cannot see a swap
  task automatic check_model_separates();
    real   t[0:8];
    string other;
    for (int r = 0; r < 2; r++) begin
      t[8] = period_s(r, 8'd0);
      for (int i = 0; i < 8; i++) t[i] = period_s(r, 8'd1 << i);
      for (int i = 0; i < 9; i++)
        for (int j = i + 1; j < 9; j++) begin
          checks++;
          other = "code 0";
          if (j < 8) other = $sformatf("bit %0d alone", j);
          if (t[i] / t[j] - 1.0 < SEPARATE && 1.0 - t[i] / t[j] < SEPARATE)
            fail($sformatf("model: RANGE %0d, bit %0d alone and %s give periods within %g", r, i, other,
                           SEPARATE));
        end
    end
    checks++;
    if (period_s(1'b1, 8'd0) / period_s(1'b0, 8'd0) - 1.0 < SEPARATE)
      fail("model: RANGE 1 does not lengthen the period at code 0");
  endtask

  // every case, at the present SCK period
  task automatic all_cases();
    logic [8:0] a, b;

    // reset with the tester idle: RANGE 0, code 128
    rst_n = 1'b0;
    #(t_sck) rst_n = 1'b1;
    {exp_range, exp_code} = {1'b0, 8'd128};
    #(t_sck) check_outputs("after reset");
    check_frequency("after reset");

    // a CS_N pulse with SCK idle and a 1-bit frame, straight after reset, load nothing; a frame
    // verdict that came out of reset set would load the cleared shift register here
    frame(32'd0, 0, t_sck, "after reset, CS_N pulse with no SCK");
    frame(32'd1, 1, t_sck, "after reset, 1-bit frame");
    check_frequency("after reset, a CS_N pulse and a 1-bit frame");

    // both ranges at the codes' ends and middle
    for (int r = 0; r < 2; r++) begin
      write_check(r, 8'd0, "ends:");
      write_check(r, 8'd128, "ends:");
      write_check(r, 8'd255, "ends:");
    end

    // every bit alone, set among clear ones and clear among set ones, in both ranges
    for (int r = 0; r < 2; r++)
      for (int i = 0; i < 8; i++) begin
        write_check(r, 8'd1 << i, "walking one:");
        write_check(r, ~(8'd1 << i), "walking zero:");
      end

    // back-to-back frames, CS_N high for a tenth of SCK's period between them
    a = {1'b1, 8'b0110_1001};
    b = {1'b0, 8'b1001_0110};
    frame(a, 9, t_sck / 10, "back-to-back 1 of 3");
    frame(b, 9, t_sck / 10, "back-to-back 2 of 3");
    frame(a ^ 9'h0f0, 9, t_sck / 10, "back-to-back 3 of 3");
    check_frequency("after three back-to-back frames");

    // frames of the wrong length change nothing: none, 1, 8, 10, 17 and 25 bits (25 = 16 + 9
    // would catch a 4-bit count that wraps)
    write_check(1'b0, 8'b1100_0101, "before wrong-length frames:");
    wrong_length(0);
    wrong_length(1);
    wrong_length(8);
    wrong_length(10);
    wrong_length(17);
    wrong_length(25);
    write_check(1'b1, 8'b0011_1010, "before wrong-length frames:");
    wrong_length(8);
    wrong_length(10);
    wrong_length(17);

    // SCK and SDI busy with CS_N high (another device on the tester's bus): nothing changes
    write_check(1'b1, 8'b1110_0001, "before a busy bus:");
    for (int i = 0; i < 12; i++) begin
      sdi = i[0];
      #(t_sck / 2) sck = 1'b1;
      #(t_sck / 2) sck = 1'b0;
    end
    check_outputs("after 12 SCK periods with CS_N high");
    check_frequency("after 12 SCK periods with CS_N high");

    // double buffering: 8 bits of a frame in, the oscillator still runs at the old setting; the
    // ninth bit and CS_N's rise bring the new one
    write_check(1'b0, 8'd37, "before a held frame:");
    a = {1'b1, 8'd200};
    cs_n = 1'b0;
    for (int i = 8; i >= 1; i--) begin
      sdi = a[i];
      #(t_sck / 2) sck = 1'b1;
      #(t_sck / 2) sck = 1'b0;
    end
    check_outputs("held frame, 8 bits in");
    check_frequency("held frame, 8 bits in");
    sdi = a[0];
    #(t_sck / 2) sck = 1'b1;
    #(t_sck / 2) sck = 1'b0;
    check_outputs("held frame, 9 bits in, CS_N low");
    check_frequency("held frame, 9 bits in, CS_N low");
    #(t_sck / 2) cs_n = 1'b1;
    {exp_range, exp_code} = a;
    #(t_sck) check_outputs("held frame, CS_N risen");
    check_frequency("held frame, CS_N risen");

    // reset in mid-frame: the outputs go to RANGE 0, code 128; the frame's rest loads nothing;
    // the next whole frame works
    write_check(1'b1, 8'd99, "before a reset in mid-frame:");
    a = {1'b0, 8'd11};
    cs_n = 1'b0;
    for (int i = 8; i >= 5; i--) begin
      sdi = a[i];
      #(t_sck / 2) sck = 1'b1;
      #(t_sck / 2) sck = 1'b0;
    end
    rst_n = 1'b0;
    {exp_range, exp_code} = {1'b0, 8'd128};
    #(t_sck / 4) check_outputs("reset in mid-frame, RST_N low");
    #(t_sck / 4) rst_n = 1'b1;
    for (int i = 4; i >= 0; i--) begin
      sdi = a[i];
      #(t_sck / 2) sck = 1'b1;
      #(t_sck / 2) sck = 1'b0;
    end
    #(t_sck / 2) cs_n = 1'b1;
    #(t_sck) check_outputs("reset in mid-frame, the frame's rest clocked in");
    check_frequency("reset in mid-frame, the frame's rest clocked in");
    write_check(1'b1, 8'd11, "after a reset in mid-frame:");
  endtask

  // any x or z on the outputs once powered fails at once: the model cannot time an unknown setting.
  // (Icarus 13's $isunknown reads 1 for a concatenation of known bits; the XOR of them is x alone.)
  always @(range_q or trim_q)
    if (vdd_ok === 1'b1 && (^{range_q, trim_q}) === 1'bx) begin
      fail($sformatf("outputs unknown: %s; stopped", setting(range_q, trim_q)));
      $finish(0);
    end

  initial begin
    #(WATCHDOG_NS);
    fail($sformatf("watchdog: no end in %0g ms of simulated time", WATCHDOG_NS / 1e6));
    $finish(0);
  end

  initial begin
    pass_name = "model";
    sck = 1'b0;
    sdi = 1'b0;
    cs_n = 1'b1;
    vdd_ok = 1'b0;
    rst_n = 1'b0;
    check_model_separates();
    #10 rst_n = 1'b1;
    #10 vdd_ok = 1'b1;   // the oscillator starts once the register holds a known setting

    pass_name = "1 MHz";
    t_sck = SCK_SLOW_NS;
    all_cases();

    pass_name = "20 MHz";
    t_sck = SCK_FAST_NS;
    all_cases();

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish(0);
  end

endmodule
