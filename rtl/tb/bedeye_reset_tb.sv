// -----------------------------------------------------------------------------
// bedeye_reset_tb.sv   Unknown outputs after reset
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module bedeye_reset_tb;

  localparam int NBITS = 16;

  logic rx_clk2g = 1'b0;
  logic tx_clk2g = 1'b0;
  logic rst_n;
  logic rx_wclk;

  logic [NBITS*8-1:0]    rx_d;
  logic [NBITS*2-1:0]    rx_m;
  logic [NBITS*8-1:0]    tx_d;
  logic [NBITS*17*6-1:0] trim;
  logic [NBITS*5*6-1:0]  tap;
  logic [NBITS-1:0]      cal;
  logic [NBITS-1:0]      force_en;
  logic [NBITS*2-1:0]    sel;
  logic [3:0]            dly_coarse;
  logic [4:0]            dly_fine;
  logic [14:0]           dly_coarse_th;
  logic [30:0]           dly_fine_th;
  logic                  dly_upd;
  logic                  psel;
  logic                  penable;
  logic                  pwrite;
  logic [11:0]           paddr;
  logic [31:0]           pwdata;
  logic [31:0]           prdata;
  logic                  pready;
  logic                  pslverr;
  logic                  irq;
  logic                  train_done;
  logic                  train_fail;

  bedeye_logic #(.NBITS(NBITS)) dut (.*);

  // The RX and TX clocks run at slightly different periods, as separate domains
  always #250 rx_clk2g = ~rx_clk2g;
  always #251 tx_clk2g = ~tx_clk2g;

  localparam int OUTPUT_BITS = 1 + NBITS*8 + NBITS*17*6 + NBITS*5*6 + NBITS + NBITS + NBITS*2
                             + 4 + 5 + 15 + 31 + 1 + 32 + 1 + 1 + 1 + 1 + 1;

  // PLANT_UNKNOWN marks that many output bits unknown, to check the count itself
  logic [OUTPUT_BITS-1:0] plant = '0;
`ifdef PLANT_UNKNOWN
  initial for (int i = 0; i < `PLANT_UNKNOWN; i++) plant[i * 7] = 1'bx;
`endif

  wire [OUTPUT_BITS-1:0] outputs = {rx_wclk, tx_d, trim, tap, cal, force_en, sel, dly_coarse,
                                    dly_fine, dly_coarse_th, dly_fine_th, dly_upd, prdata, pready,
                                    pslverr, irq, train_done, train_fail} ^ plant;

  logic [OUTPUT_BITS-1:0] unknown;
  int                     seed = 1;
  int                     count;

  task automatic check_outputs();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  endtask

  // ---- every input driven, new data each RX cycle
  always @(posedge rx_clk2g) begin
    rx_d <= {$random(seed), $random(seed), $random(seed), $random(seed)};
    rx_m <= $random(seed);
  end

  initial begin
    unknown = '0;
    rx_d    = '0;
    rx_m    = '0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = 12'h008;
    pwdata  = '0;

    // ---- in reset, both clocks running; the step from x gives the falling edge
    #1 rst_n = 1'b0;
    repeat (16) @(posedge rx_clk2g);
    #100 check_outputs();

    // ---- after release, status read over APB
    rst_n = 1'b1;
    repeat (40) @(posedge rx_clk2g);
    @(posedge rx_wclk) psel <= 1'b1;
    @(posedge rx_wclk) penable <= 1'b1;
    #100 check_outputs();
    @(posedge rx_wclk) begin psel <= 1'b0; penable <= 1'b0; end
    repeat (8) @(posedge rx_clk2g);
    #100 check_outputs();

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) count += unknown[i];
    if (OUTPUT_BITS < 64) $fatal(1, "reset bench sees only %0d output bits", OUTPUT_BITS);
    $display("unknown_outputs = %0d", count);
    $display("outputs_checked = %0d", OUTPUT_BITS);
    $finish;
  end

endmodule
