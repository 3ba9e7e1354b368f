// -----------------------------------------------------------------------------
// bedeye_adapt_unit.sv   Levels, corrections and thresholds, one bit at a time
// -----------------------------------------------------------------------------
module bedeye_adapt_unit
  import bedeye_pkg::*;
#(
  parameter int NBITS = 16
) (
  input  logic                      clk,
  input  logic                      rst_n,

  // commands
  input  logic                      start_preset,
  input  logic                      start_level,
  input  logic                      start_update,
  output logic                      busy,

  // configuration
  input  logic                      dfe_bypass,
  input  logic [5:0]                preset_vmid,
  input  logic [6:0]                preset_h1,
  input  logic [6:0]                preset_h2,

  // lane state, bit b at [b*W +: W]
  input  logic [NBITS*MEDIAN_W-1:0] median,
  input  logic [NBITS*LEVELS_W-1:0] levels,
  input  logic [NBITS*30-1:0]       state,
  input  logic [3:0]                bit_select,

  // writes to the lanes
  output logic [NBITS-1:0]          level_write,
  output logic [8:0]                level_value,
  output logic                      level_valid,
  output logic [NBITS-1:0]          state_write,
  output logic [29:0]               state_value,
  output logic [29:0]               tap_value,
  output logic                      converged_value,
  output logic                      fault_value,

  // readback of the selected bit when idle
  output logic [3:0]                index
);

  // Levels, vmid, h1 and h2 are in eighths of a tap.
  localparam int FRACTION = 8;

  typedef enum logic [2:0] {IDLE, CAPTURE, COMPUTE, THRESHOLDS, WRITE} state_t;
  typedef enum logic [1:0] {JOB_PRESET, JOB_LEVEL, JOB_UPDATE} job_t;

  state_t state_now;
  job_t   job;
  logic   last_bit;

  // ===========================================================================
  // Selected bit
  // ===========================================================================
  logic [3:0]          bit_index;
  logic [MEDIAN_W-1:0] median_in;
  logic [LEVELS_W-1:0] levels_in;
  logic [29:0]         state_in;
  logic [MEDIAN_W-1:0] median_held;
  logic [LEVELS_W-1:0] levels_held;
  logic [29:0]         state_held;

  assign index     = busy ? bit_index : bit_select;
  assign median_in = median[index*MEDIAN_W +: MEDIAN_W];
  assign levels_in = levels[index*LEVELS_W +: LEVELS_W];
  assign state_in  = state[index*30 +: 30];
  assign last_bit  = (32'(bit_index) == NBITS - 1);

  // ===========================================================================
  // Level of one histogram
  // ===========================================================================
  function automatic logic [5:0] saturate_tap(input logic signed [9:0] value);
    if (value < 0)             return 6'd0;
    else if (value > 10'sd63)  return 6'd63;
    else                       return value[5:0];
  endfunction

  logic signed [8:0]  center;
  logic               pass_seen;
  logic               fail_seen;
  logic [1:0]         tie_result;
  logic [4:0]         med_result;
  logic [8:0]         ones_pass;
  logic [8:0]         matched_pass;
  logic [8:0]         ones_fail;
  logic [8:0]         matched_fail;
  logic [5:0]         tap_low;
  logic [5:0]         tap_gap;
  logic [9:0]         above;
  logic [9:0]         below;
  logic [10:0]        span;
  logic [15:0]        numerator;
  logic [3:0]         fraction;
  logic [9:0]         level_wide;
  logic [8:0]         level;
  logic               level_ok;

  // The crossing between codes k and k+1 is interpolated linearly from the
  // two counts, rounded to an eighth of a tap by a four-step division.
  always_comb begin
    {center, pass_seen, fail_seen, tie_result, med_result,
     ones_pass, matched_pass, ones_fail, matched_fail} = median_held;

    tap_low = saturate_tap(10'(center) + 10'(med_result) - 10'sd16);
    tap_gap = saturate_tap(10'(center) + 10'(med_result) + 10'(tie_result) - 10'sd20);
    above   = {ones_pass, 1'b0} - {1'b0, matched_pass};
    below   = {1'b0, matched_fail} - {ones_fail, 1'b0};
    span    = 11'(above) + 11'(below);

    numerator = 16'(above) * 16'(2 * FRACTION) + 16'(span);
    fraction  = '0;
    for (int i = 3; i >= 0; i--)
      if (numerator >= (16'(span) << (i + 1))) begin
        numerator   = numerator - (16'(span) << (i + 1));
        fraction[i] = 1'b1;
      end

    if (above == 0)
      level_wide = 10'd4 * (10'(tap_gap) + 10'(tap_low) + 10'd1);
    else
      level_wide = 10'(tap_low) * 10'(FRACTION) + 10'(fraction);
    level = level_wide[9] ? 9'd511 : level_wide[8:0];

    level_ok = pass_seen && fail_seen
            && (matched_pass >= 9'(MIN_MATCHED)) && (matched_fail >= 9'(MIN_MATCHED))
            && !((center < 9'sd16) && level <= 9'(FRACTION))
            && !((center > 9'sd48) && level >= 9'(62 * FRACTION));
  end

  // ===========================================================================
  // Corrections
  // ===========================================================================
  // From the levels of 111, 101, 011 and 010, h1 = (L111 - L101)/2,
  // h2 = (L111 - L011)/2 and vmid = (L101 + L010)/2. Where the 010 level is
  // unusable (it lies next to the bottom of the string at the slow corner),
  // vmid = (L111 + L110)/2 - h1 - h2 with this pass's h1 and h2, which gives
  // the same c0/2 + c1/2 + c2/2 above the zero level.
  logic signed [10:0] level_q [PATTERN_COUNT];
  logic [PATTERN_COUNT-1:0] ok;
  logic signed [9:0]  vmid_old;
  logic signed [9:0]  h1_old;
  logic signed [9:0]  h2_old;
  logic signed [9:0]  vmid_new;
  logic signed [9:0]  h1_new;
  logic signed [9:0]  h2_new;
  logic signed [9:0]  h1_next;
  logic signed [9:0]  h2_next;
  logic signed [9:0]  vmid_high;
  logic               vmid_usable;
  logic               h1_usable;
  logic               h2_usable;
  logic               converged;
  logic               fault;

  function automatic logic signed [9:0] half(input logic signed [10:0] value);
    return 10'((value + 11'sd1) >>> 1);
  endfunction

  function automatic logic close(input logic signed [9:0] old_value, input logic signed [9:0] new_value);
    logic signed [10:0] change;
    change = 11'(new_value) - 11'(old_value);
    return (change < 11'sd8) && (change > -11'sd8);
  endfunction

  always_comb begin
    for (int p = 0; p < PATTERN_COUNT; p++) level_q[p] = 11'(levels_held[p*9 +: 9]);
    ok = levels_held[PATTERN_COUNT*9 +: PATTERN_COUNT];
    {h2_old, h1_old, vmid_old} = state_held;

    h1_usable = ok[0] && ok[1];
    h2_usable = ok[0] && ok[2];
    h1_new    = half(level_q[0] - level_q[1]);
    h2_new    = half(level_q[0] - level_q[2]);
    h1_next   = h1_usable ? h1_new : h1_old;
    h2_next   = h2_usable ? h2_new : h2_old;
    vmid_high = half(level_q[0] + level_q[4]) - h1_next - h2_next;

    if (ok[1] && ok[3]) begin
      vmid_new    = half(level_q[1] + level_q[3]);
      vmid_usable = 1'b1;
    end else begin
      vmid_new    = vmid_high;
      vmid_usable = ok[0] && ok[4] && h1_usable && h2_usable;
    end

    if (dfe_bypass) begin
      converged = !vmid_usable || close(vmid_old, vmid_new);
      fault     = !vmid_usable;
    end else begin
      converged = (!h1_usable || close(h1_old, h1_new)) && (!h2_usable || close(h2_old, h2_new));
      fault     = !(h1_usable && h2_usable && vmid_usable);
    end
  end

  // ===========================================================================
  // Thresholds
  // ===========================================================================
  logic signed [9:0]  result_vmid;
  logic signed [9:0]  result_h1;
  logic signed [9:0]  result_h2;
  logic               result_converged;
  logic               result_fault;
  logic signed [11:0] threshold [4];
  logic [29:0]        taps;

  function automatic logic [5:0] round_tap(input logic signed [11:0] value);
    logic signed [11:0] rounded;
    rounded = (value + 12'sd4) >>> 3;
    if (rounded < 0)             return 6'd0;
    else if (rounded > 12'sd63)  return 6'd63;
    else                         return rounded[5:0];
  endfunction

  // Candidate c is v(d1,d2) with c = {~d1, ~d2}; DFE bypass puts all four on vmid
  always_comb begin
    for (int c = 0; c < 4; c++) begin
      if (dfe_bypass)
        threshold[c] = 12'(result_vmid);
      else
        threshold[c] = 12'(result_vmid) + (c[1] ? -12'(result_h1) : 12'(result_h1))
                                        + (c[0] ? -12'(result_h2) : 12'(result_h2));
      taps[c*6 +: 6] = round_tap(threshold[c]);
    end
    taps[24 +: 6] = round_tap(12'(result_vmid));
  end

  // ===========================================================================
  // Sequence
  // ===========================================================================
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state_now        <= IDLE;
      job              <= JOB_PRESET;
      busy             <= 1'b0;
      bit_index        <= '0;
      median_held      <= '0;
      levels_held      <= '0;
      state_held       <= '0;
      result_vmid      <= '0;
      result_h1        <= '0;
      result_h2        <= '0;
      result_converged <= 1'b0;
      result_fault     <= 1'b0;
      level_value      <= '0;
      level_valid      <= 1'b0;
      level_write      <= '0;
      state_write      <= '0;
      state_value      <= '0;
      tap_value        <= '0;
      converged_value  <= 1'b0;
      fault_value      <= 1'b0;
    end else begin
      level_write <= '0;
      state_write <= '0;

      case (state_now)
        IDLE:
          if (start_preset) begin
            job              <= JOB_PRESET;
            busy             <= 1'b1;
            result_vmid      <= 10'(preset_vmid) * 10'(FRACTION);
            result_h1        <= 10'(signed'(preset_h1)) * 10'(FRACTION);
            result_h2        <= 10'(signed'(preset_h2)) * 10'(FRACTION);
            result_converged <= 1'b0;
            result_fault     <= 1'b0;
            state_now        <= THRESHOLDS;
          end else if (start_level || start_update) begin
            if (start_level) job <= JOB_LEVEL;
            else             job <= JOB_UPDATE;
            busy      <= 1'b1;
            bit_index <= '0;
            state_now <= CAPTURE;
          end

        CAPTURE: begin
          median_held <= median_in;
          levels_held <= levels_in;
          state_held  <= state_in;
          state_now   <= COMPUTE;
        end

        COMPUTE:
          if (job == JOB_LEVEL) begin
            level_value            <= level;
            level_valid            <= level_ok;
            level_write[bit_index] <= 1'b1;
            state_now              <= WRITE;
          end else begin
            result_vmid      <= vmid_usable ? vmid_new : vmid_old;
            result_h1        <= h1_next;
            result_h2        <= h2_next;
            result_converged <= converged;
            result_fault     <= fault;
            state_now        <= THRESHOLDS;
          end

        THRESHOLDS: begin
          state_value     <= {result_h2, result_h1, result_vmid};
          tap_value       <= taps;
          converged_value <= result_converged;
          fault_value     <= result_fault;
          if (job == JOB_PRESET) state_write <= '1;
          else                   state_write[bit_index] <= 1'b1;
          state_now <= WRITE;
        end

        WRITE:
          if (job == JOB_PRESET || last_bit) begin
            busy      <= 1'b0;
            state_now <= IDLE;
          end else begin
            bit_index <= bit_index + 4'd1;
            state_now <= CAPTURE;
          end

        default: state_now <= IDLE;
      endcase
    end

endmodule
