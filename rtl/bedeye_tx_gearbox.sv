// -----------------------------------------------------------------------------
// bedeye_tx_gearbox.sv   One word a bit to four 2 GHz groups
// -----------------------------------------------------------------------------
module bedeye_tx_gearbox #(
  parameter int NBITS = 16
) (
  input  logic                clk2g,
  input  logic                rst_n,
  input  logic [1:0]          phase,
  input  logic [NBITS*32-1:0] word,
  output logic [NBITS*8-1:0]  tx_d
);

  logic [NBITS*24-1:0] rest;

  // The word changes on the word clock edge (phase 1 to 2) and is loaded here
  // on the phase 3 edge, two 2 GHz cycles later.
  always_ff @(posedge clk2g or negedge rst_n)
    if (!rst_n) begin
      rest <= '0;
      tx_d <= '0;
    end else begin
      for (int b = 0; b < NBITS; b++) begin
        if (phase == 2'd3) begin
          tx_d[b*8 +: 8]  <= word[b*32 +: 8];
          rest[b*24 +: 24] <= word[b*32 + 8 +: 24];
        end else begin
          tx_d[b*8 +: 8]  <= rest[b*24 +: 8];
          rest[b*24 +: 24] <= {8'd0, rest[b*24 + 8 +: 16]};
        end
      end
    end

endmodule
