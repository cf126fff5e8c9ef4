`timescale 1ns / 1ps

// d_cosim maps one input and one output vector, msb first
module scord_trim_cosim (
    input  logic [9:0]  pins,
    output logic [11:0] codes
);

  scord_trim register (
      .clk  (pins[9]),
      .rst_n(pins[8]),
      .load (pins[7]),
      .sel  (pins[6]),
      .code (pins[5:0]),
      .trim (codes[5:0]),
      .gain (codes[11:6])
  );

endmodule
