`timescale 1ns / 1ps

module rx_word (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  data,
    output logic [15:0] word,
    output logic        word_valid
);

  // oldest bit first: the odd decision of each pair is the older one
  logic [7:0] ordered;
  assign ordered = {data[3], data[7], data[2], data[6], data[1], data[5], data[0], data[4]};

  logic       second;
  logic [7:0] first_half;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      second     <= 1'b0;
      first_half <= '0;
      word       <= '0;
      word_valid <= 1'b0;
    end else begin
      second     <= !second;
      word_valid <= second;
      if (second) word <= {ordered, first_half};
      else first_half <= ordered;
    end
  end

endmodule
