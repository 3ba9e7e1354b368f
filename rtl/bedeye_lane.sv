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
  input  logic               med_begin,
  input  logic               med_decide,
  input  logic [2:0]         med_bit,
  input  logic               tie_begin,
  input  logic               tie_phase,
  input  logic               count_clear,
  input  logic               count_en,

  // results of the shared adaptation unit
  input  logic               level_write,
  input  logic [8:0]         level_value,
  input  logic               level_valid,
  input  logic               state_write,
  input  logic [29:0]        state_value,
  input  logic [29:0]        tap_value,
  input  logic               converged_value,
  input  logic               fault_value,

  // status
  output logic [5:0]         vmon_jump,
  output logic               sar_flag,
  output logic               level_flag,
  output logic               converged,
  output logic               adapt_fault,
  output logic [16:0]        trim_fail,
  output logic [MEDIAN_W-1:0] median,
  output logic [LEVELS_W-1:0] levels,
  output logic [29:0]        state,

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
  // unit; vmon follows the sequencer's choice of source.
  logic [5:0]        stored_tap [5];
  logic [1:0]        pattern_cand;
  logic signed [8:0] center;
  logic [4:0]        med_code;
  logic [5:0]        vmon;
  logic [5:0]        vmon_next;

  // Candidate c is v(d1,d2) with c = {~d1, ~d2}, so c = 0 is v11 and c = 3 is v00
  assign pattern_cand = {~pattern_bits[1], ~pattern_bits[2]};
  assign center       = 9'(stored_tap[{1'b0, pattern_cand}]) + 9'(signed'(pedestal));

  always_comb
    case (vmon_mode)
      VMON_WINDOW: vmon_next = saturate_tap(center + 9'(med_code) - 9'sd16);
      VMON_CENTER: vmon_next = saturate_tap(center);
      VMON_CAND:   vmon_next = stored_tap[{1'b0, cand}];
      default:     vmon_next = stored_tap[4];
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int t = 0; t < 5; t++) stored_tap[t] <= 6'd30;
      vmon      <= 6'd30;
      vmon_jump <= '0;
    end else begin
      if (state_write)
        for (int t = 0; t < 5; t++) stored_tap[t] <= tap_value[t*6 +: 6];
      vmon      <= vmon_next;
      vmon_jump <= (vmon_next > vmon) ? vmon_next - vmon : vmon - vmon_next;
    end

  always_comb begin
    for (int t = 0; t < 4; t++)
      tap[t*6 +: 6] = (tap_mode == TAP_CAL) ? cal_tap : stored_tap[t];
    tap[24 +: 6] = (tap_mode == TAP_CAL) ? cal_tap : vmon;
  end

  // ===========================================================================
  // Trim search
  // ===========================================================================
  // Slicer k = 4*phase + candidate, the monitor is 16. Under force every phase
  // shows the selected candidate, read from the last UI of that phase.
  logic [5:0]         trim_code [SLICERS];
  logic [5:0]         trim_next [SLICERS];
  logic [SLICERS-1:0] in_group;
  logic [SLICERS-1:0] decision;
  logic [5:0]         bit_mask;
  logic [5:0]         next_mask;

  // The tested bit is kept when the slicer still decides one, so the trip
  // point, which rises with the code, ends just above the reference.
  assign bit_mask  = 6'd1 << sar_bit;
  assign next_mask = bit_mask >> 1;

  always_comb
    for (int k = 0; k < SLICERS; k++) begin
      if (k == MONITOR) begin
        in_group[k] = sar_mon;
        decision[k] = mon[7];
      end else begin
        in_group[k] = sar_data && (2'(k % 4) == cand);
        decision[k] = word[28 + k / 4];
      end
      trim_next[k] = (trim_code[k] & ~(bit_mask & {6{~decision[k]}})) | next_mask;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < SLICERS; k++) trim_code[k] <= 6'(TRIM_MID);
      trim_fail <= '0;
      sar_flag  <= 1'b0;
    end else begin
      if (sar_begin) begin
        for (int k = 0; k < SLICERS; k++)
          if (in_group[k]) trim_code[k] <= 6'(TRIM_MID);
        sar_flag <= 1'b0;
      end else if (sar_decide) begin
        for (int k = 0; k < SLICERS; k++)
          if (in_group[k]) begin
            trim_code[k] <= trim_next[k];
            if (sar_bit == 3'd0) begin
              trim_fail[k] <= (trim_next[k] == 6'd0) || (trim_next[k] == 6'd63);
              if ((trim_next[k] == 6'd0) || (trim_next[k] == 6'd63)) sar_flag <= 1'b1;
            end
          end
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
  // Median search
  // ===========================================================================
  // Successive approximation for the highest code whose count of ones is at
  // least half the matched samples; the count falls as the reference rises.
  // A count of exactly half puts the reference in a gap between two lobes (a
  // pre-cursor splits a histogram into equal halves), so a second search over
  // the four codes below finds the bottom of the gap.
  logic [4:0]        med_result;
  logic [4:0]        med_result_next;
  logic              pass;
  logic              above_half;
  logic              pass_seen;
  logic              fail_seen;
  logic [8:0]        ones_pass;
  logic [8:0]        matched_pass;
  logic [8:0]        ones_fail;
  logic [8:0]        matched_fail;
  logic [1:0]        tie_result;
  logic [1:0]        tie_next;
  logic signed [6:0] tie_base;

  function automatic logic [4:0] window_code(input logic signed [6:0] code);
    return (code < 0) ? 5'd0 : code[4:0];
  endfunction

  assign pass            = {ones, 1'b0} >= {1'b0, matched};
  assign above_half      = {ones, 1'b0} > {1'b0, matched};
  assign med_result_next = pass ? med_code : med_result;
  assign tie_base        = signed'({2'b00, med_result}) - 7'sd4;
  assign tie_next        = above_half ? (tie_result | 2'(1 << med_bit)) : tie_result;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      med_code     <= 5'd16;
      med_result   <= '0;
      pass_seen    <= 1'b0;
      fail_seen    <= 1'b0;
      ones_pass    <= '0;
      matched_pass <= '0;
      ones_fail    <= '0;
      matched_fail <= '0;
      tie_result   <= '0;
    end else if (med_begin) begin
      med_code   <= 5'd16;
      med_result <= '0;
      pass_seen  <= 1'b0;
      fail_seen  <= 1'b0;
      tie_result <= '0;
    end else if (tie_begin) begin
      tie_result <= '0;
      med_code   <= window_code(tie_base + 7'sd2);
    end else if (med_decide && tie_phase) begin
      tie_result <= tie_next;
      if (med_bit != 3'd0)
        med_code <= window_code(tie_base + 7'(tie_next | 2'(1 << (med_bit - 3'd1))));
    end else if (med_decide) begin
      if (pass) begin
        pass_seen    <= 1'b1;
        ones_pass    <= ones;
        matched_pass <= matched;
      end else begin
        fail_seen    <= 1'b1;
        ones_fail    <= ones;
        matched_fail <= matched;
      end
      med_result <= med_result_next;
      if (med_bit != 3'd0)
        med_code <= med_result_next | (5'd1 << (med_bit - 3'd1));
      else
        med_code <= med_result_next;
    end

  assign median = {center, pass_seen, fail_seen, tie_result, med_result,
                   ones_pass, matched_pass, ones_fail, matched_fail};

  // ===========================================================================
  // Levels and adapted state
  // ===========================================================================
  logic [PATTERN_COUNT*9-1:0] level_store;
  logic [PATTERN_COUNT-1:0]   level_ok;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      level_store <= '0;
      level_ok    <= '0;
      level_flag  <= 1'b0;
      converged   <= 1'b0;
      adapt_fault <= 1'b0;
      state       <= '0;
    end else begin
      if (preset_load) begin
        level_store <= '0;
        level_ok    <= '0;
        level_flag  <= 1'b0;
        converged   <= 1'b0;
        adapt_fault <= 1'b0;
      end else if (level_write) begin
        level_store[pattern*9 +: 9] <= level_value;
        level_ok[pattern]           <= level_valid;
        if (!level_valid) level_flag <= 1'b1;
      end
      if (state_write) begin
        state       <= state_value;
        converged   <= converged_value;
        adapt_fault <= fault_value;
      end
    end

  assign levels = {level_ok, level_store};

endmodule
