`timescale 1ns / 1ps

module scord_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       sel,
    input  logic [5:0] code,
    output logic [5:0] trim,
    output logic [5:0] gain
);

  // code 32 is the untrimmed midpoint of both trims
  localparam logic [5:0] UNTRIMMED = 6'd32;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim <= UNTRIMMED;
      gain <= UNTRIMMED;
    end else if (load) begin
      if (sel) gain <= code;
      else trim <= code;
    end
  end

endmodule
