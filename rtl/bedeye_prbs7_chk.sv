// -----------------------------------------------------------------------------
// bedeye_prbs7_chk.sv   Self-synchronising PRBS7 checker
// -----------------------------------------------------------------------------
module bedeye_prbs7_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] word,
  input  logic        clear,
  output logic        word_error,
  output logic [15:0] error_words
);

  logic [6:0]  history;
  logic [38:0] received;
  logic [31:0] error;

  // A run of seven zeros never occurs in PRBS7 but satisfies the recurrence,
  // so it is counted as an error to catch a dead input.
  always_comb begin
    received = {word, history};
    for (int i = 0; i < 32; i++)
      error[i] = (received[i+7] ^ received[i+1] ^ received[i]) | (received[i+1 +: 7] == 7'd0);
  end

  assign word_error = |error;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history     <= '0;
      error_words <= '0;
    end else begin
      history <= word[31:25];
      if (clear)
        error_words <= '0;
      else if (word_error && error_words != 16'hffff)
        error_words <= error_words + 16'd1;
    end

endmodule
