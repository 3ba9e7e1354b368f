// -----------------------------------------------------------------------------
// bedeye_sequencer.sv   Training steps, time-outs and status
// -----------------------------------------------------------------------------
module bedeye_sequencer
  import bedeye_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  // control
  input  logic        start,
  input  logic        auto_start,
  input  logic        enable_offset,
  input  logic        enable_sweep,
  input  logic        enable_adapt,
  input  logic        enable_resweep,
  input  logic        enable_retrim,
  input  logic        enable_monitor_trim,
  input  logic        skip_duty,
  input  logic [55:0] timeouts,
  input  logic [7:0]  cal_wait,
  input  logic [7:0]  start_wait,
  input  logic [7:0]  settle_base,
  input  logic [7:0]  settle_slope,

  // lane status, reduced over every bit
  input  logic [5:0]  vmon_jump,
  input  logic        adapt_busy,
  input  logic        any_sar_flag,
  input  logic        any_adapt_fault,
  input  logic        all_converged,

  // duty step
  input  logic        duty_done,
  output logic        duty_start,
  output logic        duty_abort,

  // sweep
  input  logic        sweep_done,
  input  logic        sweep_empty,
  input  logic        sweep_moved,
  output logic        sweep_full,
  output logic        sweep_fine,
  output logic        sweep_abort,

  // lane and shared unit commands
  output logic        preset_load,
  output logic        start_preset,
  output logic        start_level,
  output logic        start_update,
  output logic        tap_mode,
  output logic [1:0]  vmon_mode,
  output logic [1:0]  cand,
  output logic [2:0]  pattern,
  output logic        sar_begin,
  output logic        sar_decide,
  output logic [2:0]  sar_bit,
  output logic        sar_data,
  output logic        sar_mon,
  output logic        round_first,
  output logic        round_second,
  output logic        edge_begin,
  output logic        edge_decide,
  output logic [2:0]  edge_bit,
  output logic        count_clear,
  output logic        count_en,

  // analog controls shared by every bit
  output logic        cal,
  output logic        force_en,
  output logic [1:0]  sel,

  // status
  output logic        busy,
  output logic        done,
  output logic [2:0]  step,
  output logic [5:0]  step_done,
  output logic [5:0]  step_fail,
  output logic [5:0]  step_timeout,
  output logic        monitor_trim_fail,
  output logic        duty_finished,
  output logic        duty_timeout,
  output logic        restarted,
  output logic [2:0]  passes,
  output logic [1:0]  rounds
);

  typedef enum logic [4:0] {
    IDLE, BEGIN, NEXT, WAIT, DUTY_START,
    TRIM_ENTER, TRIM_BEGIN, TRIM_DECIDE, TRIM_GROUP_END, TRIM_EXIT, ROUND_FIRST, ROUND_SECOND,
    SWEEP_START, SWEEP_RUN,
    ADAPT_PATTERN, MONITOR_BEGIN, MONITOR_DECIDE, MONITOR_END,
    EDGE_BEGIN, COUNT_CLEAR, COUNT, EDGE_DECIDE, STORE, NEXT_PATTERN, UPDATE, CHECK,
    STEP_END, FINISHED
  } state_t;

  state_t      state;
  state_t      wait_return;
  logic [11:0] wait_count;
  logic [11:0] short_wait;
  logic [11:0] long_wait;
  logic [11:0] jump_wait;
  logic [2:0]  jump_length;
  logic [6:0]  count_left;
  logic [2:0]  bit_index;
  logic [1:0]  group;
  logic        start_pending;
  logic [17:0] step_timer;
  logic [17:0] step_limit;
  logic [7:0]  step_timeout_us;
  logic        timed_out;
  logic        duty_running;
  logic [17:0] duty_timer;
  logic [17:0] duty_limit;
  logic        duty_timed_out;
  logic        restart;
  logic        in_step;
  logic        rounding;
  logic        round_monitor;

  // ===========================================================================
  // Step time-out
  // ===========================================================================
  // Time-outs are in microseconds of 500 words; zero disables a step's time-out.
  always_comb begin
    case (step)
      STEP_OFFSET:  step_timeout_us = timeouts[7:0];
      STEP_SWEEP:   step_timeout_us = timeouts[15:8];
      STEP_ADAPT:   step_timeout_us = timeouts[23:16];
      STEP_RESWEEP: step_timeout_us = timeouts[31:24];
      STEP_READAPT: step_timeout_us = timeouts[39:32];
      STEP_RETRIM:  step_timeout_us = timeouts[47:40];
      default:      step_timeout_us = 8'd0;
    endcase
    step_limit = 18'(step_timeout_us) * 18'd500;
    in_step    = (step != STEP_NONE) && (step != STEP_DONE) && (state != NEXT) && (state != STEP_END);
    timed_out  = in_step && (step_timeout_us != 0) && (step_timer >= step_limit);
    duty_limit = 18'(timeouts[55:48]) * 18'd500;
    duty_timed_out = duty_running && (timeouts[55:48] != 0) && (duty_timer >= duty_limit);
  end

  // A start written while training runs begins it again and is reported
  assign restart = start && (state != IDLE) && (state != FINISHED);

  // ===========================================================================
  // Reference settling
  // ===========================================================================
  // A tap move settles with a time constant of tens of nanoseconds, so the
  // wait grows with the log of the largest vmon jump over every bit. Threshold
  // and mode changes take the wait of a full-scale jump. Every wait lasts at
  // least two words, so that a jump made on entry is seen.
  always_comb begin
    jump_length = '0;
    for (int i = 0; i < 6; i++)
      if (vmon_jump[i]) jump_length = 3'(i + 1);
    jump_wait  = 12'(settle_base) + 12'(settle_slope) * 12'(jump_length);
    long_wait  = 12'(settle_base) + 12'(settle_slope) * 12'd6;
    short_wait = (cal_wait < 8'd2) ? 12'd2 : 12'(cal_wait);
  end

  // ===========================================================================
  // Command decode
  // ===========================================================================
  assign sweep_full  = (state == SWEEP_START) && (step == STEP_SWEEP);
  assign sweep_fine  = (state == SWEEP_START) && (step == STEP_RESWEEP);
  assign sweep_abort = timed_out || restart;
  assign duty_start  = (state == DUTY_START) && !skip_duty;
  assign duty_abort  = duty_timed_out || restart;
  assign preset_load  = (state == BEGIN);
  assign start_preset = (state == BEGIN);
  assign start_level  = (state == STORE);
  assign start_update = (state == UPDATE);
  assign sar_begin   = (state == TRIM_BEGIN) || (state == MONITOR_BEGIN);
  assign sar_decide  = (state == TRIM_DECIDE) || (state == MONITOR_DECIDE);
  assign sar_bit     = bit_index;
  assign rounding     = (state == ROUND_FIRST) || (state == ROUND_SECOND);
  assign round_first  = (state == ROUND_FIRST);
  assign round_second = (state == ROUND_SECOND);
  assign sar_data     = (state == TRIM_BEGIN) || (state == TRIM_DECIDE) || (rounding && !round_monitor);
  assign sar_mon      = sar_data ? (step == STEP_OFFSET && group == 2'd0)
                                 : ((state == MONITOR_BEGIN) || (state == MONITOR_DECIDE) || (rounding && round_monitor));
  assign edge_begin  = (state == EDGE_BEGIN);
  assign edge_decide = (state == EDGE_DECIDE);
  assign edge_bit    = bit_index;
  assign count_clear = (state == COUNT_CLEAR);
  assign count_en    = (state == COUNT);
  assign cand        = group;

  // ===========================================================================
  // Step order
  // ===========================================================================
  logic [2:0] next_step;

  always_comb begin
    next_step = STEP_DONE;
    case (step)
      STEP_NONE:
        if (enable_offset)                        next_step = STEP_OFFSET;
        else if (enable_sweep)                    next_step = STEP_SWEEP;
        else if (enable_adapt)                    next_step = STEP_ADAPT;
        else if (enable_retrim)                   next_step = STEP_RETRIM;
      STEP_OFFSET:
        if (enable_sweep)                         next_step = STEP_SWEEP;
        else if (enable_adapt)                    next_step = STEP_ADAPT;
        else if (enable_retrim)                   next_step = STEP_RETRIM;
      STEP_SWEEP:
        if (enable_adapt)                         next_step = STEP_ADAPT;
        else if (enable_retrim)                   next_step = STEP_RETRIM;
      STEP_ADAPT:
        if (enable_resweep && enable_sweep)       next_step = STEP_RESWEEP;
        else if (enable_retrim)                   next_step = STEP_RETRIM;
      STEP_RESWEEP:
        if (sweep_moved && enable_adapt)          next_step = STEP_READAPT;
        else if (enable_retrim)                   next_step = STEP_RETRIM;
      STEP_READAPT:
        if (rounds + 2'd1 < 2'(SWEEP_ROUNDS))     next_step = STEP_RESWEEP;
        else if (enable_retrim)                   next_step = STEP_RETRIM;
      default:                                    next_step = STEP_DONE;
    endcase
  end

  // ===========================================================================
  // Sequencer
  // ===========================================================================
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state             <= IDLE;
      wait_return       <= IDLE;
      wait_count        <= '0;
      count_left        <= '0;
      bit_index         <= '0;
      group             <= '0;
      start_pending     <= 1'b1;
      step_timer        <= '0;
      step              <= STEP_NONE;
      tap_mode          <= TAP_RUN;
      vmon_mode         <= VMON_MID;
      pattern           <= '0;
      cal               <= 1'b0;
      force_en          <= 1'b0;
      sel               <= 2'b11;
      busy              <= 1'b0;
      done              <= 1'b0;
      step_done         <= '0;
      step_fail         <= '0;
      step_timeout      <= '0;
      monitor_trim_fail <= 1'b0;
      duty_finished     <= 1'b0;
      duty_timeout      <= 1'b0;
      duty_running      <= 1'b0;
      duty_timer        <= '0;
      restarted         <= 1'b0;
      passes            <= '0;
      rounds            <= '0;
      round_monitor     <= 1'b0;
    end else begin
      step_timer <= in_step ? step_timer + 18'd1 : '0;
      duty_timer <= duty_running ? duty_timer + 18'd1 : '0;

      // The duty step runs beside the offset step, because neither the
      // detector nor the corrector touches a slicer, and has its own time-out.
      if (duty_done && duty_running) begin
        duty_running  <= 1'b0;
        duty_finished <= 1'b1;
      end else if (duty_timed_out) begin
        duty_running <= 1'b0;
        duty_timeout <= 1'b1;
      end

      // The shared unit may be stepping through the bits, so the restart
      // waits for it before the preset is loaded.
      if (restart) begin
        restarted   <= 1'b1;
        step        <= STEP_NONE;
        cal         <= 1'b0;
        force_en    <= 1'b0;
        sel         <= 2'b11;
        tap_mode    <= TAP_RUN;
        vmon_mode   <= VMON_MID;
        wait_count  <= 12'd2;
        wait_return <= BEGIN;
        state       <= WAIT;
      end else if (timed_out) begin
        step_timeout[step - 3'd1] <= 1'b1;
        step_fail[step - 3'd1]    <= 1'b1;
        cal       <= 1'b0;
        force_en  <= 1'b0;
        tap_mode  <= TAP_RUN;
        vmon_mode <= VMON_MID;
        state     <= NEXT;
      end else begin
        case (state)
          IDLE:
            if (start || (start_pending && auto_start)) begin
              start_pending <= 1'b0;
              restarted     <= 1'b0;
              state         <= BEGIN;
            end else begin
              start_pending <= 1'b0;
            end

          BEGIN: begin
            busy              <= 1'b1;
            done              <= 1'b0;
            step              <= STEP_NONE;
            step_done         <= '0;
            step_fail         <= '0;
            step_timeout      <= '0;
            monitor_trim_fail <= 1'b0;
            duty_finished     <= 1'b0;
            duty_timeout      <= 1'b0;
            duty_running      <= 1'b0;
            passes            <= '0;
            rounds            <= '0;
            wait_count        <= (start_wait < 8'd2) ? 12'd2 : 12'(start_wait);
            wait_return       <= DUTY_START;
            state             <= WAIT;
          end

          WAIT:
            if (vmon_jump != 0 && jump_wait > wait_count)
              wait_count <= jump_wait;
            else if (wait_count != 0)
              wait_count <= wait_count - 12'd1;
            else if (!adapt_busy)
              state <= wait_return;

          // ---- next step; the fail bits of steps 4 and 5 keep only their last
          //      round, because a later round replaces what an earlier one set;
          //      ahead of any step after the offset step, the duty step ends
          NEXT: if (!duty_running || next_step == STEP_OFFSET) begin
            if (step == STEP_READAPT) rounds <= rounds + 2'd1;
            if (next_step == STEP_RESWEEP || next_step == STEP_READAPT) step_fail[next_step - 3'd1] <= 1'b0;
            step  <= next_step;
            group <= '0;
            case (next_step)
              STEP_OFFSET, STEP_RETRIM:   state <= TRIM_ENTER;
              STEP_SWEEP, STEP_RESWEEP:   state <= SWEEP_START;
              STEP_ADAPT, STEP_READAPT: begin
                passes  <= '0;
                pattern <= '0;
                state   <= ADAPT_PATTERN;
              end
              default: begin
                busy  <= 1'b0;
                done  <= 1'b1;
                state <= FINISHED;
              end
            endcase
          end

          // ===================================================================
          // Duty step
          // ===================================================================
          DUTY_START: begin
            duty_running <= !skip_duty;
            state        <= NEXT;
          end

          // ===================================================================
          // Offset calibration and re-trim
          // ===================================================================
          // Offset calibration holds every tap on the calibration tap; the
          // re-trim puts vmon on each candidate's own working tap.
          TRIM_ENTER: begin
            cal         <= 1'b1;
            force_en    <= 1'b1;
            sel         <= ~group;
            tap_mode    <= (step == STEP_OFFSET) ? TAP_CAL : TAP_RUN;
            vmon_mode   <= VMON_CAND;
            wait_count  <= long_wait;
            wait_return <= TRIM_BEGIN;
            state       <= WAIT;
          end

          TRIM_BEGIN: begin
            bit_index   <= 3'd5;
            wait_count  <= short_wait;
            wait_return <= TRIM_DECIDE;
            state       <= WAIT;
          end

          TRIM_DECIDE:
            if (bit_index != 0) begin
              bit_index   <= bit_index - 3'd1;
              wait_count  <= short_wait;
              wait_return <= TRIM_DECIDE;
              state       <= WAIT;
            end else begin
              round_monitor <= 1'b0;
              wait_count    <= short_wait;
              wait_return   <= ROUND_FIRST;
              state         <= WAIT;
            end

          TRIM_GROUP_END: begin
            if (any_sar_flag) step_fail[step - 3'd1] <= 1'b1;
            if (group != 2'd3) begin
              group       <= group + 2'd1;
              sel         <= ~(group + 2'd1);
              wait_count  <= short_wait;
              wait_return <= TRIM_BEGIN;
              state       <= WAIT;
            end else begin
              state <= TRIM_EXIT;
            end
          end

          TRIM_EXIT: begin
            cal         <= 1'b0;
            force_en    <= 1'b0;
            sel         <= 2'b11;
            tap_mode    <= TAP_RUN;
            vmon_mode   <= VMON_MID;
            wait_count  <= long_wait;
            wait_return <= STEP_END;
            state       <= WAIT;
          end

          // ===================================================================
          // Delay sweep
          // ===================================================================
          SWEEP_START: state <= SWEEP_RUN;

          SWEEP_RUN:
            if (sweep_done) begin
              if (sweep_empty) step_fail[step - 3'd1] <= 1'b1;
              wait_count  <= short_wait;
              wait_return <= STEP_END;
              state       <= WAIT;
            end

          // ===================================================================
          // Adaptation
          // ===================================================================
          ADAPT_PATTERN:
            if (enable_monitor_trim) begin
              cal         <= 1'b1;
              vmon_mode   <= VMON_CENTER;
              wait_count  <= short_wait;
              wait_return <= MONITOR_BEGIN;
              state       <= WAIT;
            end else begin
              state <= EDGE_BEGIN;
            end

          // ---- monitor trimmed near the level it is about to measure
          MONITOR_BEGIN: begin
            bit_index   <= 3'd5;
            wait_count  <= short_wait;
            wait_return <= MONITOR_DECIDE;
            state       <= WAIT;
          end

          MONITOR_DECIDE:
            if (bit_index != 0) begin
              bit_index   <= bit_index - 3'd1;
              wait_count  <= short_wait;
              wait_return <= MONITOR_DECIDE;
              state       <= WAIT;
            end else begin
              round_monitor <= 1'b1;
              wait_count    <= short_wait;
              wait_return   <= ROUND_FIRST;
              state         <= WAIT;
            end

          // ---- nearest trim code, one word at each of two codes
          ROUND_FIRST: begin
            wait_count  <= short_wait;
            wait_return <= ROUND_SECOND;
            state       <= WAIT;
          end

          ROUND_SECOND:
            if (round_monitor) state <= MONITOR_END;
            else               state <= TRIM_GROUP_END;

          MONITOR_END: begin
            if (any_sar_flag) monitor_trim_fail <= 1'b1;
            cal         <= 1'b0;
            wait_count  <= short_wait;
            wait_return <= EDGE_BEGIN;
            state       <= WAIT;
          end

          // ---- edge search, one count of exactly 127 words a code
          EDGE_BEGIN: begin
            vmon_mode   <= VMON_WINDOW;
            bit_index   <= 3'd4;
            wait_count  <= short_wait;
            wait_return <= COUNT_CLEAR;
            state       <= WAIT;
          end

          COUNT_CLEAR: begin
            count_left <= 7'(COUNT_WORDS - 1);
            state      <= COUNT;
          end

          COUNT:
            if (count_left == 0) state <= EDGE_DECIDE;
            else count_left <= count_left - 7'd1;

          EDGE_DECIDE:
            if (bit_index != 0) begin
              bit_index   <= bit_index - 3'd1;
              wait_count  <= short_wait;
              wait_return <= COUNT_CLEAR;
              state       <= WAIT;
            end else begin
              state <= STORE;
            end

          // ---- edge of this pattern, then the thresholds after the last
          STORE: begin
            wait_count  <= 12'd2;
            wait_return <= NEXT_PATTERN;
            state       <= WAIT;
          end

          NEXT_PATTERN:
            if (pattern != 3'(PATTERN_COUNT - 1)) begin
              pattern <= pattern + 3'd1;
              state   <= ADAPT_PATTERN;
            end else begin
              state <= UPDATE;
            end

          UPDATE: begin
            passes      <= passes + 3'd1;
            wait_count  <= long_wait;
            wait_return <= CHECK;
            state       <= WAIT;
          end

          CHECK:
            if (all_converged || passes >= 3'(ADAPT_PASSES)) begin
              if (!all_converged || any_adapt_fault) step_fail[step - 3'd1] <= 1'b1;
              vmon_mode   <= VMON_MID;
              wait_count  <= short_wait;
              wait_return <= STEP_END;
              state       <= WAIT;
            end else begin
              pattern <= '0;
              state   <= ADAPT_PATTERN;
            end

          // ---- step bookkeeping
          STEP_END: begin
            step_done[step - 3'd1] <= 1'b1;
            state                  <= NEXT;
          end

          FINISHED:
            if (start) begin
              restarted <= 1'b0;
              state     <= BEGIN;
            end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
