// -----------------------------------------------------------------------------
// bedeye_smoke_tb.sv   Training run on a behavioural channel
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module bedeye_smoke_tb;

  localparam int    NBITS     = 4;
  localparam int    LATENCY   = 40;
  localparam int    HISTORY   = 1024;
  localparam real   UI_PS     = 62.5;
  localparam real   FINE_PS   = 1.5;
  localparam real   COARSE_PS = 30.0;
  localparam real   TRIM_MV   = 3.0;
  localparam real   DUTY_PS   = 1.0;

  // ---- channel, bus in mV for a 0/1 stream
  real bus_zero   = 20.0;
  real cursor_pre = 10.0;
  real cursor_c0  = 200.0;
  real cursor_h1  = 70.0;
  real cursor_h2  = 24.0;
  real eye_half   = 12.0;
  real clock_ps   = 10.0;
  real duty_error = 6.0;
  real dcd_raw    = 1.5;
  real offset_mv [NBITS][17];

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
  logic                  dcd_dec = 1'b0;
  logic                  psel    = 1'b0;
  logic                  penable = 1'b0;
  logic                  pwrite  = 1'b0;
  logic [11:0]           paddr   = '0;
  logic [31:0]           pwdata  = '0;
  logic [31:0]           prdata;
  logic                  pready;
  logic                  pslverr;
  logic                  irq;
  logic                  train_done;
  logic                  train_fail;

  bedeye_logic #(.NBITS(NBITS)) dut (.*);

  always #250 rx_clk2g = ~rx_clk2g;
  always #250 tx_clk2g = ~tx_clk2g;

  // ===========================================================================
  // Transmitted bits
  // ===========================================================================
  logic        sent [NBITS][HISTORY];
  longint      tx_ui = 0;

  always @(posedge tx_clk2g) begin
    for (int b = 0; b < NBITS; b++)
      for (int i = 0; i < 8; i++) sent[b][(tx_ui + i) % HISTORY] = tx_d[b*8 + i];
    tx_ui = tx_ui + 8;
  end

  // ===========================================================================
  // Receiver
  // ===========================================================================
  real    sample_ps;
  real    vmon_mv;
  real    noise;
  logic   decision [NBITS][2];
  longint rx_ui = 0;
  int     seed = 7;
  bit     dead_input = 1'b0;

  function automatic real tap_mv(input logic [5:0] code);
    return 700.0 * (6.0 + real'(code)) / 148.0;
  endfunction

  function automatic logic bit_at(input int b, input longint ui);
    if (ui < 0) return 1'b0;
    return sent[b][ui % HISTORY];
  endfunction

  function automatic real bus_mv(input int b, input longint ui);
    if (dead_input) return bus_zero;
    return bus_zero + cursor_pre * bit_at(b, ui + 1) + cursor_c0 * bit_at(b, ui)
         + cursor_h1 * bit_at(b, ui - 1) + cursor_h2 * bit_at(b, ui - 2);
  endfunction

  function automatic real trip_mv(input int b, input int k, input real reference);
    return reference + offset_mv[b][k] + TRIM_MV * (real'(trim[(b*17 + k)*6 +: 6]) - 32.0);
  endfunction

  always @(posedge rx_clk2g) begin
    real phase;
    real bus;
    int  k;
    int  cand;
    sample_ps = dly_coarse * COARSE_PS + dly_fine * FINE_PS + clock_ps;
    phase     = sample_ps - UI_PS * $floor(sample_ps / UI_PS);
    for (int b = 0; b < NBITS; b++) begin
      vmon_mv = tap_mv(tap[b*30 + 24 +: 6]);
      for (int i = 0; i < 8; i++) begin
        longint ui;
        ui    = rx_ui + i - LATENCY;
        noise = ($dist_uniform(seed, -2000, 2000)) / 1000.0;
        if (phase < UI_PS / 2 - eye_half || phase > UI_PS / 2 + eye_half)
          noise = noise + $dist_uniform(seed, -300, 300);
        bus = cal[b] ? vmon_mv : bus_mv(b, ui) + noise;
        if (force_en[b])
          cand = {~sel[b*2 + 1], ~sel[b*2]};
        else
          cand = {~decision[b][1], ~decision[b][0]};
        k = 4 * (i % 4) + cand;
        decision[b][0] = decision[b][1];
        decision[b][1] = bus > trip_mv(b, k, tap_mv(tap[b*30 + cand*6 +: 6]));
        rx_d[b*8 + i] <= decision[b][1];
        if (i == 0 || i == 4)
          rx_m[b*2 + i/4] <= bus > trip_mv(b, 16, vmon_mv);
      end
    end
    rx_ui = rx_ui + 8;
  end

  // ===========================================================================
  // Quadrature detector
  // ===========================================================================
  // p0 to p90 against p90 to p180, with a raw offset that changes sign with chop
  always @(posedge dcd_strobe) begin
    real first;
    first    = UI_PS + duty_error + DUTY_PS * (real'(duty) - 32.0);
    dcd_dec <= (first < 2.0 * UI_PS - first + (dcd_chop ? -dcd_raw : dcd_raw)) ^ dcd_chop;
  end

  // ===========================================================================
  // APB
  // ===========================================================================
  task automatic apb_read(input logic [11:0] address, output logic [31:0] data);
    @(posedge rx_wclk);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
    @(posedge rx_wclk);
    penable <= 1'b1;
    @(posedge rx_wclk);
    data = prdata;
    psel <= 1'b0; penable <= 1'b0;
  endtask

  task automatic apb_write(input logic [11:0] address, input logic [31:0] data);
    @(posedge rx_wclk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data;
    @(posedge rx_wclk);
    penable <= 1'b1;
    @(posedge rx_wclk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  // ===========================================================================
  // Run
  // ===========================================================================
  logic [31:0] value;
  logic [31:0] status;
  int          last_step = -1;
  longint      start_time;

  initial begin
    rx_d = '0;
    rx_m = '0;
    for (int b = 0; b < NBITS; b++) begin
      decision[b][0] = 1'b0;
      decision[b][1] = 1'b0;
      for (int k = 0; k < 17; k++) offset_mv[b][k] = $dist_uniform(seed, -40, 40);
    end
    if ($test$plusargs("dead")) dead_input = 1'b1;
    if ($test$plusargs("badslicer")) offset_mv[1][5] = 130.0;

    #1 rst_n = 1'b0;
    #2000 rst_n = 1'b1;
    start_time = $time;

    fork
      begin
        wait (train_done === 1'b1);
      end
      begin
        forever begin
          @(posedge rx_wclk);
          if (dut.step != last_step) begin
            $display("%8.3f us  step %0d  coarse %0d fine %0d", ($time - start_time) / 1.0e6,
                     dut.step, dly_coarse, dly_fine);
            last_step = dut.step;
          end
        end
      end
      begin
        #400us;
        $display("time-out of the testbench");
      end
    join_any
    disable fork;

    apb_read(12'h008, status);
    $display("training_us = %0.3f", ($time - start_time) / 1.0e6);
    $display("status = %08h  busy %0d done %0d fail %0d step_done %06b step_fail %06b timeout %06b passes %0d rounds %0d",
             status, status[0], status[1], status[2], status[11:6], status[17:12], status[23:18],
             status[27:25], status[29:28]);
    apb_read(12'h078, value);
    $display("duty code %0d done %0d range_end %0d timeout %0d", value[5:0], value[8], value[9], value[10]);
    apb_read(12'h034, value);
    $display("delay coarse %0d fine %0d centre %0d (half codes) one_edge %0d", value[3:0], value[12:8],
             value[27:16], value[28]);
    apb_read(12'h038, value);
    $display("edges left %0d right %0d (half codes)", value[11:0], value[27:16]);
    apb_read(12'h00c, value);
    $display("bit flags %08h", value);
    for (int b = 0; b < NBITS; b++) begin
      logic [31:0] edges_a;
      logic [31:0] edges_b;
      logic [31:0] taps;
      logic [31:0] vmid_h1;
      logic [31:0] h2;
      logic [31:0] state;
      apb_write(12'h040, b);
      apb_read(12'h060, edges_a);
      apb_read(12'h064, edges_b);
      apb_read(12'h054, taps);
      apb_read(12'h058, vmid_h1);
      apb_read(12'h05c, h2);
      apb_read(12'h068, state);
      $display("bit %0d edges (taps) %0d %0d %0d %0d %0d %0d %0d %0d  vmid %0.3f h1 %0.3f h2 %0.3f taps %0d %0d %0d %0d %0d state %08h",
               b, edges_a[5:0], edges_a[13:8], edges_a[21:16], edges_a[29:24], edges_b[5:0], edges_b[13:8],
               edges_b[21:16], edges_b[29:24], $signed(vmid_h1[9:0]) / 8.0, $signed(vmid_h1[25:16]) / 8.0, $signed(h2[9:0]) / 8.0,
               taps[5:0], taps[11:6], taps[17:12], taps[23:18], taps[29:24], state);
    end
    apb_write(12'h004, 32'h3fc | 32'h400);
    repeat (200) @(posedge rx_wclk);
    for (int b = 0; b < NBITS; b++) begin
      apb_write(12'h040, b);
      apb_read(12'h06c, value);
      $display("bit %0d error words in 200 after training %0d", b, value[15:0]);
    end
    $finish;
  end

endmodule
