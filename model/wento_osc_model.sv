// wento_osc_model: real-number model of the Wento oscillator, one half period per ramp.
`timescale 1ns / 1fs
module wento_osc_model #(
    // no defaults: every parameter comes from block simulations (wento/model.py, the model bench)
    // V-to-I loop: I_R = VR / R
    parameter real R_OHM       = 0.0, // timing resistor
    parameter real VR_V        = 0.0, // VREF plus the op-amp's offset
    // DAC: k = I_DAC / I_R = (K_BASE + the set bits' K_BITi) / RANGE_RATIO^RANGE
    parameter real K_BASE      = 0.0, // base mirror over MP's 121 units
    parameter real K_BIT0      = 0.0, // one unit
    parameter real K_BIT1      = 0.0,
    parameter real K_BIT2      = 0.0,
    parameter real K_BIT3      = 0.0,
    parameter real K_BIT4      = 0.0,
    parameter real K_BIT5      = 0.0,
    parameter real K_BIT6      = 0.0,
    parameter real K_BIT7      = 0.0,
    parameter real RANGE_RATIO = 0.0, // MP's 181 units against 121
    // DAC output: its current falls by LAMBDA per volt of IOUT above VIOUT_REF, where k was taken;
    // IOUT's mean level while running is VIOUTi at the DAC current IPTi (ramp block)
    parameter real LAMBDA      = 0.0, // 1/V
    parameter real VIOUT_REF   = 0.0,
    parameter real IPT0        = 0.0, // A
    parameter real IPT1        = 0.0,
    parameter real IPT2        = 0.0,
    parameter real VIOUT0      = 0.0, // V
    parameter real VIOUT1      = 0.0,
    parameter real VIOUT2      = 0.0,
    // ramps: each counts the charge from VK below 0 V to its comparator's threshold, then for t_d at
    // s_x, the ramp's slope from that crossing (both as three points against the DAC current, IPTi)
    parameter real CA_F        = 0.0, // MIM of ramp A
    parameter real CPA_F       = 0.0, // ramp A's node beyond its MIM: switches, comparator gate, wire
    parameter real VKA_V       = 0.0, // ramp A's level below 0 V as its steer turns on (switch charge)
    parameter real VTHA_V      = 0.0, // comparator A's threshold: VREF and its offset
    parameter real SXA0        = 0.0, // V/s
    parameter real SXA1        = 0.0,
    parameter real SXA2        = 0.0,
    parameter real TDA0        = 0.0, // s: comparator and latch, the crossing to the steer off
    parameter real TDA1        = 0.0,
    parameter real TDA2        = 0.0,
    parameter real CB_F        = 0.0,
    parameter real CPB_F       = 0.0,
    parameter real VKB_V       = 0.0,
    parameter real VTHB_V      = 0.0,
    parameter real SXB0        = 0.0,
    parameter real SXB1        = 0.0,
    parameter real SXB2        = 0.0,
    parameter real TDB0        = 0.0,
    parameter real TDB1        = 0.0,
    parameter real TDB2        = 0.0,
    // cycle jitter: rms time added to each half period, independent halves (0: none)
    parameter real JITTER_S    = 0.0,
    parameter integer SEED     = 1
) (
    input  logic       VDD_OK,   // VDD (0.55-0.65 V) is up: the oscillator runs
    input  logic       VDDD_OK,  // VDDD is up; without it the switches' gates are low: RANGE 0, code 0
    input  logic       RANGE,
    input  logic [7:0] TRIM,
    output logic       CLK       // high while ramp A charges
);

  // DAC ratio k of a setting
  function automatic real k_of(input logic range_bit, input logic [7:0] code);
    real k;
    k = K_BASE + (code[0] ? K_BIT0 : 0.0) + (code[1] ? K_BIT1 : 0.0) + (code[2] ? K_BIT2 : 0.0)
               + (code[3] ? K_BIT3 : 0.0) + (code[4] ? K_BIT4 : 0.0) + (code[5] ? K_BIT5 : 0.0)
               + (code[6] ? K_BIT6 : 0.0) + (code[7] ? K_BIT7 : 0.0);
    return range_bit ? k / RANGE_RATIO : k;
  endfunction

  // a figure known at the three currents IPTi: straight lines in ln(current), extended past the ends
  function automatic real at_current(input real i, input real y0, input real y1, input real y2);
    real x;
    x = $ln(i);
    if (i <= IPT1) return y0 + (y1 - y0) * (x - $ln(IPT0)) / ($ln(IPT1) - $ln(IPT0));
    else           return y1 + (y2 - y1) * (x - $ln(IPT1)) / ($ln(IPT2) - $ln(IPT1));
  endfunction

  // IOUT's running level at a DAC current
  function automatic real iout_of(input real i);
    return at_current(i, VIOUT0, VIOUT1, VIOUT2);
  endfunction

  // DAC current: k VR/R, less its output conductance's share at IOUT's running level
  function automatic real i_dac_of(input logic range_bit, input logic [7:0] code);
    real i;
    i = k_of(range_bit, code) * VR_V / R_OHM;
    return i * (1.0 - LAMBDA * (iout_of(i) - VIOUT_REF));
  endfunction

  // T/2 of one ramp: the charge (C + C_p)(VK + VTH + s_x t_d) that it takes, at I_DAC
  function automatic real half_period_s(input logic side_b, input logic range_bit, input logic [7:0] code);
    real i_dac;
    i_dac = i_dac_of(range_bit, code);
    if (!side_b)
      return (CA_F + CPA_F) * (VKA_V + VTHA_V + at_current(i_dac, SXA0, SXA1, SXA2) * at_current(i_dac, TDA0, TDA1, TDA2)) / i_dac;
    else
      return (CB_F + CPB_F) * (VKB_V + VTHB_V + at_current(i_dac, SXB0, SXB1, SXB2) * at_current(i_dac, TDB0, TDB1, TDB2)) / i_dac;
  endfunction

  function automatic real frequency_hz(input logic range_bit, input logic [7:0] code);
    return 1.0 / (half_period_s(1'b0, range_bit, code) + half_period_s(1'b1, range_bit, code));
  endfunction

  // the setting the switches see
  logic       range_eff;
  logic [7:0] code_eff;
  assign range_eff = VDDD_OK ? RANGE : 1'b0;
  assign code_eff  = VDDD_OK ? TRIM : 8'd0;

  // two ramps in turn; each reads the setting as its steer turns on. An unknown setting gives an
  // unknown CLK until the setting is known again (a real part would run at some setting)
  real half_s;
  integer seed = SEED;
  initial begin
    CLK = 1'b0;
    if (R_OHM <= 0.0 || CA_F <= 0.0 || CB_F <= 0.0 || K_BASE <= 0.0 || RANGE_RATIO <= 0.0 || IPT0 <= 0.0
        || VTHA_V <= 0.0 || VTHB_V <= 0.0 || SXA1 <= 0.0 || SXB1 <= 0.0)
      $fatal(1, "wento_osc_model: parameters not given (generate them with the model bench)");
  end
  always begin
    wait (VDD_OK === 1'b1);
    while (VDD_OK === 1'b1) begin
      if ((^{range_eff, code_eff}) === 1'bx) begin
        CLK = 1'bx;
        wait ((^{range_eff, code_eff}) !== 1'bx || VDD_OK !== 1'b1);
        CLK = 1'b0;
      end else begin
        half_s = half_period_s(CLK, range_eff, code_eff);   // CLK low: ramp A is next
        if (JITTER_S > 0.0) half_s = half_s + JITTER_S * $dist_normal(seed, 0, 1000000) / 1.0e6;
        CLK = ~CLK;
        #(half_s * 1e9);
      end
    end
    CLK = 1'b0;
  end

endmodule
