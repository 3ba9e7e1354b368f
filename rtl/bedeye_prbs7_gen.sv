// -----------------------------------------------------------------------------
// bedeye_prbs7_gen.sv   PRBS7 generator, 32 bits a word
// -----------------------------------------------------------------------------
module bedeye_prbs7_gen #(
  parameter logic [6:0] SEED = 7'h7f
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  output logic [31:0] word
);

  logic [6:0]  state;
  logic [31:0] next_bits;

  // x^7 + x^6 + 1: s[n] = s[n-6] ^ s[n-7], bit 0 of the word sent first
  function automatic logic [31:0] extend(input logic [6:0] seed);
    logic [38:0] bits;
    bits = {32'd0, seed};
    for (int i = 0; i < 32; i++)
      bits[i+7] = bits[i+1] ^ bits[i];
    return bits[38:7];
  endfunction

  assign next_bits = extend(state);

  // The word is read by the 2 GHz gearbox two cycles after each state change
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) state <= SEED;
    else        state <= next_bits[31:25];

  assign word = enable ? next_bits : 32'd0;

endmodule
