`timescale 1ns / 1ps

module rx_trim_walk #(
    parameter int CHECK_STEP = 3,
    parameter int UNANIMOUS  = 15,
    parameter int RETRIES    = 3
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,
    input  logic signed [7:0] start_code,
    input  logic              vote_done,
    input  logic [4:0]        ones,
    output logic signed [7:0] code,
    output logic              done,
    output logic              rail,
    output logic              timeout
);

  localparam logic [2:0] FIRST = 3'd0, WALK = 3'd1, CHECK_LOW = 3'd2, CHECK_HIGH = 3'd3,
                         DONE = 3'd4, RAIL = 3'd5, TIMEOUT = 3'd6;

  logic [2:0]        phase;
  logic              down;
  logic signed [7:0] found;
  logic              low_ok;
  logic [1:0]        retries;

  logic              more_ones;
  logic              more_zeros;
  logic              low_clear;
  logic              high_clear;
  logic              step_down;
  logic              keep_going;
  logic signed [8:0] below;
  logic signed [8:0] above;
  logic signed [7:0] code_up, code_down;
  logic              at_top, at_bottom;

  assign step_down  = (phase == FIRST) ? more_ones : down;
  assign keep_going = (phase == FIRST) ? (more_ones || more_zeros) : (down ? more_ones : more_zeros);

  assign done    = phase == DONE;
  assign rail    = phase == RAIL;
  assign timeout = phase == TIMEOUT;

  // The vote arrives a clock after the last counted word, so the count is compared a clock early.
  // The code only changes with a vote or a load, so the steps from it are registered the same way.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      more_ones  <= 1'b0;
      more_zeros <= 1'b0;
      low_clear  <= 1'b0;
      high_clear <= 1'b0;
      below      <= '0;
      above      <= '0;
      code_up    <= '0;
      code_down  <= '0;
      at_top     <= 1'b0;
      at_bottom  <= 1'b0;
    end else begin
      more_ones  <= ones > 5'd8;
      more_zeros <= ones < 5'd8;
      low_clear  <= ones <= 5'(16 - UNANIMOUS);
      high_clear <= ones >= 5'(UNANIMOUS);
      below      <= (code > -8'sd124) ? 9'(code) - 9'(CHECK_STEP) : -9'sd127;
      above      <= (found < 8'sd124) ? 9'(found) + 9'(CHECK_STEP) : 9'sd127;
      code_up    <= code + 8'sd1;
      code_down  <= code - 8'sd1;
      at_top     <= code == 8'sd127;
      at_bottom  <= code == -8'sd127;
    end
  end

  // more ones than zeros means the threshold sits below the offset, so the code steps down
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase   <= DONE;
      code    <= '0;
      down    <= 1'b0;
      found   <= '0;
      low_ok  <= 1'b0;
      retries <= '0;
    end else if (load) begin
      phase   <= FIRST;
      code    <= start_code;
      retries <= '0;
    end else if (vote_done) begin
      case (phase)
        FIRST, WALK: begin
          if (keep_going) begin
            down  <= step_down;
            phase <= WALK;
            if (step_down ? at_bottom : at_top) phase <= RAIL;
            else code <= step_down ? code_down : code_up;
          end else begin
            found <= code;
            code  <= 8'(below);
            phase <= CHECK_LOW;
          end
        end

        CHECK_LOW: begin
          low_ok <= low_clear;
          code   <= 8'(above);
          phase  <= CHECK_HIGH;
        end

        CHECK_HIGH: begin
          if (low_ok && high_clear) begin
            code  <= found;
            phase <= DONE;
          end else if (retries == 2'(RETRIES)) begin
            code  <= found;
            phase <= TIMEOUT;
          end else begin
            code    <= found;
            retries <= retries + 2'd1;
            phase   <= FIRST;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
