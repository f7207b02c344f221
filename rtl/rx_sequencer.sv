`timescale 1ns / 1ps

module rx_sequencer #(
    parameter int VOTE_WORDS = 4,
    parameter int TRIM_LIMIT = 65535
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               idle,
    input  logic               data_present,
    input  logic [15:0]        couple_wait,
    input  logic [7:0]         settle,
    input  logic [15:0]        data_wait,
    input  logic [7:0]         data,
    input  logic [7:0]         err,

    output logic [3:0]         state,
    output logic               bias_en,
    output logic               short,
    output logic [1:0]         boost,
    output logic signed [5:0]  tap_e,
    output logic signed [5:0]  tap_o,
    output logic signed [7:0]  trim_de,
    output logic signed [7:0]  trim_ee,
    output logic signed [7:0]  trim_do,
    output logic signed [7:0]  trim_eo,
    output logic               check_start,

    output logic               trim_done,
    output logic               trained,
    output logic               cal_fail,
    output logic [1:0]         cal_slicer,
    output logic               trim_timeout,
    output logic               data_timeout,
    output logic               lms_timeout,
    output logic               level_timeout,
    output logic [3:0]         lvl_sat,
    output logic [1:0]         kept,

    input  logic [1:0]         read_boost,
    output logic [31:0]        read_trims,
    output logic signed [5:0]  read_tap_e,
    output logic signed [5:0]  read_tap_o,
    output logic signed [12:0] read_median,
    output logic signed [12:0] read_level
);

  localparam logic [3:0] OFF = 4'd0, COUPLE = 4'd1, TRIM = 4'd2, WAIT_DATA = 4'd3,
                         ADAPT = 4'd4, SELECT = 4'd5, RUN = 4'd6, FAIL = 4'd7;

  // trained codes of each boost code, slicers in the order de, ee, do, eo
  logic signed [7:0]  trims   [4][4];
  logic signed [5:0]  taps_e  [4];
  logic signed [5:0]  taps_o  [4];
  logic signed [12:0] medians [4];
  logic signed [12:0] levels  [4];

  assign read_trims  = {trims[read_boost][3], trims[read_boost][2], trims[read_boost][1], trims[read_boost][0]};
  assign read_tap_e  = taps_e[read_boost];
  assign read_tap_o  = taps_o[read_boost];
  assign read_median = medians[read_boost];
  assign read_level  = levels[read_boost];

  logic [1:0]  code;
  logic [21:0] count;
  logic        couple_over, trim_over, data_over;

  // The count limits are compared a clock ahead. The flags hold only in their own state, so a stale
  // flag never carries into the next state, and a new trim code starts with walk_load asserted.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      couple_over <= 1'b0;
      trim_over   <= 1'b0;
      data_over   <= 1'b0;
    end else begin
      couple_over <= !start && state == COUPLE && count >= 22'(couple_wait);
      trim_over   <= !start && state == TRIM && count >= 22'(TRIM_LIMIT);
      data_over   <= !start && state == WAIT_DATA && count[21:6] >= data_wait;
    end
  end

  // votes
  logic [8:0]        round_words;
  logic [8:0]        vote_end;
  logic              vote_done;
  logic              counting;
  logic [4:0]        ones [4];
  logic [3:0]        samples [4];
  logic              walk_load;
  logic signed [7:0] walk_start [4];
  logic signed [7:0] walk_code [4];
  logic [3:0]        walk_done, walk_rail, walk_timeout;

  assign samples[0] = data[3:0];
  assign samples[1] = err[3:0];
  assign samples[2] = data[7:4];
  assign samples[3] = err[7:4];

  for (genvar s = 0; s < 4; s++) begin : slicer
    rx_trim_walk walk (
        .clk       (clk),
        .rst_n     (rst_n),
        .load      (walk_load),
        .start_code(walk_start[s]),
        .vote_done (vote_done),
        .ones      (ones[s]),
        .code      (walk_code[s]),
        .done      (walk_done[s]),
        .rail      (walk_rail[s]),
        .timeout   (walk_timeout[s])
    );
  end

  // tap and level adaptation
  logic signed [7:0]  slice_ee, slice_eo;
  logic signed [9:0]  offset_ee, offset_eo;
  logic               adapt_begin;
  logic signed [5:0]  adapt_tap_e, adapt_tap_o;
  logic signed [8:0]  adapt_threshold;
  logic signed [12:0] adapt_level, adapt_median;
  logic               adapt_done, adapt_sat;
  logic               adapt_lms_timeout, adapt_level_timeout;

  rx_adapt adapt (
      .clk          (clk),
      .rst_n        (rst_n),
      .begin_code   (adapt_begin),
      .freeze       (idle),
      .settle       (settle),
      .data         (data),
      .err          (err),
      .offset_ee    (offset_ee),
      .offset_eo    (offset_eo),
      .tap_e        (adapt_tap_e),
      .tap_o        (adapt_tap_o),
      .threshold    (adapt_threshold),
      .level_acc    (adapt_level),
      .median       (adapt_median),
      .level_phase  (),
      .busy         (),
      .done         (adapt_done),
      .sat          (adapt_sat),
      .lms_timeout  (adapt_lms_timeout),
      .level_timeout(adapt_level_timeout)
  );

  function automatic logic signed [7:0] error_code(input logic signed [9:0] value);
    if (value > 10'sd127) return 8'sd127;
    if (value < -10'sd127) return -8'sd127;
    return 8'(value);
  endfunction

  function automatic logic signed [8:0] nearest(input logic signed [12:0] value);
    logic signed [12:0] shifted;
    shifted = (value + 13'sd8) >>> 4;
    return 9'(shifted);
  endfunction

  // Error slicer codes. The trims and threshold are registered ahead of the difference, which is taken
  // in two halves a clock apart because a 10 bit ripple borrow does not fit the clock at ss.
  logic signed [12:0] run_level;
  logic signed [8:0]  error_threshold;
  logic [5:0]         low_ee, low_eo;
  logic [4:0]         high_ee, high_eo, high_threshold;
  logic [8:0]         settle_last, vote_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slice_ee        <= '0;
      slice_eo        <= '0;
      run_level       <= '0;
      error_threshold <= '0;
      low_ee          <= '0;
      low_eo          <= '0;
      high_ee         <= '0;
      high_eo         <= '0;
      high_threshold  <= '0;
      offset_ee       <= '0;
      offset_eo       <= '0;
      vote_end        <= '0;
      vote_last       <= '0;
      settle_last     <= '0;
    end else begin
      slice_ee        <= trims[code][1];
      slice_eo        <= trims[code][3];
      run_level       <= levels[kept];
      error_threshold <= (state == RUN) ? nearest(run_level) : adapt_threshold;
      low_ee          <= {1'b0, slice_ee[4:0]} - {1'b0, error_threshold[4:0]};
      low_eo          <= {1'b0, slice_eo[4:0]} - {1'b0, error_threshold[4:0]};
      high_ee         <= {{2{slice_ee[7]}}, slice_ee[7:5]};
      high_eo         <= {{2{slice_eo[7]}}, slice_eo[7:5]};
      high_threshold  <= {error_threshold[8], error_threshold[8:5]};
      offset_ee       <= {high_ee - high_threshold - 5'(low_ee[5]), low_ee[4:0]};
      offset_eo       <= {high_eo - high_threshold - 5'(low_eo[5]), low_eo[4:0]};

      // round limits
      vote_end        <= 9'(settle) + 9'(VOTE_WORDS);
      vote_last       <= 9'(settle) + 9'(VOTE_WORDS - 1);
      settle_last     <= 9'(settle) - 9'd1;
    end
  end

  // best unsaturated level, the higher boost code on a tie
  // The levels are compared in short slices, and the slices are combined a clock later.
  function automatic logic [6:0] compare_slices(input logic signed [12:0] first, input logic signed [12:0] second);
    logic [12:0] a, b;
    a = first ^ 13'h1000;
    b = second ^ 13'h1000;
    return {a[12:10] > b[12:10], a[9:7] > b[9:7], a[6:4] > b[6:4], a[3:0] >= b[3:0],
            a[12:10] == b[12:10], a[9:7] == b[9:7], a[6:4] == b[6:4]};
  endfunction

  function automatic logic at_least(input logic [6:0] slices);
    return slices[6] || (slices[2] && (slices[5] || (slices[1] && (slices[4] || (slices[0] && slices[3])))));
  endfunction

  logic [6:0] level_slices [4][4];
  logic [3:0] higher [4];
  logic [1:0] best;
  logic       found;
  logic [1:0] ranked;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int a = 0; a < 4; a++) begin
        higher[a] <= '0;
        for (int b = 0; b < 4; b++) level_slices[a][b] <= '0;
      end
    end else begin
      for (int a = 0; a < 4; a++)
        for (int b = 0; b < 4; b++) begin
          level_slices[a][b] <= compare_slices(levels[a], levels[b]);
          higher[a][b]       <= at_least(level_slices[a][b]);
        end
    end
  end

  always_comb begin
    best  = '0;
    found = 1'b0;
    for (int b = 0; b < 4; b++) begin
      if (!lvl_sat[b] && (!found || higher[b][best])) begin
        best  = 2'(b);
        found = 1'b1;
      end
    end
  end

  logic [1:0] first_rail;

  always_comb begin
    first_rail = '0;
    for (int s = 3; s >= 0; s--) if (walk_rail[s]) first_rail = 2'(s);
  end

  assign bias_en = state != OFF && !idle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= OFF;
      short         <= 1'b0;
      boost         <= '0;
      tap_e         <= '0;
      tap_o         <= '0;
      trim_de       <= '0;
      trim_ee       <= '0;
      trim_do       <= '0;
      trim_eo       <= '0;
      check_start   <= 1'b0;
      trim_done     <= 1'b0;
      trained       <= 1'b0;
      cal_fail      <= 1'b0;
      cal_slicer    <= '0;
      trim_timeout  <= 1'b0;
      data_timeout  <= 1'b0;
      lms_timeout   <= 1'b0;
      level_timeout <= 1'b0;
      lvl_sat       <= '0;
      kept          <= '0;
      code          <= '0;
      count         <= '0;
      round_words   <= '0;
      walk_load     <= 1'b0;
      vote_done     <= 1'b0;
      ranked        <= '0;
      counting      <= 1'b0;
      adapt_begin   <= 1'b0;
      for (int b = 0; b < 4; b++) begin
        for (int s = 0; s < 4; s++) trims[b][s] <= '0;
        taps_e[b]  <= '0;
        taps_o[b]  <= '0;
        medians[b] <= '0;
        levels[b]  <= '0;
      end
      for (int s = 0; s < 4; s++) begin
        walk_start[s] <= '0;
        ones[s]       <= '0;
      end
    end else begin
      walk_load   <= 1'b0;
      vote_done   <= 1'b0;
      adapt_begin <= 1'b0;
      check_start <= 1'b0;

      if (start) begin
        state         <= COUPLE;
        short         <= 1'b1;
        boost         <= '0;
        tap_e         <= '0;
        tap_o         <= '0;
        trim_done     <= 1'b0;
        trained       <= 1'b0;
        cal_fail      <= 1'b0;
        cal_slicer    <= '0;
        trim_timeout  <= 1'b0;
        data_timeout  <= 1'b0;
        lms_timeout   <= 1'b0;
        level_timeout <= 1'b0;
        lvl_sat       <= '0;
        code          <= '0;
        count         <= '0;
      end else begin
        case (state)
          COUPLE: begin
            if (!idle) count <= count + 22'd1;
            if (couple_over) begin
              state <= TRIM;
              count <= '0;
              round_words <= '0;
              counting    <= settle == 0;
              for (int s = 0; s < 4; s++) begin
                walk_start[s] <= '0;
                ones[s]       <= '0;
              end
              walk_load <= 1'b1;
            end
          end

          // The four slicers walk in lockstep, one settle and one vote a round. The round has one more
          // word than it counts, because the walks take the vote a clock after the last counted word.
          TRIM: begin
            boost   <= code;
            trim_de <= walk_code[0];
            trim_ee <= walk_code[1];
            trim_do <= walk_code[2];
            trim_eo <= walk_code[3];

            // counting marks the words from settle up to the vote, one word ahead
            if (idle || vote_done) begin
              round_words <= '0;
              counting    <= settle == 0;
              for (int s = 0; s < 4; s++) ones[s] <= '0;
            end else begin
              round_words <= round_words + 9'd1;
              vote_done   <= round_words == vote_end;
              if (round_words == settle_last) counting <= 1'b1;
              if (round_words == vote_last) counting <= 1'b0;
              if (counting)
                for (int s = 0; s < 4; s++) ones[s] <= ones[s] + 5'($countones(samples[s]));
            end
            if (!idle) count <= count + 22'd1;

            if (!walk_load && |walk_rail) begin
              cal_fail   <= 1'b1;
              cal_slicer <= first_rail;
              state      <= FAIL;
            end else if (!walk_load && (|walk_timeout || trim_over)) begin
              trim_timeout <= 1'b1;
              state        <= FAIL;
            end else if (!walk_load && &walk_done) begin
              for (int s = 0; s < 4; s++) begin
                trims[code][s] <= walk_code[s];
                walk_start[s]  <= walk_code[s];
              end
              count <= '0;
              round_words <= '0;
              counting    <= settle == 0;
              for (int s = 0; s < 4; s++) ones[s] <= '0;
              if (code == 2'd3) begin
                state     <= WAIT_DATA;
                short     <= 1'b0;
                trim_done <= 1'b1;
                code      <= '0;
              end else begin
                code      <= code + 2'd1;
                walk_load <= 1'b1;
              end
            end
          end

          WAIT_DATA: begin
            if (!idle) count <= count + 22'd1;
            if (data_present) begin
              state       <= ADAPT;
              count       <= '0;
              adapt_begin <= 1'b1;
            end else if (data_over) begin
              data_timeout <= 1'b1;
              state        <= FAIL;
            end
          end

          ADAPT: begin
            boost   <= code;
            trim_de <= trims[code][0];
            trim_do <= trims[code][2];
            tap_e   <= adapt_tap_e;
            tap_o   <= adapt_tap_o;
            trim_ee <= error_code(offset_ee);
            trim_eo <= error_code(offset_eo);
            ranked  <= '0;

            if (!adapt_begin && adapt_done) begin
              taps_e[code]  <= adapt_tap_e;
              taps_o[code]  <= adapt_tap_o;
              medians[code] <= adapt_median;
              levels[code]  <= adapt_level;
              lvl_sat[code] <= adapt_sat;
              lms_timeout   <= lms_timeout | adapt_lms_timeout;
              level_timeout <= level_timeout | adapt_level_timeout;
              if (code == 2'd3) begin
                state <= SELECT;
              end else begin
                code        <= code + 2'd1;
                adapt_begin <= 1'b1;
              end
            end
          end

          // the level ranks take two clocks after the last level is written
          SELECT: begin
            if (ranked != 2'd2) begin
              ranked <= ranked + 2'd1;
            end else if (found) begin
              kept        <= best;
              code        <= best;
              state       <= RUN;
              check_start <= 1'b1;
            end else begin
              state <= FAIL;
            end
          end

          RUN: begin
            trained <= 1'b1;
            boost   <= kept;
            trim_de <= trims[kept][0];
            trim_do <= trims[kept][2];
            tap_e   <= taps_e[kept];
            tap_o   <= taps_o[kept];
            trim_ee <= error_code(offset_ee);
            trim_eo <= error_code(offset_eo);
          end

          default: ;
        endcase
      end
    end
  end

endmodule
