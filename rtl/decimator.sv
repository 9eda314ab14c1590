// Sinc3 CIC decimator of ratio 64 or 128 that turns the modulator's bitstream into 22-bit words.
// The bit is registered on the falling edge of clk_dig, half a period after the comparator
// decides, and three integrators add it up on every rising edge. On every 64th or 128th edge
// three combs difference the last integrator into word, and valid is asserted for that one cycle.
// Every register wraps at 22 bits, which is exact because no word exceeds 128^3 = 2^21.
// Power-down (pd) clears it as reset does, so no word comes while the modulator is off.

`timescale 1ns / 1ps

module decimator (
    input  logic        clk_dig,
    input  logic        reset,
    input  logic        pd,
    input  logic        ratio128,
    input  logic        bit_in,
    output logic [21:0] word,
    output logic        valid
);

  localparam int Width = 22;

  logic             sample;
  logic             long_frame;
  logic [Width-1:0] integrator1, integrator2, integrator3;
  logic [Width-1:0] delay1, delay2, delay3;
  logic [Width-1:0] comb1, comb2, comb3;
  logic [6:0]       phase;
  logic             frame_end;

  // The sample needs no reset: the integrators ignore it while reset or pd is asserted, and
  // the first cycle after release then always takes the bit decided at the last such edge.
  always_ff @(negedge clk_dig)
    sample <= bit_in;

  // The ratio is loaded only while the decimator is held, so a change at any other time
  // waits for the next reset instead of cutting a frame short.
  always_ff @(posedge clk_dig)
    if (reset || pd) long_frame <= ratio128;

  assign frame_end = long_frame ? (phase == 7'd127) : (phase == 7'd63);

  // Combs at the output rate
  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk_dig) begin
    if (reset || pd) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      delay1      <= '0;
      delay2      <= '0;
      delay3      <= '0;
      phase       <= '0;
      word        <= '0;
      valid       <= 1'b0;
    end else begin
      integrator1 <= integrator1 + Width'(sample);
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
      phase       <= frame_end ? 7'd0 : phase + 7'd1;
      valid       <= 1'b0;

      if (frame_end) begin
        delay1 <= integrator3;
        delay2 <= comb1;
        delay3 <= comb2;
        word   <= comb3;
        valid  <= 1'b1;
      end
    end
  end

endmodule
