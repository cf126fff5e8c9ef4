`timescale 1ns / 1ps

module scord_trim_reset_tb;

  localparam logic [5:0] UNTRIMMED = 6'd32;

  logic clk;
  logic rst_n;
  logic load;
  logic [5:0] code;
  logic [5:0] trim;

  int checks = 0;
  int unknown_outputs = 0;

  scord_trim dut (
      .clk(clk),
      .rst_n(rst_n),
      .load(load),
      .code(code),
      .trim(trim)
  );

  // clock unknown until 3 ns, first rising edge at 13 ns
  initial begin
    #3 clk = 1'b0;
    forever #10 clk = ~clk;
  end

  // a bit counts if it is X or Z or differs from code 32
  task automatic check(input string where);
    int bad = 0;
    checks++;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (trim[bit_index] !== UNTRIMMED[bit_index]) bad++;
    if (bad > 0) begin
      unknown_outputs += bad;
      $display("at %0.3f ns (%s): trim %b, expected %b", $realtime, where, trim, UNTRIMMED);
    end
  endtask

  initial begin
    // power-up: reset and code undriven, load unknown
    rst_n = 1'bz;
    load = 1'bx;
    code = 'z;

    #24.3 rst_n = 1'b0;
    #0.1 check("reset asserted");

    // reset held over four clock cycles with load and code unknown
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

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
