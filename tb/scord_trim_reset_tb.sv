`timescale 1ns / 1ps

module scord_trim_reset_tb;

  localparam logic [5:0] UNTRIMMED = 6'd32;
  localparam logic [5:0] TRIM_CODE = 6'd5;
  localparam logic [5:0] GAIN_CODE = 6'd45;

  logic clk;
  logic rst_n;
  logic load;
  logic sel;
  logic [5:0] code;
  logic [5:0] trim;
  logic [5:0] gain;

  int checks = 0;
  int unknown_outputs = 0;

  scord_trim dut (
      .clk(clk),
      .rst_n(rst_n),
      .load(load),
      .sel(sel),
      .code(code),
      .trim(trim),
      .gain(gain)
  );

  // clock unknown until 3 ns, first rising edge at 13 ns
  initial begin
    #3 clk = 1'b0;
    forever #10 clk = ~clk;
  end

  // a bit counts if it is X or Z or differs from the expected code
  task automatic check(input string where, input logic [5:0] expected_trim = UNTRIMMED,
                       input logic [5:0] expected_gain = UNTRIMMED);
    int bad = 0;
    checks++;
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      if (trim[bit_index] !== expected_trim[bit_index]) bad++;
      if (gain[bit_index] !== expected_gain[bit_index]) bad++;
    end
    if (bad > 0) begin
      unknown_outputs += bad;
      $display("at %0.3f ns (%s): trim %b gain %b, expected %b %b", $realtime, where, trim, gain,
               expected_trim, expected_gain);
    end
  endtask

  initial begin
    // power-up: reset and code undriven, load and sel unknown
    rst_n = 1'bz;
    load = 1'bx;
    sel = 1'bx;
    code = 'z;

    #24.3 rst_n = 1'b0;
    #0.1 check("reset asserted");

    // reset held over four clock cycles with load, sel and code unknown
    repeat (8) begin
      @(clk);
      #1 check("reset held");
    end
    code = 'x;
    #2.4 check("reset held, code unknown");

    // release with load low
    load = 1'b0;
    #3.7 check("load low in reset");
    #1.3 rst_n = 1'b1;
    #0.1 check("reset released");
    repeat (12) begin
      @(clk);
      #1 check("after release");
    end

    // one load into each register, 5 ns after a rising edge
    @(posedge clk);
    #5 load = 1'b1;
    sel = 1'b0;
    code = TRIM_CODE;
    @(posedge clk);
    #5 sel = 1'b1;
    code = GAIN_CODE;
    @(posedge clk);
    #5 load = 1'b0;
    sel = 1'bx;
    code = 'x;
    #1 check("both loaded", TRIM_CODE, GAIN_CODE);

    // reset between clock edges with load high and sel toggling
    #6.2 load = 1'b1;
    sel = 1'b0;
    #1.1 rst_n = 1'b0;
    #0.1 check("reset over loaded codes");
    repeat (6) begin
      @(clk);
      sel = ~sel;
      #1 check("reset held, load high");
    end

    // release with load low
    load = 1'b0;
    sel = 1'bx;
    #4.6 rst_n = 1'b1;
    #0.1 check("second release");
    repeat (6) begin
      @(clk);
      #1 check("after second release");
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
