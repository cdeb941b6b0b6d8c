// wento_trim_reset_tb: the trim register from power-up with every input and state unknown, RST_N alone driven.
`timescale 1ns / 1fs
`include "wento_osc_params.svh"  // the model's typical-corner parameters (model/typical/)
module wento_trim_reset_tb;

  localparam real HOLD_NS = 1000.0;     // RST_N low, then high, for this long before each sample
  localparam int  PERIODS = 4;          // CLK periods watched after reset
  localparam real WATCHDOG_NS = 10e6;   // 10 ms of simulated time; the test takes about 0.09 ms

  // every input of the register x from power-up; RST_N is the only one driven
  logic       rst_n, sck, sdi, cs_n;
  logic       vdd_ok;
  logic       range_q;
  logic [7:0] trim_q;
  logic       clk;

  wento_trim dut (.RST_N(rst_n), .SCK(sck), .SDI(sdi), .CS_N(cs_n), .RANGE(range_q), .TRIM(trim_q));
  wento_osc_model #(`WENTO_OSC_PARAMS) osc (.VDD_OK(vdd_ok), .VDDD_OK(1'b1), .RANGE(range_q), .TRIM(trim_q), .CLK(clk));

  // output bits (RANGE, TRIM[7:0], CLK) seen x or z at any sample after RST_N fell
  logic [9:0] unknown = '0;

  function automatic int count_unknown(input logic [8:0] v);
    int n = 0;
    for (int i = 0; i < 9; i++) n += (v[i] !== 1'b0 && v[i] !== 1'b1);
    return n;
  endfunction

  task automatic sample_register();
    logic [8:0] q;
    q = {range_q, trim_q};
    for (int i = 0; i < 9; i++)
      if (q[i] !== 1'b0 && q[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  // a test that hangs (a CLK that never comes) fails before its final line
  initial begin
    #(WATCHDOG_NS);
    $display("FAIL: watchdog: no end in %0g ms of simulated time", WATCHDOG_NS / 1e6);
    $finish(0);
  end

  initial begin
    // the oscillator's VDD comes after the reset: the model cannot time an unknown setting (it
    // reads an x RANGE as k = 0, T/2 = inf)
    vdd_ok = 1'b0;

    // before reset the outputs must be x, or this test could not tell a reset from no reset
    #(HOLD_NS);
    if (count_unknown({range_q, trim_q}) != 9)
      $display("FAIL: before reset only %0d of the 9 output bits are x or z: the test cannot tell",
               count_unknown({range_q, trim_q}));

    // RST_N asserted, every other input still x
    rst_n = 1'b0;
    #(HOLD_NS) sample_register();
    // released, the other inputs still x
    rst_n = 1'b1;
    #(HOLD_NS) sample_register();

    // the oscillator powered on the reset setting: CLK must be 0 or 1 at every edge and between
    vdd_ok = 1'b1;
    repeat (2 * PERIODS) begin
      @(clk);
      if (clk !== 1'b0 && clk !== 1'b1) unknown[9] = 1'b1;
      #(HOLD_NS);
      if (clk !== 1'b0 && clk !== 1'b1) unknown[9] = 1'b1;
    end
    sample_register();

    $display("reset_unknown_bits = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
