// wento_trim: trim register of the Wento oscillator, on the always-on VDDD rail.
// The production tester writes one 9-bit frame in SPI mode 0 (SDI sampled on SCK's rising edge,
// most significant bit first: RANGE, then TRIM[7] down to TRIM[0]) while CS_N is low. The frame is
// shifted into a shadow register and copied to the outputs whole on CS_N's rising edge, and only
// when exactly 9 bits were clocked, so a short or long frame changes nothing. RST_N, asynchronous
// and active low, sets RANGE 0 and code 128, the middle of the first range.
module wento_trim (
    input  logic       RST_N,   // asynchronous reset, active low
    input  logic       SCK,     // SPI clock, mode 0
    input  logic       SDI,     // SPI data, sampled on SCK's rising edge
    input  logic       CS_N,    // frame select, active low; its rising edge ends the frame
    output logic       RANGE,   // to the DAC's range switch
    output logic [7:0] TRIM     // to the DAC's bit switches
);

  // frame shift register and bit count
  logic [8:0] shift;
  logic [3:0] count;            // saturates at 9: any frame longer than 9 bits stays wrong
  logic       frame_ok;         // the last SCK edge of this frame was its 9th

  always_ff @(posedge SCK or negedge RST_N) begin
    if (!RST_N) shift <= 9'd0;
    else if (!CS_N) shift <= {shift[7:0], SDI};
  end

  // cleared while CS_N is high (one asynchronous clear with the reset), so each frame counts from zero
  logic clear_n;
  assign clear_n = RST_N & ~CS_N;

  always_ff @(posedge SCK or negedge clear_n) begin
    if (!clear_n) count <= 4'd0;
    else if (count != 4'd9) count <= count + 4'd1;
  end

  // the frame's verdict, registered on SCK and not cleared by CS_N, so that CS_N's rising edge, which
  // clears the count, never races the load it enables
  always_ff @(posedge SCK or negedge RST_N) begin
    if (!RST_N) frame_ok <= 1'b0;
    else if (!CS_N) frame_ok <= (count == 4'd8);
  end

  // output register, loaded whole at the end of a 9-bit frame
  always_ff @(posedge CS_N or negedge RST_N) begin
    if (!RST_N) {RANGE, TRIM} <= {1'b0, 8'd128};
    else if (frame_ok) {RANGE, TRIM} <= shift;
  end

endmodule
