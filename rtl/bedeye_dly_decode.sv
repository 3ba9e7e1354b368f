// -----------------------------------------------------------------------------
// bedeye_dly_decode.sv   Delay code to thermometer lines
// -----------------------------------------------------------------------------
module bedeye_dly_decode #(
  parameter logic [3:0] COARSE_RESET = 4'd0,
  parameter logic [4:0] FINE_RESET   = 5'd16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  coarse,
  input  logic [4:0]  fine,
  input  logic        upd_request,
  output logic [14:0] coarse_th,
  output logic [30:0] fine_th,
  output logic        upd
);

  localparam logic [14:0] COARSE_TH_RESET = (15'd1 << COARSE_RESET) - 15'd1;
  localparam logic [30:0] FINE_TH_RESET   = (31'd1 << FINE_RESET) - 31'd1;

  // The lines are registered so that no decoding glitch reaches the delay
  // line, and the strobe follows them by one word.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      coarse_th <= COARSE_TH_RESET;
      fine_th   <= FINE_TH_RESET;
      upd       <= 1'b0;
    end else begin
      coarse_th <= (15'd1 << coarse) - 15'd1;
      fine_th   <= (31'd1 << fine) - 31'd1;
      upd       <= upd_request;
    end

endmodule
