// Frequency of the model at each setting of a list: +settings=FILE (lines "RANGE CODE"), +cycles=N.
`timescale 1ns / 1fs
`include "wento_osc_params.svh"
module wento_osc_model_tb;
  logic       vdd_ok = 1'b0, range_bit = 1'b0, clk;
  logic [7:0] code = 8'd0;
  wento_osc_model #(`WENTO_OSC_PARAMS) dut (.VDD_OK(vdd_ok), .VDDD_OK(1'b1), .RANGE(range_bit),
                                            .TRIM(code), .CLK(clk));
  integer fd, n, cycles, r, c;
  string  path;
  real    t0;
  initial begin
    if (!$value$plusargs("settings=%s", path)) begin $display("ERROR: no +settings"); $finish; end
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 20;
    fd = $fopen(path, "r");
    if (fd == 0) begin $display("ERROR: cannot open %s", path); $finish; end
    while ($fscanf(fd, "%d %d\n", r, c) == 2) begin
      // a new setting from a stopped oscillator: one period to start, then `cycles` averaged
      vdd_ok = 1'b0; range_bit = r[0]; code = c[7:0];
      #1000 vdd_ok = 1'b1;
      @(posedge clk); @(posedge clk);
      t0 = $realtime;
      repeat (cycles) @(posedge clk);
      $display("f range=%0d code=%0d f_hz=%.9e", r, c, cycles / (($realtime - t0) * 1e-9));
    end
    $fclose(fd);
    $finish;
  end
endmodule
