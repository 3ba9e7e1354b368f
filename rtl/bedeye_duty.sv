// -----------------------------------------------------------------------------
// bedeye_duty.sv   Duty code search on the chopped quadrature detector
// -----------------------------------------------------------------------------
module bedeye_duty (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       start,
  input  logic       abort,
  input  logic [7:0] settle_words,
  input  logic [3:0] strobes,
  input  logic       code_write,
  input  logic [5:0] code_value,

  // detector
  input  logic       dec,
  output logic       chop,
  output logic       strobe_enable,

  output logic [5:0] duty,
  output logic       done,
  output logic       range_end
);

  typedef enum logic [2:0] {IDLE, SETTLE, MEASURE, DECIDE, CENTRE} state_t;

  state_t     state;
  logic [5:0] target;
  logic [7:0] count;
  logic [3:0] ones;
  logic       dec_q;
  logic       counting;
  logic       up;
  logic       started;
  logic [6:0] crossed;

  logic       majority;
  logic [6:0] crossing;
  logic [7:0] crossing_sum;

  // The flip lies midway between the last two codes, kept in half codes
  always_comb begin
    majority     = {ones, 1'b0} > {1'b0, strobes};
    crossing     = up ? {duty, 1'b0} - 7'd1 : {duty, 1'b0} + 7'd1;
    crossing_sum = 8'(crossed) + 8'(crossing) + 8'd2;
  end

  // ===========================================================================
  // Search
  // ===========================================================================
  // The code walks with chop 0 until the decision flips, then with chop 1
  // until it flips again, one step a move, so that no ck8 pulse shortens by
  // more than one step. A register write moves the code towards its value
  // one step a word while the search is idle.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      duty          <= 6'd32;
      target        <= 6'd32;
      count         <= '0;
      ones          <= '0;
      dec_q         <= 1'b0;
      counting      <= 1'b0;
      chop          <= 1'b0;
      strobe_enable <= 1'b0;
      up            <= 1'b0;
      started       <= 1'b0;
      crossed       <= '0;
      done          <= 1'b0;
      range_end     <= 1'b0;
    end else begin
      dec_q    <= dec;
      counting <= strobe_enable;
      done     <= 1'b0;
      if (counting && (dec_q ^ chop)) ones <= ones + 4'd1;

      if (abort) begin
        state         <= IDLE;
        chop          <= 1'b0;
        strobe_enable <= 1'b0;
        target        <= duty;
      end else if (start) begin
        state     <= SETTLE;
        chop      <= 1'b0;
        started   <= 1'b0;
        range_end <= 1'b0;
        count     <= settle_words;
      end else begin
        case (state)
          IDLE: begin
            if (code_write) target <= code_value;
            if (duty < target)      duty <= duty + 6'd1;
            else if (duty > target) duty <= duty - 6'd1;
          end

          SETTLE:
            if (count != 0) begin
              count <= count - 8'd1;
            end else begin
              ones          <= '0;
              count         <= 8'(strobes);
              strobe_enable <= 1'b1;
              state         <= MEASURE;
            end

          // ---- one strobe a word, counted a word later
          MEASURE:
            if (count > 8'd1) begin
              count <= count - 8'd1;
            end else begin
              strobe_enable <= 1'b0;
              count         <= 8'd1;
              state         <= DECIDE;
            end

          DECIDE:
            if (count != 0) begin
              count <= count - 8'd1;
            end else if (!started || majority == up) begin
              started <= 1'b1;
              up      <= majority;
              if ((majority && duty == 6'd63) || (!majority && duty == 6'd0)) begin
                range_end <= 1'b1;
                target    <= duty;
                state     <= CENTRE;
              end else begin
                duty  <= majority ? duty + 6'd1 : duty - 6'd1;
                count <= settle_words;
                state <= SETTLE;
              end
            end else if (!chop) begin
              crossed       <= crossing;
              chop        <= 1'b1;
              started     <= 1'b0;
              count       <= settle_words;
              state       <= SETTLE;
            end else begin
              target <= 6'(crossing_sum >> 2);
              state  <= CENTRE;
            end

          // ---- nearest code to the mean of both flips
          CENTRE: begin
            chop <= 1'b0;
            if (duty < target) begin
              duty <= duty + 6'd1;
            end else if (duty > target) begin
              duty <= duty - 6'd1;
            end else begin
              done  <= 1'b1;
              state <= IDLE;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
