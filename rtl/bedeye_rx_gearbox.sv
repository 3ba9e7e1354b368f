// -----------------------------------------------------------------------------
// bedeye_rx_gearbox.sv   Four 2 GHz decision groups to one word a bit
// -----------------------------------------------------------------------------
module bedeye_rx_gearbox #(
  parameter int NBITS = 16
) (
  input  logic                clk2g,
  input  logic                rst_n,
  input  logic [1:0]          phase,
  input  logic [NBITS*8-1:0]  rx_d,
  input  logic [NBITS*2-1:0]  rx_m,
  output logic [NBITS*32-1:0] word,
  output logic [NBITS*8-1:0]  mon
);

  logic [NBITS*24-1:0] data_part;
  logic [NBITS*6-1:0]  mon_part;

  // Word bit i is UI i, oldest first; monitor bit 2j is UI 8j, 2j+1 is UI 8j+4.
  // The word and monitor registers change on the phase 3 edge and are read by
  // the word clock two cycles later.
  always_ff @(posedge clk2g or negedge rst_n)
    if (!rst_n) begin
      data_part <= '0;
      mon_part  <= '0;
      word      <= '0;
      mon       <= '0;
    end else begin
      for (int b = 0; b < NBITS; b++) begin
        if (phase == 2'd3) begin
          word[b*32 +: 32] <= {rx_d[b*8 +: 8], data_part[b*24 +: 24]};
          mon[b*8 +: 8]    <= {rx_m[b*2 +: 2], mon_part[b*6 +: 6]};
        end else begin
          data_part[b*24 + 8*phase +: 8] <= rx_d[b*8 +: 8];
          mon_part[b*6 + 2*phase +: 2]   <= rx_m[b*2 +: 2];
        end
      end
    end

endmodule
