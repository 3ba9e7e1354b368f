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
  logic [5:0]            duty;
  logic                  dcd_chop;
  logic                  dcd_strobe;
  logic                  dcd_dec;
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
                             + 4 + 5 + 15 + 31 + 1 + 6 + 1 + 1 + 32 + 1 + 1 + 1 + 1 + 1;

  // ---- register map: bit-select registers from 0x044 to 0x06c, the last at 0x084
  localparam logic [11:0] ADDR_BIT_SELECT = 12'h040;
  localparam logic [11:0] ADDR_LAST       = 12'h084;
  localparam logic [11:0] ADDR_UNMAPPED   = 12'h088;

  // PLANT_UNKNOWN marks that many output bits unknown, to check the count itself
  logic [OUTPUT_BITS-1:0] plant = '0;
`ifdef PLANT_UNKNOWN
  initial for (int i = 0; i < `PLANT_UNKNOWN; i++) plant[i * 7] = 1'bx;
`endif

  wire [OUTPUT_BITS-1:0] outputs = {rx_wclk, tx_d, trim, tap, cal, force_en, sel, dly_coarse,
                                    dly_fine, dly_coarse_th, dly_fine_th, dly_upd, duty, dcd_chop,
                                    dcd_strobe, prdata, pready,
                                    pslverr, irq, train_done, train_fail} ^ plant;

  logic [OUTPUT_BITS-1:0] unknown;
  int                     seed = 1;
  int                     count;
  int                     read_bits;
  int                     read_unknown;

  task automatic check_outputs();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  endtask

  // ===========================================================================
  // Register port
  // ===========================================================================
  // Every bus input is unknown while psel is low, so that a register or a
  // read path that uses them outside a transfer turns unknown.
  task automatic bus_idle();
    psel    <= 1'b0;
    penable <= 1'bx;
    pwrite  <= 1'bx;
    paddr   <= 'x;
    pwdata  <= 'x;
  endtask

  task automatic transfer(input logic write, input logic [11:0] address, input logic [31:0] data,
                          output logic [31:0] read, output logic error);
    @(posedge rx_wclk) begin
      psel    <= 1'b1;
      penable <= 1'b0;
      pwrite  <= write;
      paddr   <= address;
      pwdata  <= write ? data : 'x;
    end
    @(posedge rx_wclk) penable <= 1'b1;
    @(negedge rx_wclk) begin
      read  = prdata;
      error = pslverr;
      if (pready !== 1'b1) $fatal(1, "no pready at address 0x%03h", address);
      check_outputs();
    end
    @(posedge rx_wclk) bus_idle();
  endtask

  // Each read adds its 32 data bits to the bits checked
  task automatic read_register(input logic [11:0] address);
    logic [31:0] data;
    logic        error;
    transfer(1'b0, address, 'x, data, error);
    if (error !== (address == ADDR_UNMAPPED))
      $fatal(1, "read of 0x%03h answers pslverr %b", address, error);
    read_bits += 32;
    for (int i = 0; i < 32; i++) read_unknown += $isunknown(data[i]);
  endtask

  task automatic select_bit(input int bit_number);
    logic [31:0] data;
    logic        error;
    transfer(1'b1, ADDR_BIT_SELECT, 32'(bit_number), data, error);
    transfer(1'b0, ADDR_BIT_SELECT, 'x, data, error);
    if (error !== 1'b0 || data !== 32'(bit_number))
      $fatal(1, "bit select %0d reads back 0x%08h", bit_number, data);
  endtask

  // ---- every input driven, new data each RX cycle
  always @(posedge rx_clk2g) begin
    rx_d <= {$random(seed), $random(seed), $random(seed), $random(seed)};
    rx_m <= $random(seed);
    dcd_dec <= $random(seed);
  end

  initial begin
    unknown      = '0;
    read_bits    = 0;
    read_unknown = 0;
    rx_d         = '0;
    rx_m         = '0;
    dcd_dec      = 1'b0;
    bus_idle();

    // ---- in reset, both clocks running; the step from x gives the falling edge
    #1 rst_n = 1'b0;
    repeat (16) @(posedge rx_clk2g);
    #100 check_outputs();

    // ---- after release, every register read for every bit select
    rst_n = 1'b1;
    repeat (40) @(posedge rx_clk2g);
    for (int b = 0; b < NBITS; b++) begin
      select_bit(b);
      for (int address = 0; address <= ADDR_LAST; address += 4) read_register(12'(address));
    end
    read_register(ADDR_UNMAPPED);
    repeat (8) @(posedge rx_clk2g);
    #100 check_outputs();

    count = read_unknown;
    for (int i = 0; i < OUTPUT_BITS; i++) count += unknown[i];
    if (OUTPUT_BITS < 64) $fatal(1, "reset bench sees only %0d output bits", OUTPUT_BITS);
    if (read_bits != 32 * (NBITS * (int'(ADDR_LAST) / 4 + 1) + 1))
      $fatal(1, "reset bench read %0d register bits", read_bits);
    $display("unknown_outputs = %0d", count);
    $display("outputs_checked = %0d", OUTPUT_BITS + read_bits);
    $finish;
  end

endmodule
