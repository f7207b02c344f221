`timescale 1ns / 1ps

module rx_adapt #(
    parameter int FRAC        = 4,
    parameter int LEVEL_DOWN  = 15,
    parameter int WINDOW_BITS = 8,
    parameter int MIN_WINDOWS = 2,
    parameter int MAX_WINDOWS = 32
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               begin_code,
    input  logic               freeze,
    input  logic [7:0]         settle,
    input  logic [7:0]         data,
    input  logic [7:0]         err,
    input  logic signed [9:0]  offset_ee,
    input  logic signed [9:0]  offset_eo,
    output logic signed [5:0]  tap_e,
    output logic signed [5:0]  tap_o,
    output logic signed [8:0]  threshold,
    output logic signed [12:0] level_acc,
    output logic signed [12:0] median,
    output logic               level_phase,
    output logic               busy,
    output logic               done,
    output logic               sat,
    output logic               lms_timeout,
    output logic               level_timeout
);

  localparam int TAP_LIMIT = 31 << FRAC;
  localparam int LEVEL_LIMIT = 254 << FRAC;
  localparam int HALF = 1 << (FRAC - 1);

  // the accumulators hold their value plus HALF, so rounding to the nearest code is a plain shift
  logic signed [10:0] tap_e_acc;
  logic signed [10:0] tap_o_acc;
  logic signed [12:0] level_biased;
  logic [7:0]         holdoff;
  logic               last_even;

  // per word updates, registered to keep the counts off the accumulator path
  logic [7:0]         previous;
  logic [7:0]         same_sign;
  logic [7:0]         agree, disagree;
  logic signed [3:0]  tap_e_delta, tap_o_delta;
  logic [3:0]         above, below;
  logic signed [12:0] level_delta;

  // even samples in bits 3:0 follow the odd decision before them, odd samples the even one
  assign previous  = {data[2:0], last_even, data[7:4]};
  assign same_sign = err ~^ previous;
  assign agree     = data & same_sign;
  assign disagree  = data & ~same_sign;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tap_e_delta <= '0;
      tap_o_delta <= '0;
      above       <= '0;
      below       <= '0;
      level_delta <= '0;
    end else begin
      tap_e_delta <= 4'($countones(agree[3:0])) - 4'($countones(disagree[3:0]));
      tap_o_delta <= 4'($countones(agree[7:4])) - 4'($countones(disagree[7:4]));
      above       <= 4'($countones(data & err));
      below       <= 4'($countones(data & ~err));
      level_delta <= 13'(above) - (level_phase ? 13'(LEVEL_DOWN) : 13'sd1) * 13'(below);
    end
  end

  // fixed point with saturation
  function automatic logic signed [12:0] limit(input logic signed [13:0] value, input int bound);
    if (value > 14'(bound + HALF)) return 13'(bound + HALF);
    if (value < 14'(HALF - bound)) return 13'(HALF - bound);
    return 13'(value);
  endfunction

  function automatic logic signed [8:0] nearest(input logic signed [12:0] value);
    logic signed [12:0] shifted;
    shifted = value >>> FRAC;
    return 9'(shifted);
  endfunction

  logic signed [12:0] tap_e_next;
  logic signed [12:0] tap_o_next;
  logic signed [12:0] level_next;
  logic               saturated;
  logic [1:0]         blank;

  assign tap_e_next = limit(14'(tap_e_acc) + 14'(tap_e_delta), TAP_LIMIT);
  assign tap_o_next = limit(14'(tap_o_acc) + 14'(tap_o_delta), TAP_LIMIT);
  assign level_next = limit(14'(level_biased) + 14'(level_delta), LEVEL_LIMIT);
  assign level_acc  = level_biased - 13'(HALF);

  // convergence on window means, because the level search dithers over several codes
  localparam int MEAN_TOLERANCE = 1 << FRAC;

  logic [WINDOW_BITS-1:0]          window_words;
  logic [5:0]                      windows;
  logic signed [10+WINDOW_BITS:0]  tap_e_sum, tap_o_sum;
  logic signed [12+WINDOW_BITS:0]  level_sum;
  logic signed [10:0]              tap_e_mean, tap_o_mean;
  logic signed [12:0]              level_mean;
  logic signed [10+WINDOW_BITS:0]  tap_e_total, tap_o_total;
  logic signed [12+WINDOW_BITS:0]  level_total;
  logic signed [10:0]              tap_e_new, tap_o_new;
  logic signed [12:0]              level_new;
  logic signed [10:0]              tap_e_closed, tap_o_closed;
  logic signed [12:0]              level_closed;
  logic                            closing, deciding;
  logic                            steady, last_window;

  function automatic logic close(input logic signed [13:0] first, input logic signed [13:0] second);
    logic signed [13:0] difference;
    difference = first - second;
    return difference <= 14'(MEAN_TOLERANCE) && difference >= -14'(MEAN_TOLERANCE);
  endfunction

  assign tap_e_total = tap_e_sum + (11 + WINDOW_BITS)'(tap_e_acc);
  assign tap_o_total = tap_o_sum + (11 + WINDOW_BITS)'(tap_o_acc);
  assign level_total = level_sum + (13 + WINDOW_BITS)'(level_biased);
  assign tap_e_new   = 11'(tap_e_total >>> WINDOW_BITS);
  assign tap_o_new   = 11'(tap_o_total >>> WINDOW_BITS);
  assign level_new   = 13'(level_total >>> WINDOW_BITS);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tap_e_acc     <= 11'(HALF);
      tap_o_acc     <= 11'(HALF);
      level_biased  <= 13'(HALF);
      median        <= '0;
      tap_e         <= '0;
      tap_o         <= '0;
      threshold     <= '0;
      holdoff       <= '0;
      last_even     <= 1'b0;
      level_phase   <= 1'b0;
      busy          <= 1'b0;
      done          <= 1'b0;
      sat           <= 1'b0;
      lms_timeout   <= 1'b0;
      level_timeout <= 1'b0;
      window_words  <= '0;
      windows       <= '0;
      tap_e_sum     <= '0;
      tap_o_sum     <= '0;
      level_sum     <= '0;
      tap_e_mean    <= '0;
      tap_o_mean    <= '0;
      level_mean    <= '0;
      tap_e_closed  <= '0;
      tap_o_closed  <= '0;
      level_closed  <= '0;
      closing       <= 1'b0;
      deciding      <= 1'b0;
      steady        <= 1'b0;
      last_window   <= 1'b0;
      saturated     <= 1'b0;
      blank         <= '0;
    end else begin
      last_even <= data[3];
      done      <= 1'b0;

      // The error codes arrive from the sequencer three clocks after the threshold they use, so the check
      // is blanked after each new code until its own offsets come through.
      if (blank != 0) blank <= blank - 2'd1;
      saturated <= blank == 0 && (offset_ee >= 10'sd127 || offset_ee <= -10'sd127
                                  || offset_eo >= 10'sd127 || offset_eo <= -10'sd127);

      if (begin_code) begin
        tap_e_acc     <= 11'(HALF);
        tap_o_acc     <= 11'(HALF);
        level_biased  <= 13'(HALF);
        median        <= '0;
        tap_e         <= '0;
        tap_o         <= '0;
        threshold     <= '0;
        holdoff       <= settle;
        level_phase   <= 1'b0;
        busy          <= 1'b1;
        sat           <= 1'b0;
        lms_timeout   <= 1'b0;
        level_timeout <= 1'b0;
        window_words  <= '0;
        windows       <= '0;
        tap_e_sum     <= '0;
        tap_o_sum     <= '0;
        level_sum     <= '0;
        closing       <= 1'b0;
        deciding      <= 1'b0;
        saturated     <= 1'b0;
        blank         <= 2'd3;
      end else if (busy && freeze) begin
        holdoff <= settle;
      end else if (busy && saturated) begin
        sat  <= 1'b1;
        busy <= 1'b0;
        done <= 1'b1;
        closing  <= 1'b0;
        deciding <= 1'b0;
        if (!level_phase) median <= level_acc;
      end else if (busy) begin
        window_words <= window_words + 1'b1;
        tap_e_sum    <= tap_e_total;
        tap_o_sum    <= tap_o_total;
        level_sum    <= level_total;

        // the applied codes follow the accumulators, and every change waits out the settle count
        if (nearest(13'(tap_e_acc)) != 9'(tap_e) || nearest(13'(tap_o_acc)) != 9'(tap_o) || nearest(level_biased) != threshold) begin
          tap_e     <= 6'(nearest(13'(tap_e_acc)));
          tap_o     <= 6'(nearest(13'(tap_o_acc)));
          threshold <= nearest(level_biased);
          holdoff   <= settle;
        end else if (holdoff != 0) begin
          holdoff <= holdoff - 8'd1;
        end else begin
          if (!level_phase) begin
            tap_e_acc <= 11'(tap_e_next);
            tap_o_acc <= 11'(tap_o_next);
          end
          level_biased <= level_next;
        end

        // a window closes over three cycles: its sums, then the means and the test, then the decision
        if (window_words == '1) begin
          tap_e_sum    <= '0;
          tap_o_sum    <= '0;
          level_sum    <= '0;
          tap_e_closed <= tap_e_new;
          tap_o_closed <= tap_o_new;
          level_closed <= level_new;
          closing      <= 1'b1;
        end
      end

      if (busy && !begin_code && !saturated) begin
        if (closing) begin
          closing     <= 1'b0;
          deciding    <= 1'b1;
          tap_e_mean  <= tap_e_closed;
          tap_o_mean  <= tap_o_closed;
          level_mean  <= level_closed;
          windows     <= windows + 6'd1;
          last_window <= windows == 6'(MAX_WINDOWS - 1);
          steady      <= windows >= 6'(MIN_WINDOWS - 1)
                      && close(14'(level_closed), 14'(level_mean))
                      && (level_phase || (close(14'(tap_e_closed), 14'(tap_e_mean))
                                          && close(14'(tap_o_closed), 14'(tap_o_mean))));
        end

        // the next window restarts with the new phase
        if (deciding) begin
          deciding <= 1'b0;
          if (steady || last_window) begin
            windows      <= '0;
            window_words <= '0;
            tap_e_sum    <= '0;
            tap_o_sum    <= '0;
            level_sum    <= '0;
            holdoff      <= settle;
            if (!level_phase) begin
              lms_timeout  <= !steady;
              tap_e_acc    <= tap_e_closed;
              tap_o_acc    <= tap_o_closed;
              level_biased <= level_closed;
              median       <= level_closed - 13'(HALF);
              level_phase  <= 1'b1;
            end else begin
              level_timeout <= !steady;
              level_biased  <= level_closed;
              busy          <= 1'b0;
              done          <= 1'b1;
            end
          end
        end
      end
    end
  end

endmodule
