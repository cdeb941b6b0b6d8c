// wento_osc_model: real-number model of the Wento oscillator, one half period per ramp.
`timescale 1ns / 1fs
module wento_osc_model #(
    // V-to-I loop: I_R = VR / R
    parameter real R_OHM       = 22.7e6,    // timing resistor (res_xhigh_po), from the loop at DC
    parameter real VR_V        = 0.300,     // VREF plus the op-amp's offset, from the loop at DC
    // DAC: k(code, RANGE) = I_DAC / I_R = (K_BASE + sum of set bits' K_BITi) / RANGE_RATIO^RANGE
    parameter real K_BASE      = 2.777,     // base mirror over MP's 121 units
    parameter real K_BIT0      = 0.00826,   // one unit
    parameter real K_BIT1      = 0.01653,
    parameter real K_BIT2      = 0.03306,
    parameter real K_BIT3      = 0.06612,
    parameter real K_BIT4      = 0.13223,
    parameter real K_BIT5      = 0.26446,
    parameter real K_BIT6      = 0.52893,
    parameter real K_BIT7      = 1.05785,
    parameter real RANGE_RATIO = 1.490,     // I_DAC(RANGE 0) / I_DAC(RANGE 1): MP's 181 units against 121
    // ramps: each charges C + C_p from V0 to the comparator's threshold VTH
    parameter real CA_F        = 2.02e-12,  // MIM of ramp A
    parameter real CB_F        = 2.02e-12,  // MIM of ramp B
    parameter real CPA_F       = 16e-15,    // ramp A's node beyond its MIM: switches, comparator gate, wire
    parameter real CPB_F       = 16e-15,
    parameter real V0_V        = 0.0,       // ramp level as its steer turns on
    parameter real VTH_V       = 0.300,     // comparator threshold: VREF on INN
    // comparator and latch: t_d, ramp crossing VTH to the other ramp's steer on, at three slopes
    parameter real SLOPE0      = 12e3,      // V/s
    parameter real SLOPE1      = 19e3,
    parameter real SLOPE2      = 28e3,
    parameter real TD0         = 0.45e-6,   // s
    parameter real TD1         = 0.40e-6,
    parameter real TD2         = 0.36e-6
) (
    input  logic       VDD_OK,   // VDD (0.55-0.65 V) is up: the oscillator runs
    input  logic       VDDD_OK,  // VDDD is up: without it the switches' gates are low (RANGE 0, code 0)
    input  logic       RANGE,
    input  logic [7:0] TRIM,
    output logic       CLK       // high while ramp A charges
);

  // DAC ratio k of a setting
  function automatic real k_of(input logic range_bit, input logic [7:0] code);
    real k;
    k = K_BASE;
    if (code[0]) k = k + K_BIT0;
    if (code[1]) k = k + K_BIT1;
    if (code[2]) k = k + K_BIT2;
    if (code[3]) k = k + K_BIT3;
    if (code[4]) k = k + K_BIT4;
    if (code[5]) k = k + K_BIT5;
    if (code[6]) k = k + K_BIT6;
    if (code[7]) k = k + K_BIT7;
    return range_bit ? k / RANGE_RATIO : k;
  endfunction

  // t_d against slope: straight lines in ln(slope) through the three points, extended at the ends
  function automatic real td_of(input real slope);
    real x;
    x = $ln(slope);
    if (x <= $ln(SLOPE1))
      return TD0 + (TD1 - TD0) * (x - $ln(SLOPE0)) / ($ln(SLOPE1) - $ln(SLOPE0));
    else
      return TD1 + (TD2 - TD1) * (x - $ln(SLOPE1)) / ($ln(SLOPE2) - $ln(SLOPE1));
  endfunction

  // T/2 of one ramp: (C + C_p)(VTH - V0) / (k I_R) + t_d(slope)
  function automatic real half_period_s(input real c_f, input logic range_bit, input logic [7:0] code);
    real i_dac, slope;
    i_dac = k_of(range_bit, code) * VR_V / R_OHM;
    slope = i_dac / c_f;
    return c_f * (VTH_V - V0_V) / i_dac + td_of(slope);
  endfunction

  // the setting the switches see
  logic       range_eff;
  logic [7:0] code_eff;
  assign range_eff = VDDD_OK ? RANGE : 1'b0;
  assign code_eff  = VDDD_OK ? TRIM : 8'd0;

  // two ramps in turn; the setting is read as each ramp starts
  real half_s;
  initial CLK = 1'b0;
  always begin
    wait (VDD_OK === 1'b1);
    while (VDD_OK === 1'b1) begin
      half_s = half_period_s(CLK ? CB_F + CPB_F : CA_F + CPA_F, range_eff, code_eff);
      CLK = ~CLK;
      #(half_s * 1e9);
    end
    CLK = 1'b0;
  end

endmodule
