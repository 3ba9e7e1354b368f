// -----------------------------------------------------------------------------
// bedeye_lane.sv   Trims, taps and monitor counts of one bit
// -----------------------------------------------------------------------------
module bedeye_lane
  import bedeye_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,

  // decisions of one word
  input  logic [31:0]        word,
  input  logic [7:0]         mon,

  // configuration
  input  logic [5:0]         cal_tap,
  input  logic [7:0]         pedestal,
  input  logic               dfe_bypass,

  // commands
  input  logic               preset_load,
  input  logic               tap_mode,
  input  logic [1:0]         vmon_mode,
  input  logic [1:0]         cand,
  input  logic [2:0]         pattern,
  input  logic [2:0]         pattern_bits,
  input  logic               sar_begin,
  input  logic               sar_decide,
  input  logic [2:0]         sar_bit,
  input  logic               sar_data,
  input  logic               sar_mon,
  input  logic               round_first,
  input  logic               round_second,
  input  logic               edge_begin,
  input  logic               edge_decide,
  input  logic [2:0]         edge_bit,
  input  logic               count_clear,
  input  logic               count_en,

  // results of the shared adaptation unit
  input  logic               level_write,
  input  logic [LEVEL_W-1:0] level_value,
  input  logic               level_valid,
  input  logic               state_write,
  input  logic [29:0]        state_value,
  input  logic [29:0]        tap_value,
  input  logic [47:0]        fine_value,
  input  logic               converged_value,
  input  logic               fault_value,

  // status
  output logic [5:0]         vmon_jump,
  output logic               sar_flag,
  output logic               level_flag,
  output logic               converged,
  output logic               adapt_fault,
  output logic [16:0]        trim_fail,
  output logic [EDGE_W-1:0]  edge_search,
  output logic [LEVELS_W-1:0] levels,
  output logic [29:0]        state,
  output logic [47:0]        thresholds,

  // analog controls
  output logic [SLICERS*6-1:0] trim,
  output logic [29:0]        tap
);

  function automatic logic [5:0] saturate_tap(input logic signed [8:0] value);
    if (value < 0)            return 6'd0;
    else if (value > 9'sd63)  return 6'd63;
    else                      return value[5:0];
  endfunction

  // ===========================================================================
  // Taps
  // ===========================================================================
  // Thresholds c11 c10 c01 c00 and the vmid tap are written by the shared
  // unit; vmon follows the sequencer's choice of source. DFE bypass drives
  // the four threshold lines from the stored vmid tap and leaves the stored
  // thresholds in place, so clearing it restores them. The four thresholds
  // are also kept in sixteenths of a tap, as the shared unit formed them
  // before rounding, for its next pass.
  logic [5:0]        stored_tap [5];
  logic [47:0]       stored_fine;
  logic [1:0]        pattern_cand;
  logic signed [8:0] center;
  logic [4:0]        edge_code;
  logic [5:0]        vmon;
  logic [5:0]        vmon_next;
  logic              tap_override;
  logic [5:0]        override_tap;

  // Candidate c is v(d1,d2) with c = {~d1, ~d2}, so c = 0 is v11 and c = 3 is v00
  assign pattern_cand = {~pattern_bits[1], ~pattern_bits[2]};
  assign center       = 9'(stored_tap[{1'b0, pattern_cand}]) + 9'(signed'(pedestal));

  always_comb
    case (vmon_mode)
      VMON_WINDOW: vmon_next = saturate_tap(center + 9'(edge_code) - 9'sd16);
      VMON_CENTER: vmon_next = saturate_tap(center);
      VMON_CAND:   vmon_next = stored_tap[{1'b0, cand}];
      default:     vmon_next = stored_tap[4];
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int t = 0; t < 5; t++) stored_tap[t] <= 6'd36;
      stored_fine <= {4{12'd576}};
      vmon      <= 6'd36;
      vmon_jump <= '0;
    end else begin
      if (state_write) begin
        for (int t = 0; t < 5; t++) stored_tap[t] <= tap_value[t*6 +: 6];
        stored_fine <= fine_value;
      end
      vmon      <= vmon_next;
      vmon_jump <= (vmon_next > vmon) ? vmon_next - vmon : vmon - vmon_next;
    end

  // ---- one override tap for calibration and bypass
  assign tap_override = (tap_mode == TAP_CAL) || dfe_bypass;
  assign override_tap = (tap_mode == TAP_CAL) ? cal_tap : stored_tap[4];

  assign thresholds = stored_fine;

  always_comb begin
    for (int t = 0; t < 4; t++)
      tap[t*6 +: 6] = tap_override ? override_tap : stored_tap[t];
    tap[24 +: 6] = (tap_mode == TAP_CAL) ? cal_tap : vmon;
  end

  // ===========================================================================
  // Trim search
  // ===========================================================================
  // Slicer k = 4*phase + candidate, the monitor is 16. Under force every phase
  // shows the selected candidate, so one search serves each phase (slot 0 to
  // 3) and one the monitor (slot 4), and each writes back to its slicer.
  logic [5:0] trim_code   [SLICERS];
  logic [5:0] slot_code   [5];
  logic [5:0] slot_next   [5];
  logic [3:0] slot_ones   [5];
  logic [4:0] slot_active;
  logic [4:0] slot_flag;
  logic [3:0] first_ones  [5];
  logic [4:0] raised;
  logic [5:0] bit_mask;
  logic [5:0] next_mask;

  // The tested bit is kept when the slicer still decides one, so the trip
  // point, which rises with the code, ends just above the reference. Each
  // step takes the majority of the eight samples in a word, because a single
  // sample is decided by the noise in the last steps.
  assign bit_mask  = 6'd1 << sar_bit;
  assign next_mask = bit_mask >> 1;

  always_comb begin
    for (int p = 0; p < 4; p++) begin
      logic [7:0] samples;
      for (int j = 0; j < 8; j++) samples[j] = word[4*j + p];
      slot_ones[p]   = 4'($countones(samples));
      slot_code[p]   = trim_code[4*p + int'(cand)];
      slot_active[p] = sar_data;
    end
    slot_ones[4]   = 4'($countones(mon));
    slot_code[4]   = trim_code[MONITOR];
    slot_active[4] = sar_mon;

    // ---- rounding to the nearest code
    // The search ends on the highest code that still decides one. The code
    // above it is taken instead when the ones counted at both codes exceed
    // half the samples, which puts the trip point nearer the reference.
    for (int g = 0; g < 5; g++) begin
      if (round_first)
        slot_next[g] = (slot_code[g] != 6'd63) ? slot_code[g] + 6'd1 : slot_code[g];
      else if (round_second)
        slot_next[g] = (raised[g] && (5'(first_ones[g]) + 5'(slot_ones[g]) <= 5'd8)) ? slot_code[g] - 6'd1
                                                                                    : slot_code[g];
      else if (sar_begin)
        slot_next[g] = 6'(TRIM_MID);
      else
        slot_next[g] = (slot_code[g] & ~(bit_mask & {6{slot_ones[g] < 4'd4}})) | next_mask;
      slot_flag[g] = (slot_next[g] == 6'd0) || (slot_next[g] == 6'd63);
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < SLICERS; k++) trim_code[k] <= 6'(TRIM_MID);
      for (int g = 0; g < 5; g++) first_ones[g] <= '0;
      raised    <= '0;
      trim_fail <= '0;
      sar_flag  <= 1'b0;
    end else begin
      if (round_first)
        for (int g = 0; g < 5; g++) begin
          first_ones[g] <= slot_ones[g];
          raised[g]     <= slot_code[g] != 6'd63;
        end
      if (sar_begin) sar_flag <= 1'b0;
      if (round_first || round_second || sar_begin || sar_decide) begin
        for (int p = 0; p < 4; p++)
          if (slot_active[p]) trim_code[4*p + int'(cand)] <= slot_next[p];
        if (slot_active[4]) trim_code[MONITOR] <= slot_next[4];
      end
      if (sar_decide && sar_bit == 3'd0) begin
        for (int p = 0; p < 4; p++)
          if (slot_active[p]) trim_fail[4*p + int'(cand)] <= slot_flag[p];
        if (slot_active[4]) trim_fail[MONITOR] <= slot_flag[4];
        if (|(slot_active & slot_flag)) sar_flag <= 1'b1;
      end
    end

  always_comb
    for (int k = 0; k < SLICERS; k++) trim[k*6 +: 6] = trim_code[k];

  // ===========================================================================
  // Conditioned monitor counts
  // ===========================================================================
  // Monitor sample j sits at UI 4j; its pattern is the decisions at UI 4j-2,
  // 4j-1 and 4j, the first two taken from the previous word when j = 0.
  // PRBS7 matches each three-bit pattern 128 times in 127 words, so the
  // counters saturate well above that.
  logic [1:0]  previous;
  logic [33:0] history;
  logic [8:0]  matched;
  logic [8:0]  ones;
  logic [7:0]  match;
  logic [9:0]  matched_sum;
  logic [8:0]  ones_sum;

  always_comb begin
    history = {word, previous};
    for (int j = 0; j < 8; j++)
      match[j] = {history[4*j], history[4*j + 1], history[4*j + 2]} == pattern_bits;
    matched_sum = 10'(matched) + 10'($countones(match));
    ones_sum    = ones + 9'($countones(match & mon));
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous <= '0;
      matched  <= '0;
      ones     <= '0;
    end else begin
      previous <= word[31:30];
      if (count_clear) begin
        matched <= '0;
        ones    <= '0;
      end else if (count_en && !matched_sum[9]) begin
        matched <= matched_sum[8:0];
        ones    <= ones_sum;
      end
    end

  // ===========================================================================
  // Edge search
  // ===========================================================================
  // Successive approximation for the highest code at which a ones pattern
  // still reads all ones, or a zeros pattern still reads some ones. Either
  // way the next code up is the inner edge of the histogram, which is where
  // the exhaustive search puts the end of the clean range. tail keeps the
  // count of samples past the reference at the last code decided beyond the
  // edge, which in a successive approximation is always the code next to it.
  logic [4:0] edge_result;
  logic [4:0] edge_result_next;
  logic       before_edge;
  logic       before_seen;
  logic       beyond_seen;
  logic       sparse;
  logic [6:0] tail;
  logic [8:0] beyond_count;

  // samples on the far side of the reference at the code next to the edge
  assign beyond_count = pattern_bits[0] ? matched - ones : ones;

  assign before_edge           = pattern_bits[0] ? (ones == matched) : (ones != 0);
  assign edge_result_next = before_edge ? edge_code : edge_result;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      edge_code    <= 5'd16;
      edge_result  <= '0;
      before_seen  <= 1'b0;
      beyond_seen <= 1'b0;
      sparse       <= 1'b0;
      tail         <= '0;
    end else if (edge_begin) begin
      edge_code    <= 5'd16;
      edge_result  <= '0;
      before_seen  <= 1'b0;
      beyond_seen <= 1'b0;
      sparse       <= 1'b0;
      tail         <= '0;
    end else if (edge_decide) begin
      if (before_edge) before_seen <= 1'b1;
      else             beyond_seen <= 1'b1;
      if (before_edge != pattern_bits[0])
        tail <= (beyond_count > 9'd127) ? 7'd127 : beyond_count[6:0];
      if (matched < 9'(MIN_MATCHED)) sparse <= 1'b1;
      edge_result <= edge_result_next;
      if (edge_bit != 3'd0)
        edge_code <= edge_result_next | (5'd1 << (edge_bit - 3'd1));
      else
        edge_code <= edge_result_next;
    end

  assign edge_search = {center, before_seen, beyond_seen, sparse, tail, edge_result};

  // ===========================================================================
  // Levels and adapted state
  // ===========================================================================
  // Each pattern keeps its edge tap as measured, whether the edge is usable,
  // the bound flag of an unusable edge, and how far the edge lies past its
  // tap, away from the eye, in eighths of a tap. Only the first two are read
  // back.
  logic [PATTERN_COUNT*6-1:0] level_store;
  logic [PATTERN_COUNT-1:0]   level_ok;
  logic [PATTERN_COUNT-1:0]   level_aux;
  logic [PATTERN_COUNT*4-1:0] level_frac;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      level_store  <= '0;
      level_ok     <= '0;
      level_aux    <= '0;
      level_frac   <= '0;
      level_flag   <= 1'b0;
      converged    <= 1'b0;
      adapt_fault  <= 1'b0;
      state        <= '0;
    end else begin
      if (preset_load) begin
        level_store  <= '0;
        level_ok     <= '0;
        level_aux    <= '0;
        level_frac   <= '0;
        level_flag   <= 1'b0;
        converged    <= 1'b0;
        adapt_fault  <= 1'b0;
      end else if (level_write) begin
        level_store[pattern*6 +: 6]  <= level_value[5:0];
        level_ok[pattern]            <= level_valid;
        level_aux[pattern]           <= level_value[6];
        level_frac[pattern*4 +: 4]   <= level_value[10:7];
        if (!level_valid) level_flag <= 1'b1;
      end
      if (state_write) begin
        state       <= state_value;
        converged   <= converged_value;
        adapt_fault <= fault_value;
      end
    end

  assign levels = {level_frac, level_aux, level_ok, level_store};

endmodule
