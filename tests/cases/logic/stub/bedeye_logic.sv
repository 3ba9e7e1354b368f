// -----------------------------------------------------------------------------
// bedeye_logic.sv   port-compatible stand-in for the model's wrapper test
// -----------------------------------------------------------------------------
// Every bit sends PRBS7 and holds codes that differ by bit and slicer, so that the
// wrapper's field offsets can be checked against a known answer.
module bedeye_logic #(parameter int NBITS = 16) (
  input  logic                  rx_clk2g,
  input  logic                  tx_clk2g,
  input  logic                  rst_n,
  output logic                  rx_wclk,
  input  logic [NBITS*8-1:0]    rx_d,
  input  logic [NBITS*2-1:0]    rx_m,
  output logic [NBITS*8-1:0]    tx_d,
  output logic [NBITS*17*6-1:0] trim,
  output logic [NBITS*5*6-1:0]  tap,
  output logic [NBITS-1:0]      cal,
  output logic [NBITS-1:0]      force_en,
  output logic [NBITS*2-1:0]    sel,
  output logic [3:0]            dly_coarse,
  output logic [4:0]            dly_fine,
  output logic [14:0]           dly_coarse_th,
  output logic [30:0]           dly_fine_th,
  output logic                  dly_upd,
  output logic [5:0]            duty,
  output logic                  dcd_chop,
  output logic                  dcd_strobe,
  input  logic                  dcd_dec,
  input  logic                  psel,
  input  logic                  penable,
  input  logic                  pwrite,
  input  logic [11:0]           paddr,
  input  logic [31:0]           pwdata,
  output logic [31:0]           prdata,
  output logic                  pready,
  output logic                  pslverr,
  output logic                  irq,
  output logic                  train_done,
  output logic                  train_fail
);

  logic [6:0]  state;
  logic [1:0]  divide;
  logic [11:0] count;
  logic [31:0] register;

  // ---- PRBS7, eight bits a cycle, oldest first
  always_ff @(posedge tx_clk2g or negedge rst_n)
    if (!rst_n) state <= 7'h7f;
    else for (int i = 0; i < 8; i++) state = {state[5:0], state[6] ^ state[5]};

  always_comb begin
    logic [6:0] s;
    s = state;
    for (int i = 0; i < 8; i++) begin
      for (int b = 0; b < NBITS; b++) tx_d[b*8 + i] = s[6];
      s = {s[5:0], s[6] ^ s[5]};
    end
  end

  // ---- word clock and a done bit after 1024 cycles
  always_ff @(posedge rx_clk2g or negedge rst_n)
    if (!rst_n) begin
      divide <= '0;
      count  <= '0;
    end else begin
      divide <= divide + 2'd1;
      if (!count[10]) count <= count + 12'd1;
    end

  assign rx_wclk    = divide[1];
  assign train_done = count[10];
  assign train_fail = 1'b0;
  assign irq        = 1'b0;

  // ---- codes that name their own place
  always_comb begin
    for (int b = 0; b < NBITS; b++) begin
      for (int k = 0; k < 17; k++) trim[(b*17 + k)*6 +: 6] = 6'((b*17 + k) % 64);
      for (int l = 0; l < 5; l++)  tap[(b*5 + l)*6 +: 6]   = 6'((b*5 + l + 7) % 64);
    end
  end

  assign cal           = '0;
  assign force_en      = '0;
  assign sel           = '0;
  assign dly_coarse    = 4'd2;
  assign dly_fine      = 5'd9;
  assign dly_coarse_th = 15'b000_0000_0000_0011;
  assign dly_fine_th   = 31'h0000_01ff;
  assign dly_upd       = 1'b1;

  // ---- one read-write register at every address
  always_ff @(posedge rx_wclk or negedge rst_n)
    if (!rst_n) register <= 32'h0000_0a14;
    else if (psel && penable && pwrite) register <= pwdata;

  // ---- the duty code follows the register, as the real one reads back its port
  assign duty       = register[5:0];
  assign dcd_chop   = 1'b0;
  assign dcd_strobe = 1'b0;

  assign prdata  = register;
  assign pready  = 1'b1;
  assign pslverr = 1'b0;

endmodule
