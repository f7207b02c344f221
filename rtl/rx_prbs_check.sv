`timescale 1ns / 1ps

module rx_prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        hold,
    input  logic [15:0] word,
    input  logic        word_valid,
    output logic        locked,
    output logic        word_checked,
    output logic [4:0]  word_errors,
    output logic [31:0] errors,
    output logic [31:0] bits
);

  logic       running;
  logic       primed;
  logic [6:0] history;
  logic [6:0] state;

  // received and expected streams, index 0 oldest
  logic [22:0] received;
  logic [22:0] expected;
  logic [15:0] self_miss;
  logic [15:0] miss;

  always_comb begin
    received = {word, history};
    expected = {16'b0, state};
    for (int i = 7; i < 23; i++) begin
      expected[i]    = expected[i-7] ^ expected[i-6];
      self_miss[i-7] = received[i] ^ received[i-7] ^ received[i-6];
      miss[i-7]      = received[i] ^ expected[i];
    end
  end

  // compare, count and accumulate on successive clocks
  logic [15:0] miss_q;
  logic        compared;
  logic [32:0] error_sum;
  logic [32:0] bit_sum;

  assign error_sum = {1'b0, errors} + 33'(word_errors);
  assign bit_sum   = {1'b0, bits} + 33'd16;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running      <= 1'b0;
      locked       <= 1'b0;
      primed       <= 1'b0;
      history      <= '0;
      state        <= '0;
      miss_q       <= '0;
      compared     <= 1'b0;
      word_checked <= 1'b0;
      word_errors  <= '0;
      errors       <= '0;
      bits         <= '0;
    end else if (restart) begin
      running      <= 1'b1;
      locked       <= 1'b0;
      primed       <= 1'b0;
      compared     <= 1'b0;
      word_checked <= 1'b0;
      word_errors  <= '0;
      errors       <= '0;
      bits         <= '0;
    end else begin
      compared     <= 1'b0;
      word_checked <= compared;
      word_errors  <= compared ? 5'($countones(miss_q)) : 5'd0;
      if (word_checked) begin
        errors <= error_sum[32] ? '1 : error_sum[31:0];
        bits   <= bit_sum[32] ? '1 : bit_sum[31:0];
      end

      if (running && word_valid) begin
        history <= received[22:16];

        // the generator runs through idle, because the far end keeps sending
        if (locked) begin
          state    <= expected[22:16];
          miss_q   <= miss;
          compared <= !hold;
        end else begin
          primed <= !hold;

          // an all-zero history passes the self-check, so it never locks
          if (primed && !hold && self_miss == '0 && received[22:16] != '0) begin
            locked <= 1'b1;
            state  <= received[22:16];
          end
        end
      end
    end
  end

endmodule
