// -----------------------------------------------------------------------------
// bedeye_clkdiv4.sv   Word clock divided from the 2 GHz clock
// -----------------------------------------------------------------------------
module bedeye_clkdiv4 (
  input  logic       clk2g,
  input  logic       rst_n,
  output logic [1:0] phase,
  output logic       wclk
);

  // The word clock rises on the edge that takes phase from 1 to 2, two 2 GHz
  // cycles after each gearbox load, so both sides see a stable word.
  always_ff @(posedge clk2g or negedge rst_n)
    if (!rst_n) phase <= 2'd0;
    else        phase <= phase + 2'd1;

  assign wclk = phase[1];

endmodule
