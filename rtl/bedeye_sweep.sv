// -----------------------------------------------------------------------------
// bedeye_sweep.sv   Shared sampling delay sweep and centring
// -----------------------------------------------------------------------------
module bedeye_sweep #(
  parameter logic [3:0] COARSE_RESET = 4'd0,
  parameter logic [4:0] FINE_RESET   = 5'd16
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        start_full,
  input  logic        start_fine,
  input  logic        abort,

  input  logic [3:0]  coarse_max,
  input  logic [89:0] coarse_steps,
  input  logic [5:0]  half_width,
  input  logic [15:0] code_words,
  input  logic [15:0] scan_words,
  input  logic [7:0]  move_wait,
  input  logic [7:0]  dly_wait,
  input  logic        word_error,

  output logic [3:0]  coarse,
  output logic [4:0]  fine,
  output logic        upd_request,
  output logic        busy,
  output logic        done,
  output logic        empty,
  output logic        moved,
  output logic        one_edge,
  output logic [11:0] left_edge,
  output logic [11:0] right_edge,
  output logic [11:0] center
);

  typedef enum logic [3:0] {
    IDLE, MOVE, STROBE, GAP, SETTLE, MEASURE, EVALUATE, EDGES, EXTEND, REFINE, CENTRE, PICK, AIM, FINISH
  } state_t;

  typedef enum logic [2:0] {
    COARSE_SCAN, FINE_SCAN, LEFT_WALK, RIGHT_WALK, LEFT_REFINE, RIGHT_REFINE, FINAL
  } job_t;

  state_t      state;
  job_t        job;
  logic [3:0]  target_coarse;
  logic [4:0]  target_fine;
  logic [7:0]  wait_count;
  logic [15:0] words_left;
  logic [15:0] error_words;
  logic        errored;

  logic [3:0]  scan_coarse;
  logic [3:0]  base_coarse;
  logic [15:0] least_errors;
  logic [3:0]  least_coarse;
  logic [3:0]  walk_coarse;
  logic [4:0]  walk_fine;
  logic [5:0]  run_start;
  logic [5:0]  run_length;
  logic [5:0]  best_start;
  logic [5:0]  best_length;
  logic        need_left;
  logic        need_right;
  logic        left_known;
  logic        right_known;
  logic [3:0]  left_coarse;
  logic [4:0]  left_fine;
  logic [3:0]  right_coarse;
  logic [4:0]  right_fine;
  logic [11:0] start_position;
  logic [11:0] base;
  logic [3:0]  pick_coarse;
  logic [11:0] pick_base;
  logic [3:0]  pick_best;
  logic [11:0] pick_distance;
  logic [4:0]  pick_target;

  logic [4:0]         left_start_fine;
  logic [4:0]         right_start_fine;
  logic [5:0]         run_end;
  logic [5:0]         run_next;
  logic [3:0]         step_index;
  logic [5:0]         step_size;
  logic [11:0]        here;
  logic signed [12:0] pick_fine;
  logic [11:0]        pick_offset;
  logic [4:0]         pick_code;
  logic [5:0]         run_middle;
  logic [3:0]         scan_pick;
  logic [6:0]         half_seen;
  logic               half_valid;
  logic [6:0]         half_used;
  logic [11:0]        run_width;
  logic [5:0]         new_start;
  logic [6:0]         new_distance;
  logic [6:0]         best_distance;

  // distance of a run's middle code from the middle of the coarse range, in half codes
  function automatic logic [6:0] middle_distance(input logic [5:0] start, input logic [5:0] length,
                                                 input logic [3:0] top);
    logic [5:0] middle;
    logic [6:0] twice;
    middle = start + (length >> 1);
    twice  = {middle, 1'b0};
    return (twice > 7'(top)) ? twice - 7'(top) : 7'(top) - twice;
  endfunction

  // Positions are in half fine codes: coarse code c starts at the sum of the
  // steps below it, each in half codes of its own code's fine law. One step
  // lookup serves the moves, the walks and the pick, which never overlap.
  always_comb begin
    case (state)
      PICK:     step_index = pick_coarse;
      MOVE:     step_index = (coarse > target_coarse) ? coarse - 4'd1 : coarse;
      EXTEND:   step_index = need_left ? base_coarse - 4'd1 : base_coarse;
      EVALUATE: step_index = (job == LEFT_WALK) ? coarse - 4'd1 : coarse;
      default:  step_index = coarse;
    endcase
    step_size = (step_index == 4'd15) ? 6'd0 : coarse_steps[step_index*6 +: 6];

    // A walk into the next coarse code starts one fine code beyond what the
    // base code covered. Steps of 0 and 1 half code are not a delay line's.
    left_start_fine  = (step_size == 6'd63) ? 5'd30 : 5'((step_size - 6'd1) >> 1);
    right_start_fine = (step_size < 6'd2)   ? 5'd31 : 5'((7'd64 - 7'(step_size)) >> 1);
    run_end          = best_start + best_length - 6'd1;
    run_next         = run_length + 6'd1;

    // The half-width of the last run seen whole replaces the configured one
    half_used = half_valid ? half_seen : {half_width, 1'b0};
    run_width = right_edge - left_edge;

    // A coarse unit can be most of a UI, so a clean run may span two eyes.
    // Its middle code is stepped off the end of the table, where the eye
    // would run past the last fine code.
    run_middle = best_start + (best_length >> 1);

    // Of two equal runs the one nearer the middle of the table is kept, because
    // an eye at either end of a short table can run past its first or last code.
    new_start     = (run_length == 0) ? 6'(scan_coarse) : run_start;
    new_distance  = middle_distance(new_start, run_next, coarse_max);
    best_distance = middle_distance(best_start, best_length, coarse_max);
    if (best_length == 0)
      scan_pick = least_coarse;
    else if (best_length > 6'd1 && run_middle == 6'(coarse_max))
      scan_pick = 4'(run_middle - 6'd1);
    else
      scan_pick = 4'(run_middle);

    // the position of the current code, and of each candidate of the pick
    here        = base + {6'd0, fine, 1'b0};
    pick_fine   = signed'({1'b0, center}) - signed'({1'b0, pick_base});
    pick_offset = (pick_fine >= 13'sd32) ? 12'(pick_fine - 13'sd32) : 12'(13'sd32 - pick_fine);
    pick_code   = (pick_fine < 0) ? 5'd0 : (pick_fine > 13'sd62) ? 5'd31 : 5'((pick_fine + 13'sd1) >>> 1);
  end

  // ===========================================================================
  // Sweep state machine
  // ===========================================================================
  // Codes are scanned with short counts that stop at the first error, then
  // each visible edge is walked inward with full counts until a code is clean.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      job            <= COARSE_SCAN;
      coarse         <= COARSE_RESET;
      fine           <= FINE_RESET;
      upd_request    <= 1'b0;
      busy           <= 1'b0;
      done           <= 1'b0;
      empty          <= 1'b0;
      moved          <= 1'b0;
      left_edge      <= '0;
      right_edge     <= '0;
      center         <= '0;
      target_coarse  <= COARSE_RESET;
      target_fine    <= FINE_RESET;
      wait_count     <= '0;
      words_left     <= '0;
      error_words    <= '0;
      errored        <= 1'b0;
      scan_coarse    <= '0;
      base_coarse    <= '0;
      least_errors   <= '0;
      least_coarse   <= '0;
      walk_coarse    <= '0;
      walk_fine      <= '0;
      run_start      <= '0;
      run_length     <= '0;
      best_start     <= '0;
      best_length    <= '0;
      need_left      <= 1'b0;
      need_right     <= 1'b0;
      left_known     <= 1'b0;
      right_known    <= 1'b0;
      left_coarse    <= '0;
      left_fine      <= '0;
      right_coarse   <= '0;
      right_fine     <= '0;
      start_position <= '0;
      base           <= '0;
      one_edge       <= 1'b0;
      pick_coarse    <= '0;
      pick_base      <= '0;
      pick_best      <= '0;
      pick_distance  <= '0;
      pick_target    <= '0;
      half_seen      <= '0;
      half_valid     <= 1'b0;
    end else begin
      done        <= 1'b0;
      upd_request <= 1'b0;

      if (abort) begin
        state <= IDLE;
        busy  <= 1'b0;
      end else if (start_full || start_fine) begin
        busy           <= 1'b1;
        empty          <= 1'b0;
        moved          <= 1'b0;
        one_edge       <= 1'b0;
        start_position <= here;
        run_length     <= '0;
        best_length    <= '0;
        best_start     <= '0;
        need_left      <= 1'b0;
        need_right     <= 1'b0;
        left_known     <= 1'b0;
        right_known    <= 1'b0;
        least_errors   <= 16'hffff;
        least_coarse   <= '0;
        walk_fine      <= '0;
        target_fine    <= (start_full) ? 5'd16 : 5'd0;
        if (start_full) begin
          half_valid    <= 1'b0;
          job           <= COARSE_SCAN;
          scan_coarse   <= '0;
          target_coarse <= '0;
        end else begin
          job           <= FINE_SCAN;
          base_coarse   <= coarse;
          walk_coarse   <= coarse;
          target_coarse <= coarse;
        end
        state <= MOVE;
      end else begin
        case (state)
          IDLE: ;

          // ---- one unit a move, fine first, each followed by its strobe
          MOVE:
            if (fine != target_fine) begin
              fine  <= (fine < target_fine) ? fine + 5'd1 : fine - 5'd1;
              state <= STROBE;
            end else if (coarse != target_coarse) begin
              coarse <= (coarse < target_coarse) ? coarse + 4'd1 : coarse - 4'd1;
              if (coarse < target_coarse) base <= base + 12'(step_size);
              else if (coarse == 4'd1)    base <= '0;
              else                        base <= base - 12'(step_size);
              state  <= STROBE;
            end else if (job == FINAL) begin
              state <= FINISH;
            end else begin
              wait_count <= dly_wait;
              state      <= SETTLE;
            end

          STROBE: begin
            upd_request <= 1'b1;
            wait_count  <= move_wait;
            state       <= GAP;
          end

          GAP:
            if (wait_count == 0) state <= MOVE;
            else wait_count <= wait_count - 8'd1;

          SETTLE:
            if (wait_count == 0) begin
              words_left  <= (job == LEFT_REFINE || job == RIGHT_REFINE) ? code_words : scan_words;
              error_words <= '0;
              errored     <= 1'b0;
              state       <= MEASURE;
            end else begin
              wait_count <= wait_count - 8'd1;
            end

          // ---- errors at one code; only the coarse scan counts to the end
          MEASURE: begin
            if (word_error) begin
              errored <= 1'b1;
              if (error_words != 16'hffff) error_words <= error_words + 16'd1;
            end
            if (words_left <= 16'd1 || (word_error && job != COARSE_SCAN))
              state <= EVALUATE;
            else
              words_left <= words_left - 16'd1;
          end

          EVALUATE:
            case (job)
              // centre of the longest run of clean coarse codes, else the fewest errors
              COARSE_SCAN: begin
                if (error_words < least_errors) begin
                  least_errors <= error_words;
                  least_coarse <= scan_coarse;
                end
                if (error_words == 0) begin
                  run_length <= run_next;
                  if (run_length == 0) run_start <= 6'(scan_coarse);
                  if (run_next > best_length || (run_next == best_length && new_distance < best_distance)) begin
                    best_length <= run_next;
                    best_start  <= new_start;
                  end
                end else begin
                  run_length <= '0;
                end
                if (scan_coarse < coarse_max) begin
                  scan_coarse   <= scan_coarse + 4'd1;
                  target_coarse <= scan_coarse + 4'd1;
                  state         <= MOVE;
                end else begin
                  state <= EDGES;
                end
              end

              FINE_SCAN: begin
                if (!errored) begin
                  run_length <= run_next;
                  if (run_length == 0) run_start <= 6'(walk_fine);
                  if (run_next > best_length) begin
                    best_length <= run_next;
                    best_start  <= (run_length == 0) ? 6'(walk_fine) : run_start;
                  end
                end else begin
                  run_length <= '0;
                end
                if (walk_fine != 5'd31) begin
                  walk_fine   <= walk_fine + 5'd1;
                  target_fine <= walk_fine + 5'd1;
                  state       <= MOVE;
                end else begin
                  state <= EDGES;
                end
              end

              LEFT_WALK:
                if (errored) begin
                  left_known  <= 1'b1;
                  left_edge   <= here + 12'd2;
                  left_coarse <= walk_coarse;
                  left_fine   <= walk_fine + 5'd1;
                  need_left   <= 1'b0;
                  state       <= EXTEND;
                end else if (walk_fine != 0) begin
                  walk_fine   <= walk_fine - 5'd1;
                  target_fine <= walk_fine - 5'd1;
                  state       <= MOVE;
                end else if (walk_coarse != 0) begin
                  walk_coarse   <= walk_coarse - 4'd1;
                  walk_fine     <= left_start_fine;
                  target_coarse <= walk_coarse - 4'd1;
                  target_fine   <= left_start_fine;
                  state         <= MOVE;
                end else begin
                  left_edge <= '0;
                  need_left <= 1'b0;
                  state     <= EXTEND;
                end

              RIGHT_WALK:
                if (errored) begin
                  right_known  <= 1'b1;
                  right_edge   <= here - 12'd2;
                  right_coarse <= walk_coarse;
                  right_fine   <= walk_fine - 5'd1;
                  need_right   <= 1'b0;
                  state        <= EXTEND;
                end else if (walk_fine != 5'd31) begin
                  walk_fine   <= walk_fine + 5'd1;
                  target_fine <= walk_fine + 5'd1;
                  state       <= MOVE;
                end else if (walk_coarse != coarse_max) begin
                  walk_coarse   <= walk_coarse + 4'd1;
                  walk_fine     <= right_start_fine;
                  target_coarse <= walk_coarse + 4'd1;
                  target_fine   <= right_start_fine;
                  state         <= MOVE;
                end else begin
                  right_edge <= here;
                  need_right <= 1'b0;
                  state      <= EXTEND;
                end

              LEFT_REFINE:
                if (errored && left_fine != 5'd31 && left_edge < right_edge) begin
                  left_fine   <= left_fine + 5'd1;
                  left_edge   <= left_edge + 12'd2;
                  target_fine <= left_fine + 5'd1;
                  state       <= MOVE;
                end else begin
                  left_known <= !errored;
                  state      <= REFINE;
                end

              RIGHT_REFINE:
                if (errored && right_fine != 0 && right_edge > left_edge) begin
                  right_fine  <= right_fine - 5'd1;
                  right_edge  <= right_edge - 12'd2;
                  target_fine <= right_fine - 5'd1;
                  state       <= MOVE;
                end else begin
                  right_known <= !errored;
                  state       <= CENTRE;
                end

              default: state <= FINISH;
            endcase

          // ---- after the coarse scan, fine scan at the chosen code; after a
          //      fine scan, the edges of its longest clean run
          EDGES:
            if (job == COARSE_SCAN) begin
              job           <= FINE_SCAN;
              base_coarse   <= scan_pick;
              walk_coarse   <= scan_pick;
              target_coarse <= scan_pick;
              walk_fine     <= '0;
              target_fine   <= '0;
              run_length    <= '0;
              best_length   <= '0;
              best_start    <= '0;
              state         <= MOVE;
            end else if (best_length == 0) begin
              empty         <= 1'b1;
              job           <= FINAL;
              target_coarse <= base_coarse;
              target_fine   <= 5'd16;
              state         <= MOVE;
            end else begin
              left_edge    <= base + {5'd0, best_start, 1'b0};
              right_edge   <= base + {5'd0, run_end, 1'b0};
              left_coarse  <= base_coarse;
              left_fine    <= 5'(best_start);
              right_coarse <= base_coarse;
              right_fine   <= 5'(run_end);
              left_known   <= best_start != 0;
              right_known  <= run_end != 6'd31;
              need_left    <= (best_start == 0) && (base_coarse != 0);
              need_right   <= (run_end == 6'd31) && (base_coarse != coarse_max);
              state        <= EXTEND;
            end

          // ---- continue into neighbouring coarse codes until an edge is seen
          EXTEND:
            if (need_left) begin
              job           <= LEFT_WALK;
              walk_coarse   <= base_coarse - 4'd1;
              walk_fine     <= left_start_fine;
              target_coarse <= base_coarse - 4'd1;
              target_fine   <= left_start_fine;
              state         <= MOVE;
            end else if (need_right) begin
              job           <= RIGHT_WALK;
              walk_coarse   <= base_coarse + 4'd1;
              walk_fine     <= right_start_fine;
              target_coarse <= base_coarse + 4'd1;
              target_fine   <= right_start_fine;
              state         <= MOVE;
            end else if (left_known) begin
              job           <= LEFT_REFINE;
              target_coarse <= left_coarse;
              target_fine   <= left_fine;
              state         <= MOVE;
            end else begin
              state <= REFINE;
            end

          REFINE:
            if (right_known) begin
              job           <= RIGHT_REFINE;
              target_coarse <= right_coarse;
              target_fine   <= right_fine;
              state         <= MOVE;
            end else begin
              state <= CENTRE;
            end

          // ---- centre from both edges, or one edge and the half-width, to
          //      half a fine code
          CENTRE: begin
            if (left_known == right_known)
              center <= (left_edge + right_edge + 12'd1) >> 1;
            else if (left_known)
              center <= left_edge + 12'(half_used);
            else
              center <= (right_edge > 12'(half_used)) ? right_edge - 12'(half_used) : '0;
            one_edge <= left_known != right_known;
            if (left_known && right_known) begin
              half_seen  <= (run_width > 12'd253) ? 7'd127 : 7'((run_width + 12'd1) >> 1);
              half_valid <= 1'b1;
            end
            pick_coarse   <= '0;
            pick_base     <= '0;
            pick_best     <= '0;
            pick_distance <= 12'hfff;
            state         <= PICK;
          end

          // ---- coarse code that puts the centre nearest mid fine range
          PICK: begin
            if (pick_offset < pick_distance) begin
              pick_distance <= pick_offset;
              pick_best     <= pick_coarse;
              pick_target   <= pick_code;
            end
            if (pick_coarse != coarse_max) begin
              pick_coarse <= pick_coarse + 4'd1;
              pick_base   <= pick_base + 12'(step_size);
            end else begin
              state <= AIM;
            end
          end

          AIM: begin
            job           <= FINAL;
            target_coarse <= pick_best;
            target_fine   <= pick_target;
            state         <= MOVE;
          end

          FINISH: begin
            busy  <= 1'b0;
            done  <= 1'b1;
            moved <= here != start_position;
            state <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end

  // ===========================================================================
  // One unit a move
  // ===========================================================================
`ifndef SYNTHESIS
  logic [3:0] coarse_before;
  logic [4:0] fine_before;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      coarse_before <= COARSE_RESET;
      fine_before   <= FINE_RESET;
    end else begin
      coarse_before <= coarse;
      fine_before   <= fine;
      if ((coarse != coarse_before) && (fine != fine_before))
        $error("bedeye_sweep: coarse and fine moved in one update");
      if (({1'b0, coarse} > {1'b0, coarse_before} + 5'd1) || ({1'b0, coarse_before} > {1'b0, coarse} + 5'd1))
        $error("bedeye_sweep: coarse code jumped from %0d to %0d", coarse_before, coarse);
      if (({1'b0, fine} > {1'b0, fine_before} + 6'd1) || ({1'b0, fine_before} > {1'b0, fine} + 6'd1))
        $error("bedeye_sweep: fine code jumped from %0d to %0d", fine_before, fine);
    end
`endif

endmodule
