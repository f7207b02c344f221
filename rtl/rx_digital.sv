`timescale 1ns / 1ps

module rx_digital (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [7:0]  data,
    input  logic [7:0]  err,
    output logic [15:0] word,
    output logic        word_valid,

    output logic        bias_en,
    output logic        short,
    output logic [1:0]  boost,
    output logic [5:0]  tap_e,
    output logic [5:0]  tap_o,
    output logic [7:0]  trim_de,
    output logic [7:0]  trim_ee,
    output logic [7:0]  trim_do,
    output logic [7:0]  trim_eo,

    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata
);

  localparam logic [5:0] CTRL = 6'h00, STATUS = 6'h01, STATUS2 = 6'h02, COUPLE_WAIT = 6'h03,
                         SETTLE = 6'h04, DATA_WAIT = 6'h05, CHECK_ERRORS = 6'h06, CHECK_BITS = 6'h08,
                         MANUAL = 6'h10, PINS = 6'h18, TRAINED = 6'h20;

  logic reset_n;

  rx_reset_sync reset_sync (
      .clk       (clk),
      .rst_n     (rst_n),
      .rst_n_sync(reset_n)
  );

  // capture flops
  logic [7:0] data_q, err_q;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      data_q <= '0;
      err_q  <= '0;
    end else begin
      data_q <= data;
      err_q  <= err;
    end
  end

  rx_word word_build (
      .clk       (clk),
      .rst_n     (reset_n),
      .data      (data_q),
      .word      (word),
      .word_valid(word_valid)
  );

  // control registers
  logic              start, check_restart;
  logic              idle, manual, data_present;
  logic [15:0]       couple_wait;
  logic [7:0]        settle;
  logic [15:0]       data_wait;
  logic [1:0]        manual_boost;
  logic signed [5:0] manual_tap_e, manual_tap_o;
  logic signed [7:0] manual_trim [4];

  function automatic logic signed [5:0] tap_value(input logic [15:0] value);
    return (value[5:0] == 6'b100000) ? -6'sd31 : 6'(value[5:0]);
  endfunction

  function automatic logic signed [7:0] trim_value(input logic [15:0] value);
    return (value[7:0] == 8'h80) ? -8'sd127 : 8'(value[7:0]);
  endfunction

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      start         <= 1'b0;
      check_restart <= 1'b0;
      idle          <= 1'b0;
      manual        <= 1'b0;
      data_present  <= 1'b0;
      couple_wait   <= 16'd12000;
      settle        <= 8'd8;
      data_wait     <= 16'd4096;
      manual_boost  <= '0;
      manual_tap_e  <= '0;
      manual_tap_o  <= '0;
      for (int s = 0; s < 4; s++) manual_trim[s] <= '0;
    end else begin
      start         <= 1'b0;
      check_restart <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          CTRL: begin
            start         <= reg_wdata[0];
            idle          <= reg_wdata[1];
            manual        <= reg_wdata[2];
            data_present  <= reg_wdata[3];
            check_restart <= reg_wdata[4];
          end
          COUPLE_WAIT:  couple_wait <= reg_wdata;
          SETTLE:       settle <= reg_wdata[7:0];
          DATA_WAIT:    data_wait <= reg_wdata;
          MANUAL:       manual_boost <= reg_wdata[1:0];
          MANUAL + 6'd1: manual_tap_e <= tap_value(reg_wdata);
          MANUAL + 6'd2: manual_tap_o <= tap_value(reg_wdata);
          MANUAL + 6'd3: manual_trim[0] <= trim_value(reg_wdata);
          MANUAL + 6'd4: manual_trim[1] <= trim_value(reg_wdata);
          MANUAL + 6'd5: manual_trim[2] <= trim_value(reg_wdata);
          MANUAL + 6'd6: manual_trim[3] <= trim_value(reg_wdata);
          default: ;
        endcase
      end
    end
  end

  // sequencer
  logic [3:0]         state;
  logic               run_bias_en, run_short, check_start;
  logic [1:0]         run_boost;
  logic signed [5:0]  run_tap_e, run_tap_o;
  logic signed [7:0]  run_trim_de, run_trim_ee, run_trim_do, run_trim_eo;
  logic               trim_done, trained, cal_fail, trim_timeout, data_timeout, lms_timeout, level_timeout;
  logic [1:0]         cal_slicer, kept;
  logic [3:0]         lvl_sat;
  logic [31:0]        read_trims;
  logic signed [5:0]  read_tap_e, read_tap_o;
  logic signed [12:0] read_median, read_level;

  rx_sequencer sequencer (
      .clk          (clk),
      .rst_n        (reset_n),
      .start        (start),
      .idle         (idle),
      .data_present (data_present),
      .couple_wait  (couple_wait),
      .settle       (settle),
      .data_wait    (data_wait),
      .data         (data_q),
      .err          (err_q),
      .state        (state),
      .bias_en      (run_bias_en),
      .short        (run_short),
      .boost        (run_boost),
      .tap_e        (run_tap_e),
      .tap_o        (run_tap_o),
      .trim_de      (run_trim_de),
      .trim_ee      (run_trim_ee),
      .trim_do      (run_trim_do),
      .trim_eo      (run_trim_eo),
      .check_start  (check_start),
      .trim_done    (trim_done),
      .trained      (trained),
      .cal_fail     (cal_fail),
      .cal_slicer   (cal_slicer),
      .trim_timeout (trim_timeout),
      .data_timeout (data_timeout),
      .lms_timeout  (lms_timeout),
      .level_timeout(level_timeout),
      .lvl_sat      (lvl_sat),
      .kept         (kept),
      .read_boost   (reg_addr[4:3]),
      .read_trims   (read_trims),
      .read_tap_e   (read_tap_e),
      .read_tap_o   (read_tap_o),
      .read_median  (read_median),
      .read_level   (read_level)
  );

  // checker
  logic        check_locked;
  logic        word_checked;
  logic [4:0]  word_errors;
  logic [31:0] check_errors, check_bits;

  rx_prbs_check prbs (
      .clk         (clk),
      .rst_n       (reset_n),
      .restart     (check_start || check_restart),
      .hold        (idle),
      .word        (word),
      .word_valid  (word_valid),
      .locked      (check_locked),
      .word_checked(word_checked),
      .word_errors (word_errors),
      .errors      (check_errors),
      .bits        (check_bits)
  );

  // lane pins, sign and magnitude
  logic [1:0]        pin_boost;
  logic signed [5:0] pin_tap_e, pin_tap_o;
  logic signed [7:0] pin_trim [4];

  function automatic logic [5:0] tap_pins(input logic signed [5:0] value);
    logic [5:0] magnitude;
    magnitude = value < 0 ? 6'(-value) : 6'(value);
    return {value < 0, magnitude[4:0]};
  endfunction

  function automatic logic [7:0] trim_pins(input logic signed [7:0] value);
    logic [7:0] magnitude;
    magnitude = value < 0 ? 8'(-value) : 8'(value);
    return {value < 0, magnitude[6:0]};
  endfunction

  always_comb begin
    pin_boost   = manual ? manual_boost : run_boost;
    pin_tap_e   = manual ? manual_tap_e : run_tap_e;
    pin_tap_o   = manual ? manual_tap_o : run_tap_o;
    pin_trim[0] = manual ? manual_trim[0] : run_trim_de;
    pin_trim[1] = manual ? manual_trim[1] : run_trim_ee;
    pin_trim[2] = manual ? manual_trim[2] : run_trim_do;
    pin_trim[3] = manual ? manual_trim[3] : run_trim_eo;
  end

  // one register holds every lane pin
  logic [47:0] lane_pins;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) lane_pins <= '0;
    else lane_pins <= {run_bias_en, run_short, pin_boost, tap_pins(pin_tap_e), tap_pins(pin_tap_o),
                       trim_pins(pin_trim[0]), trim_pins(pin_trim[1]), trim_pins(pin_trim[2]), trim_pins(pin_trim[3])};
  end

  assign {bias_en, short, boost, tap_e, tap_o, trim_de, trim_ee, trim_do, trim_eo} = lane_pins;

  // register reads, one clock after the address
  function automatic logic [15:0] signed_word(input logic signed [12:0] value);
    return 16'(value);
  endfunction

  function automatic logic [15:0] trim_word(input logic [7:0] value);
    logic signed [12:0] magnitude;
    magnitude = 13'(value[6:0]);
    return signed_word(value[7] ? -magnitude : magnitude);
  endfunction

  function automatic logic [15:0] tap_word(input logic [5:0] value);
    logic signed [12:0] magnitude;
    magnitude = 13'(value[4:0]);
    return signed_word(value[5] ? -magnitude : magnitude);
  endfunction

  logic [15:0] trained_trim [4];
  logic [15:0] pin_word [7];
  logic [15:0] errors_low, errors_high, bits_low, bits_high;

  assign trained_trim[0] = signed_word(13'($signed(read_trims[7:0])));
  assign trained_trim[1] = signed_word(13'($signed(read_trims[15:8])));
  assign trained_trim[2] = signed_word(13'($signed(read_trims[23:16])));
  assign trained_trim[3] = signed_word(13'($signed(read_trims[31:24])));
  assign pin_word[0]     = {14'b0, boost};
  assign pin_word[1]     = tap_word(tap_e);
  assign pin_word[2]     = tap_word(tap_o);
  assign pin_word[3]     = trim_word(trim_de);
  assign pin_word[4]     = trim_word(trim_ee);
  assign pin_word[5]     = trim_word(trim_do);
  assign pin_word[6]     = trim_word(trim_eo);
  assign errors_low      = check_errors[15:0];
  assign errors_high     = check_errors[31:16];
  assign bits_low       = check_bits[15:0];
  assign bits_high      = check_bits[31:16];

  logic [15:0] read_value;
  logic [2:0]  read_item;
  logic [1:0]  read_slicer;

  assign read_item   = reg_addr[2:0];
  assign read_slicer = reg_addr[1:0];

  always_comb begin
    read_value = '0;
    if (reg_addr >= TRAINED) begin
      case (read_item)
        3'd4:    read_value = signed_word(13'(read_tap_e));
        3'd5:    read_value = signed_word(13'(read_tap_o));
        3'd6:    read_value = signed_word(read_median);
        3'd7:    read_value = signed_word(read_level);
        default: read_value = trained_trim[read_slicer];
      endcase
    end else begin
      case (reg_addr)
        CTRL:             read_value = {12'b0, data_present, manual, idle, 1'b0};
        STATUS:           read_value = {kept, check_locked, level_timeout, lms_timeout, data_timeout, trim_timeout,
                                        cal_slicer, cal_fail, trained, trim_done, state};
        STATUS2:          read_value = {12'b0, lvl_sat};
        COUPLE_WAIT:      read_value = couple_wait;
        SETTLE:           read_value = {8'b0, settle};
        DATA_WAIT:        read_value = data_wait;
        CHECK_ERRORS:     read_value = errors_low;
        CHECK_ERRORS + 1: read_value = errors_high;
        CHECK_BITS:      read_value = bits_low;
        CHECK_BITS + 1:  read_value = bits_high;
        MANUAL:           read_value = {14'b0, manual_boost};
        MANUAL + 1:       read_value = signed_word(13'(manual_tap_e));
        MANUAL + 2:       read_value = signed_word(13'(manual_tap_o));
        MANUAL + 3:       read_value = signed_word(13'(manual_trim[0]));
        MANUAL + 4:       read_value = signed_word(13'(manual_trim[1]));
        MANUAL + 5:       read_value = signed_word(13'(manual_trim[2]));
        MANUAL + 6:       read_value = signed_word(13'(manual_trim[3]));
        PINS:             read_value = pin_word[0];
        PINS + 1:         read_value = pin_word[1];
        PINS + 2:         read_value = pin_word[2];
        PINS + 3:         read_value = pin_word[3];
        PINS + 4:         read_value = pin_word[4];
        PINS + 5:         read_value = pin_word[5];
        PINS + 6:         read_value = pin_word[6];
        default:          read_value = '0;
      endcase
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) reg_rdata <= '0;
    else reg_rdata <= read_value;
  end

endmodule
