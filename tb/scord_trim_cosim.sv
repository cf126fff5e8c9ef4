`timescale 1ns / 1ps

// d_cosim maps one input and one output vector, msb first
module scord_trim_cosim (
    input  logic [8:0] pins,
    output logic [5:0] trim
);

  scord_trim register (
      .clk  (pins[8]),
      .rst_n(pins[7]),
      .load (pins[6]),
      .code (pins[5:0]),
      .trim (trim)
  );

endmodule
