// -----------------------------------------------------------------------------
// bedeye_lane.sv   Trims, thresholds and monitor levels of one bit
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
  input  logic               dfe_bypass,
  input  logic [5:0]         cal_tap,
  input  logic [5:0]         preset_vmid,
  input  logic [6:0]         preset_h1,
  input  logic [6:0]         preset_h2,
  input  logic [31:0]        pedestals,
  input  logic [7:0]         settle_base,
  input  logic [7:0]         settle_slope,

  // commands
  input  logic               preset_load,
  input  logic               tap_mode,
  input  logic [1:0]         vmon_mode,
  input  logic [1:0]         cand,
  input  logic [1:0]         pattern,
  input  logic               sar_begin,
  input  logic               sar_decide,
  input  logic [2:0]         sar_bit,
  input  logic               sar_data,
  input  logic               sar_mon,
  input  logic               med_begin,
  input  logic               med_decide,
  input  logic [2:0]         med_bit,
  input  logic               count_clear,
  input  logic               count_en,
  input  logic               level_store,
  input  logic               update,

  // status
  output logic               settling,
  output logic               sar_flag,
  output logic               level_flag,
  output logic               converged,
  output logic [16:0]        trim_fail,
  output logic [31:0]        levels,
  output logic [3:0]         level_ok,
  output logic signed [11:0] vmid,
  output logic signed [11:0] h1,
  output logic signed [11:0] h2,

  // analog controls
  output logic [SLICERS*6-1:0] trim,
  output logic [29:0]        tap
);

  // ===========================================================================
  // Thresholds
  // ===========================================================================
  // vmid, h1 and h2 are kept in quarter taps and rounded only on the way out.

  function automatic logic [5:0] saturate_tap(input logic signed [11:0] value);
    if (value < 0)                     return 6'd0;
    else if (value > 12'sd63)          return 6'd63;
    else                               return value[5:0];
  endfunction

  function automatic logic [5:0] round_tap(input logic signed [11:0] quarter);
    logic signed [11:0] rounded;
    rounded = (quarter + 12'sd2) >>> 2;
    return saturate_tap(rounded);
  endfunction

  function automatic logic [2:0] pattern_bits(input logic [1:0] index);
    case (index)
      2'd0:    return PATTERN_111;
      2'd1:    return PATTERN_101;
      2'd2:    return PATTERN_011;
      default: return PATTERN_010;
    endcase
  endfunction

  logic signed [11:0] threshold [4];
  logic        [5:0]  threshold_tap [4];

  // Candidate c is v(d1,d2) with c = {~d1, ~d2}, so c = 0 is v11 and c = 3 is v00.
  always_comb
    for (int c = 0; c < 4; c++) begin
      if (dfe_bypass)
        threshold[c] = vmid;
      else
        threshold[c] = vmid + (c[1] ? -h1 : h1) + (c[0] ? -h2 : h2);
      threshold_tap[c] = round_tap(threshold[c]);
    end

  // ===========================================================================
  // Monitor window
  // ===========================================================================
  logic [2:0]         pattern_now;
  logic [1:0]         pattern_cand;
  logic signed [11:0] pedestal;
  logic signed [11:0] center;
  logic [4:0]         med_code;
  logic signed [11:0] window_tap;

  assign pattern_now  = pattern_bits(pattern);
  assign pattern_cand = {~pattern_now[1], ~pattern_now[2]};
  assign pedestal     = 12'(signed'(pedestals[pattern*8 +: 8]));
  assign center       = 12'(threshold_tap[pattern_cand]) + pedestal;
  assign window_tap   = center + 12'(med_code) - 12'sd16;

  // ===========================================================================
  // Tap outputs and settling
  // ===========================================================================
  logic [5:0]  tap_next [5];
  logic [5:0]  jump;
  logic [5:0]  step;
  logic [2:0]  jump_length;
  logic [11:0] settle_count;

  always_comb begin
    for (int c = 0; c < 4; c++)
      tap_next[c] = (tap_mode == TAP_CAL) ? cal_tap : threshold_tap[c];

    if (tap_mode == TAP_CAL)
      tap_next[4] = cal_tap;
    else
      case (vmon_mode)
        VMON_WINDOW: tap_next[4] = saturate_tap(window_tap);
        VMON_CENTER: tap_next[4] = saturate_tap(center);
        VMON_CAND:   tap_next[4] = threshold_tap[cand];
        default:     tap_next[4] = round_tap(vmid);
      endcase

    jump = '0;
    for (int t = 0; t < 5; t++) begin
      step = (tap_next[t] > tap[t*6 +: 6]) ? tap_next[t] - tap[t*6 +: 6] : tap[t*6 +: 6] - tap_next[t];
      if (step > jump) jump = step;
    end

    jump_length = '0;
    for (int i = 0; i < 6; i++)
      if (jump[i]) jump_length = 3'(i + 1);
  end

  // A tap move settles with a time constant of tens of nanoseconds on the
  // reference lines, so the wait grows with the log of the jump.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tap          <= {5{6'd30}};
      settle_count <= '0;
    end else begin
      for (int t = 0; t < 5; t++) tap[t*6 +: 6] <= tap_next[t];
      if (jump != 0)
        settle_count <= 12'(settle_base) + 12'(settle_slope) * 12'(jump_length);
      else if (settle_count != 0)
        settle_count <= settle_count - 12'd1;
    end

  assign settling = (settle_count != 0) || (jump != 0);

  // ===========================================================================
  // Trim search
  // ===========================================================================
  // Slicer k = 4*phase + candidate, the monitor is 16. Under force every phase
  // shows the selected candidate, read from the last UI of that phase.
  logic [5:0]         trim_code [SLICERS];
  logic [5:0]         trim_next [SLICERS];
  logic [SLICERS-1:0] in_group;
  logic [SLICERS-1:0] decision;

  always_comb
    for (int k = 0; k < SLICERS; k++) begin
      if (k == MONITOR) begin
        in_group[k] = sar_mon;
        decision[k] = mon[7];
      end else begin
        in_group[k] = sar_data && (2'(k % 4) == cand);
        decision[k] = word[28 + k / 4];
      end
      trim_next[k] = trim_code[k];
      if (!decision[k]) trim_next[k][sar_bit] = 1'b0;
      if (sar_bit != 3'd0) trim_next[k][sar_bit - 3'd1] = 1'b1;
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
  logic [1:0]  previous;
  logic [33:0] history;
  logic [10:0] matched;
  logic [10:0] ones;
  logic [3:0]  matched_word;
  logic [3:0]  ones_word;

  always_comb begin
    history      = {word, previous};
    matched_word = '0;
    ones_word    = '0;
    for (int j = 0; j < 8; j++)
      if ({history[4*j], history[4*j + 1], history[4*j + 2]} == pattern_now) begin
        matched_word = matched_word + 4'd1;
        ones_word    = ones_word + 4'(mon[j]);
      end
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
      end else if (count_en) begin
        matched <= matched + 11'(matched_word);
        ones    <= ones + 11'(ones_word);
      end
    end

  // ===========================================================================
  // Median search
  // ===========================================================================
  // Successive approximation for the highest code whose count of ones is at
  // least half the matched samples; the count falls as the reference rises.
  logic [4:0]  med_result;
  logic [4:0]  med_result_next;
  logic        pass;
  logic        pass_seen;
  logic        fail_seen;
  logic [10:0] ones_pass;
  logic [10:0] matched_pass;
  logic [10:0] ones_fail;
  logic [10:0] matched_fail;

  assign pass            = {1'b0, ones, 1'b0} >= {2'b0, matched};
  assign med_result_next = pass ? med_code : med_result;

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
    end else if (med_begin) begin
      med_code   <= 5'd16;
      med_result <= '0;
      pass_seen  <= 1'b0;
      fail_seen  <= 1'b0;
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

  // ===========================================================================
  // Level
  // ===========================================================================
  // The crossing lies between codes k and k+1, interpolated to half a tap.
  logic signed [11:0] tap_low;
  logic [12:0]        above;
  logic [12:0]        below;
  logic [14:0]        span;
  logic [1:0]         half_steps;
  logic [7:0]         level_half;
  logic               clamped_low;
  logic               clamped_high;
  logic               level_valid;

  always_comb begin
    tap_low = center + 12'(med_result) - 12'sd16;
    above   = {1'b0, ones_pass, 1'b0} - {2'b0, matched_pass};
    below   = {2'b0, matched_fail} - {1'b0, ones_fail, 1'b0};
    span    = 15'(above) + 15'(below);
    if ({above, 2'b00} < span)                 half_steps = 2'd0;
    else if ({above, 2'b00} < 15'd3 * span)    half_steps = 2'd1;
    else                                       half_steps = 2'd2;
    level_half = 8'({saturate_tap(tap_low), 1'b0}) + 8'(half_steps);

    clamped_low  = (center - 12'sd16) < 0;
    clamped_high = (center + 12'sd15) > 12'sd63;
    level_valid  = pass_seen && fail_seen
                && (matched_pass >= 11'(MIN_MATCHED)) && (matched_fail >= 11'(MIN_MATCHED))
                && !(clamped_low && level_half <= 8'd2)
                && !(clamped_high && level_half >= 8'd124);
  end

  // ===========================================================================
  // Adaptation update
  // ===========================================================================
  // With levels in half taps, h1 = (L111 - L101)/2 and h2 = (L111 - L011)/2 are
  // differences in quarter taps, and vmid = (L101 + L010)/2 is their sum.
  logic signed [11:0] level_q [4];
  logic signed [11:0] h1_new;
  logic signed [11:0] h2_new;
  logic signed [11:0] vmid_new;
  logic               h1_usable;
  logic               h2_usable;
  logic               vmid_usable;
  logic               h1_settled;
  logic               h2_settled;
  logic               vmid_settled;

  function automatic logic under_one_tap(input logic signed [11:0] old_value, input logic signed [11:0] new_value);
    logic signed [11:0] change;
    change = new_value - old_value;
    return (change < 12'sd4) && (change > -12'sd4);
  endfunction

  always_comb begin
    for (int p = 0; p < 4; p++) level_q[p] = 12'(levels[p*8 +: 8]);
    h1_new       = level_q[0] - level_q[1];
    h2_new       = level_q[0] - level_q[2];
    vmid_new     = level_q[1] + level_q[3];
    h1_usable    = level_ok[0] && level_ok[1];
    h2_usable    = level_ok[0] && level_ok[2];
    vmid_usable  = level_ok[1] && level_ok[3];
    h1_settled   = !h1_usable || under_one_tap(h1, h1_new);
    h2_settled   = !h2_usable || under_one_tap(h2, h2_new);
    vmid_settled = !vmid_usable || under_one_tap(vmid, vmid_new);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      vmid       <= 12'sd80;
      h1         <= 12'sd44;
      h2         <= 12'sd16;
      levels     <= '0;
      level_ok   <= '0;
      level_flag <= 1'b0;
      converged  <= 1'b0;
    end else if (preset_load) begin
      vmid       <= 12'({preset_vmid, 2'b00});
      h1         <= 12'(signed'({preset_h1, 2'b00}));
      h2         <= 12'(signed'({preset_h2, 2'b00}));
      levels     <= '0;
      level_ok   <= '0;
      level_flag <= 1'b0;
      converged  <= 1'b0;
    end else begin
      if (level_store) begin
        levels[pattern*8 +: 8] <= level_half;
        level_ok[pattern]      <= level_valid;
        if (!level_valid) level_flag <= 1'b1;
      end
      if (update) begin
        if (h1_usable)   h1   <= h1_new;
        if (h2_usable)   h2   <= h2_new;
        if (vmid_usable) vmid <= vmid_new;
        converged <= dfe_bypass ? vmid_settled : (h1_settled && h2_settled);
      end
    end

endmodule
