// -----------------------------------------------------------------------------
// bedeye_prbs7_chk.sv   Self-synchronising PRBS7 checker
// -----------------------------------------------------------------------------
module bedeye_prbs7_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] word,
  input  logic        clear,
  output logic [5:0]  word_errors,
  output logic [15:0] error_count
);

  logic [6:0]  history;
  logic [38:0] received;
  logic [31:0] error;

  // A run of seven zeros never occurs in PRBS7 but satisfies the recurrence,
  // so it is counted as an error to catch a dead input.
  always_comb begin
    received = {word, history};
    word_errors = '0;
    for (int i = 0; i < 32; i++) begin
      error[i] = (received[i+7] ^ received[i+1] ^ received[i]) | (received[i+1 +: 7] == 7'd0);
      word_errors = word_errors + 6'(error[i]);
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history     <= '0;
      error_count <= '0;
    end else begin
      history <= word[31:25];
      if (clear)
        error_count <= '0;
      else if (error_count > 16'hffff - 16'(word_errors))
        error_count <= 16'hffff;
      else
        error_count <= error_count + 16'(word_errors);
    end

endmodule
