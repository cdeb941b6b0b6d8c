// Long record of the model: +range, +code, +cycles=N periods written to +out=FILE, one a line in s.
`timescale 1ns / 1fs
`include "wento_osc_params.svh"
module wento_osc_long_tb;
  logic       vdd_ok = 1'b0, range_bit = 1'b0, clk;
  logic [7:0] code = 8'd0;
  wento_osc_model #(`WENTO_OSC_PARAMS) dut (.VDD_OK(vdd_ok), .VDDD_OK(1'b1), .RANGE(range_bit),
                                            .TRIM(code), .CLK(clk));
  integer fd, n, cycles, r, c;
  string  path;
  real    t_last;
  initial begin
    if (!$value$plusargs("out=%s", path) || !$value$plusargs("range=%d", r) ||
        !$value$plusargs("code=%d", c) || !$value$plusargs("cycles=%d", cycles)) begin
      $display("ERROR: needs +out, +range, +code and +cycles");
      $finish;
    end
    fd = $fopen(path, "w");
    if (fd == 0) begin $display("ERROR: cannot open %s", path); $finish; end
    range_bit = r[0]; code = c[7:0];
    #1000 vdd_ok = 1'b1;
    @(posedge clk);
    t_last = $realtime;
    for (n = 0; n < cycles; n = n + 1) begin
      @(posedge clk);
      $fdisplay(fd, "%.15e", ($realtime - t_last) * 1e-9);
      t_last = $realtime;
    end
    $fclose(fd);
    $display("done %0d periods", cycles);
    $finish;
  end
endmodule
