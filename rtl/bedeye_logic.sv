// -----------------------------------------------------------------------------
// bedeye_logic.sv   Bedeye training logic, sixteen bits
// -----------------------------------------------------------------------------
module bedeye_logic
  import bedeye_pkg::*;
#(
  parameter int NBITS = 16
) (
  // clocks and reset
  input  logic                  rx_clk2g,
  input  logic                  tx_clk2g,
  input  logic                  rst_n,
  output logic                  rx_wclk,

  // data
  input  logic [NBITS*8-1:0]    rx_d,
  input  logic [NBITS*2-1:0]    rx_m,
  output logic [NBITS*8-1:0]    tx_d,

  // receiver controls
  output logic [NBITS*17*6-1:0] trim,
  output logic [NBITS*5*6-1:0]  tap,
  output logic [NBITS-1:0]      cal,
  output logic [NBITS-1:0]      force_en,
  output logic [NBITS*2-1:0]    sel,

  // shared delay
  output logic [3:0]            dly_coarse,
  output logic [4:0]            dly_fine,
  output logic [14:0]           dly_coarse_th,
  output logic [30:0]           dly_fine_th,
  output logic                  dly_upd,

  // duty corrector and detector
  output logic [5:0]            duty,
  output logic                  dcd_chop,
  output logic                  dcd_strobe,
  input  logic                  dcd_dec,

  // APB on rx_wclk
  input  logic                  psel,
  input  logic                  penable,
  input  logic                  pwrite,
  input  logic [11:0]           paddr,
  input  logic [31:0]           pwdata,
  output logic [31:0]           prdata,
  output logic                  pready,
  output logic                  pslverr,

  // training status
  output logic                  irq,
  output logic                  train_done,
  output logic                  train_fail
);

  localparam logic [3:0] COARSE_RESET = 4'd0;
  localparam logic [4:0] FINE_RESET   = 5'd16;

  // ===========================================================================
  // Clocks and resets
  // ===========================================================================
  // The word clocks stop while the 2 GHz reset is asserted, so each word
  // domain is released from its 2 GHz reset and sees two word clock edges in
  // reset even where the reset never had a falling edge.
  logic       rx_rst2g_n;
  logic       rx_rstw_n;
  logic [1:0] rx_phase;
  logic       tx_rst2g_n;
  logic       tx_rstw_n;
  logic [1:0] tx_phase;
  logic       tx_wclk;

  bedeye_reset_sync u_rx_rst2g (.clk(rx_clk2g), .rst_n(rst_n), .rst_sync_n(rx_rst2g_n));
  bedeye_clkdiv4    u_rx_div   (.clk2g(rx_clk2g), .rst_n(rx_rst2g_n), .phase(rx_phase), .wclk(rx_wclk));
  bedeye_reset_sync u_rx_rstw  (.clk(rx_wclk), .rst_n(rx_rst2g_n), .rst_sync_n(rx_rstw_n));

  bedeye_reset_sync u_tx_rst2g (.clk(tx_clk2g), .rst_n(rst_n), .rst_sync_n(tx_rst2g_n));
  bedeye_clkdiv4    u_tx_div   (.clk2g(tx_clk2g), .rst_n(tx_rst2g_n), .phase(tx_phase), .wclk(tx_wclk));
  bedeye_reset_sync u_tx_rstw  (.clk(tx_wclk), .rst_n(tx_rst2g_n), .rst_sync_n(tx_rstw_n));

  // ===========================================================================
  // Register block
  // ===========================================================================
  logic        start;
  logic        error_clear;
  logic        dfe_bypass;
  logic        enable_offset;
  logic        enable_sweep;
  logic        enable_adapt;
  logic        enable_resweep;
  logic        enable_retrim;
  logic        enable_monitor_trim;
  logic        auto_start;
  logic        tx_enable;
  logic [5:0]  preset_vmid;
  logic [6:0]  preset_h1;
  logic [6:0]  preset_h2;
  logic [15:0] pedestals;
  logic [3:0]  coarse_max;
  logic [89:0] coarse_steps;
  logic [5:0]  half_width;
  logic [55:0] timeouts;
  logic [7:0]  cal_wait;
  logic [7:0]  settle_base;
  logic [7:0]  settle_slope;
  logic [7:0]  dly_wait;
  logic [15:0] code_words;
  logic [15:0] scan_words;
  logic [7:0]  move_wait;
  logic [7:0]  start_wait;
  logic [5:0]  cal_tap;
  logic [3:0]  bit_select;
  logic [7:0]  duty_settle;
  logic [3:0]  duty_strobes;
  logic        skip_duty;
  logic        duty_write;
  logic [2:0]  duty_state;
  logic [31:0] status;
  logic [31:0] bit_flags;
  logic [31:0] adapt_flags;
  logic [31:0] delay_state;
  logic [31:0] delay_edges;
  logic        restarted;

  logic [101:0]         sel_trim;
  logic [29:0]          sel_tap;
  logic [29:0]          sel_state;
  logic [55:0]          sel_levels;
  logic [19:0]          sel_flags;
  logic [15:0]          sel_errors;

  bedeye_apb #(.NBITS(NBITS)) u_apb (
    .clk(rx_wclk), .rst_n(rx_rstw_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .start, .error_clear, .dfe_bypass, .enable_offset, .enable_sweep, .enable_adapt,
    .enable_resweep, .enable_retrim, .enable_monitor_trim, .auto_start, .tx_enable,
    .preset_vmid, .preset_h1, .preset_h2, .pedestals, .coarse_max, .coarse_steps, .half_width,
    .timeouts, .cal_wait, .settle_base, .settle_slope, .dly_wait, .code_words, .scan_words, .move_wait,
    .start_wait, .cal_tap, .bit_select, .duty_settle, .duty_strobes, .skip_duty, .duty_write,
    .status, .bit_flags, .adapt_flags, .delay_state, .delay_edges, .restarted, .duty, .duty_state,
    .sel_trim, .sel_tap, .sel_state, .sel_levels, .sel_flags, .sel_errors
  );

  // ===========================================================================
  // Receive path
  // ===========================================================================
  logic [NBITS*32-1:0] rx_word;
  logic [NBITS*8-1:0]  rx_mon;
  logic [NBITS-1:0]    bit_error;
  logic [NBITS*16-1:0] error_words;
  logic                word_error;

  bedeye_rx_gearbox #(.NBITS(NBITS)) u_rx_gearbox (
    .clk2g(rx_clk2g), .rst_n(rx_rst2g_n), .phase(rx_phase),
    .rx_d, .rx_m, .word(rx_word), .mon(rx_mon)
  );

  for (genvar b = 0; b < NBITS; b++) begin : g_checker
    bedeye_prbs7_chk u_chk (
      .clk(rx_wclk), .rst_n(rx_rstw_n), .word(rx_word[b*32 +: 32]), .clear(error_clear),
      .word_error(bit_error[b]), .error_words(error_words[b*16 +: 16])
    );
  end

  assign word_error = |bit_error;

  // ===========================================================================
  // Sequencer and delay sweep
  // ===========================================================================
  logic        preset_load;
  logic        tap_mode;
  logic [1:0]  vmon_mode;
  logic [1:0]  cand;
  logic [2:0]  pattern;
  logic        sar_begin;
  logic        sar_decide;
  logic [2:0]  sar_bit;
  logic        sar_data;
  logic        sar_mon;
  logic        round_first;
  logic        round_second;
  logic        edge_begin;
  logic        edge_decide;
  logic [2:0]  edge_bit;
  logic        count_clear;
  logic        count_en;
  logic        start_preset;
  logic        start_level;
  logic        start_update;
  logic        adapt_busy;
  logic        cal_shared;
  logic        force_shared;
  logic [1:0]  sel_shared;
  logic        busy;
  logic        done;
  logic [2:0]  step;
  logic [5:0]  step_done;
  logic [5:0]  step_fail;
  logic [5:0]  step_timeout;
  logic        monitor_trim_fail;
  logic        duty_start;
  logic        duty_abort;
  logic        duty_done;
  logic        duty_finished;
  logic        duty_timeout;
  logic        duty_range;
  logic        strobe_enable;
  logic [2:0]  passes;
  logic [1:0]  rounds;

  logic        sweep_full;
  logic        sweep_fine;
  logic        sweep_abort;
  logic        sweep_busy;
  logic        sweep_done;
  logic        sweep_empty;
  logic        sweep_moved;
  logic        sweep_one_edge;
  logic        upd_request;
  logic [11:0] left_edge;
  logic [11:0] right_edge;
  logic [11:0] center;

  logic [NBITS*6-1:0] vmon_jump;
  logic [5:0]         vmon_jump_any;
  logic [NBITS-1:0] sar_flag;
  logic [NBITS-1:0] adapt_fault;
  logic [NBITS-1:0] level_flag;
  logic [NBITS-1:0] converged;

  bedeye_sequencer u_sequencer (
    .clk(rx_wclk), .rst_n(rx_rstw_n),
    .start, .auto_start, .enable_offset, .enable_sweep, .enable_adapt, .enable_resweep,
    .enable_retrim, .enable_monitor_trim, .skip_duty, .timeouts, .cal_wait, .start_wait, .settle_base, .settle_slope,
    .vmon_jump(vmon_jump_any), .adapt_busy, .any_sar_flag(|sar_flag), .any_adapt_fault(|adapt_fault),
    .all_converged(&converged), .duty_done, .duty_start, .duty_abort,
    .sweep_done, .sweep_empty, .sweep_moved, .sweep_full, .sweep_fine, .sweep_abort,
    .preset_load, .start_preset, .start_level, .start_update,
    .tap_mode, .vmon_mode, .cand, .pattern, .sar_begin, .sar_decide, .sar_bit,
    .sar_data, .sar_mon, .round_first, .round_second, .edge_begin, .edge_decide, .edge_bit, .count_clear, .count_en,
    .cal(cal_shared), .force_en(force_shared), .sel(sel_shared),
    .busy, .done, .step, .step_done, .step_fail, .step_timeout, .monitor_trim_fail, .duty_finished,
    .duty_timeout, .restarted,
    .passes, .rounds
  );

  bedeye_sweep #(.COARSE_RESET(COARSE_RESET), .FINE_RESET(FINE_RESET)) u_sweep (
    .clk(rx_wclk), .rst_n(rx_rstw_n),
    .start_full(sweep_full), .start_fine(sweep_fine), .abort(sweep_abort),
    .coarse_max, .coarse_steps, .half_width, .code_words, .scan_words, .move_wait, .dly_wait, .word_error,
    .coarse(dly_coarse), .fine(dly_fine), .upd_request, .busy(sweep_busy), .done(sweep_done),
    .empty(sweep_empty), .moved(sweep_moved), .one_edge(sweep_one_edge), .left_edge, .right_edge, .center
  );

  bedeye_duty u_duty (
    .clk(rx_wclk), .rst_n(rx_rstw_n),
    .start(duty_start), .abort(duty_abort), .settle_words(duty_settle), .strobes(duty_strobes),
    .code_write(duty_write), .code_value(pwdata[5:0]), .dec(dcd_dec), .chop(dcd_chop), .strobe_enable,
    .duty, .done(duty_done), .range_end(duty_range)
  );

  // The strobe is a 2 GHz pulse in the second quarter of each word, so the
  // detector has 1.5 ns to decide before the word edge that samples dec.
  always_ff @(posedge rx_clk2g or negedge rx_rst2g_n)
    if (!rx_rst2g_n) dcd_strobe <= 1'b0;
    else             dcd_strobe <= strobe_enable && (rx_phase == 2'd2);

  bedeye_dly_decode #(.COARSE_RESET(COARSE_RESET), .FINE_RESET(FINE_RESET)) u_dly_decode (
    .clk(rx_wclk), .rst_n(rx_rstw_n), .coarse(dly_coarse), .fine(dly_fine),
    .upd_request, .coarse_th(dly_coarse_th), .fine_th(dly_fine_th), .upd(dly_upd)
  );

  // ===========================================================================
  // Bits
  // ===========================================================================
  logic [NBITS*17-1:0]       trim_fail;
  logic [NBITS*EDGE_W-1:0]   edge_search;
  logic [NBITS*LEVELS_W-1:0] levels;
  logic [NBITS*30-1:0]       adapted;
  logic [NBITS*48-1:0]       thresholds;
  logic [2:0]                pattern_bits;
  logic [7:0]                pedestal;
  logic [NBITS-1:0]          level_write;
  logic [LEVEL_W-1:0]        level_value;
  logic                      level_valid;
  logic [NBITS-1:0]          state_write;
  logic [29:0]               state_value;
  logic [29:0]               tap_value;
  logic [47:0]               fine_value;
  logic                      converged_value;
  logic                      fault_value;
  logic [3:0]                index;

  // ---- ones patterns look above their candidate, zeros patterns below
  assign pattern_bits = PATTERNS[pattern*3 +: 3];
  assign pedestal     = pattern_bits[0] ? pedestals[7:0] : pedestals[15:8];

  for (genvar b = 0; b < NBITS; b++) begin : g_lane
    bedeye_lane u_lane (
      .clk(rx_wclk), .rst_n(rx_rstw_n),
      .word(rx_word[b*32 +: 32]), .mon(rx_mon[b*8 +: 8]),
      .cal_tap, .pedestal, .dfe_bypass,
      .preset_load, .tap_mode, .vmon_mode, .cand, .pattern, .pattern_bits,
      .sar_begin, .sar_decide, .sar_bit, .sar_data, .sar_mon, .round_first, .round_second,
      .edge_begin, .edge_decide, .edge_bit, .count_clear, .count_en,
      .level_write(level_write[b]), .level_value, .level_valid,
      .state_write(state_write[b]), .state_value, .tap_value, .fine_value, .converged_value, .fault_value,
      .vmon_jump(vmon_jump[b*6 +: 6]), .sar_flag(sar_flag[b]), .level_flag(level_flag[b]),
      .converged(converged[b]), .adapt_fault(adapt_fault[b]), .trim_fail(trim_fail[b*17 +: 17]),
      .edge_search(edge_search[b*EDGE_W +: EDGE_W]), .levels(levels[b*LEVELS_W +: LEVELS_W]),
      .state(adapted[b*30 +: 30]), .thresholds(thresholds[b*48 +: 48]),
      .trim(trim[b*102 +: 102]), .tap(tap[b*30 +: 30])
    );

    assign cal[b]        = cal_shared;
    assign force_en[b]   = force_shared;
    assign sel[b*2 +: 2] = sel_shared;
  end

  always_comb begin
    vmon_jump_any = '0;
    for (int b = 0; b < NBITS; b++) vmon_jump_any = vmon_jump_any | vmon_jump[b*6 +: 6];
  end

  bedeye_adapt_unit #(.NBITS(NBITS)) u_adapt (
    .clk(rx_wclk), .rst_n(rx_rstw_n),
    .start_preset, .start_level, .start_update, .busy(adapt_busy),
    .dfe_bypass, .preset_vmid, .preset_h1, .preset_h2,
    .pattern_ones(pattern_bits[0]), .edge_search, .levels, .thresholds, .bit_select,
    .first_pass(passes == 3'd0),
    .level_write, .level_value, .level_valid, .state_write, .state_value, .tap_value, .fine_value,
    .converged_value, .fault_value, .index
  );

  // ===========================================================================
  // Status and readback
  // ===========================================================================
  // Readback follows the shared unit's bit while training runs.
  logic [NBITS-1:0] offset_flags;

  always_comb
    for (int b = 0; b < NBITS; b++) offset_flags[b] = |trim_fail[b*17 +: 17];

  assign train_done = done;
  assign train_fail = |step_fail || monitor_trim_fail || duty_range || duty_timeout;
  assign duty_state = {duty_timeout, duty_range, duty_finished};
  assign irq        = done;

  assign status      = {sweep_moved, sweep_empty, rounds, passes, monitor_trim_fail, step_timeout,
                        step_fail, step_done, step, train_fail, done, busy};
  assign bit_flags   = {16'(level_flag), 16'(offset_flags)};
  assign adapt_flags = {16'(adapt_fault), 16'(~converged)};
  assign delay_state = {3'd0, sweep_one_edge, center, sweep_busy, 2'd0, dly_fine, 4'd0, dly_coarse};
  assign delay_edges = {4'd0, right_edge, 4'd0, left_edge};

  assign sel_trim   = trim[index*102 +: 102];
  assign sel_tap    = tap[index*30 +: 30];
  assign sel_state  = adapted[index*30 +: 30];
  assign sel_levels = levels[index*LEVELS_W +: 56];
  assign sel_flags  = {trim_fail[index*17 +: 17], adapt_fault[index], level_flag[index], converged[index]};
  assign sel_errors = error_words[index*16 +: 16];

  // ===========================================================================
  // Transmit path
  // ===========================================================================
  logic [1:0]          tx_enable_sync;
  logic [NBITS*32-1:0] tx_word;

  always_ff @(posedge tx_wclk or negedge tx_rstw_n)
    if (!tx_rstw_n) tx_enable_sync <= 2'b00;
    else            tx_enable_sync <= {tx_enable_sync[0], tx_enable};

  // Each bit starts from its own seed so that neighbours are not aligned
  for (genvar b = 0; b < NBITS; b++) begin : g_generator
    bedeye_prbs7_gen #(.SEED(7'(b + 1))) u_gen (
      .clk(tx_wclk), .rst_n(tx_rstw_n), .enable(tx_enable_sync[1]), .word(tx_word[b*32 +: 32])
    );
  end

  bedeye_tx_gearbox #(.NBITS(NBITS)) u_tx_gearbox (
    .clk2g(tx_clk2g), .rst_n(tx_rst2g_n), .phase(tx_phase), .word(tx_word), .tx_d
  );

endmodule
