`timescale 1ns / 1ps

module scord_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [5:0] code,
    output logic [5:0] trim
);

  // code 32 is the untrimmed midpoint of the DAC
  localparam logic [5:0] UNTRIMMED = 6'd32;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) trim <= UNTRIMMED;
    else if (load) trim <= code;
  end

endmodule
