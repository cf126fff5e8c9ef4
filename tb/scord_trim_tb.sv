`timescale 1ns / 1ps

module scord_trim_tb;

  localparam int CYCLES = 20000;
  localparam int SEED = 7;
  localparam logic [5:0] UNTRIMMED = 6'd32;

  logic clk = 1'b0;
  logic rst_n;
  logic load;
  logic sel;
  logic [5:0] code;
  logic [5:0] trim;
  logic [5:0] gain;

  logic [5:0] expected_trim;
  logic [5:0] expected_gain;
  int seed = SEED;
  int checks = 0;
  int failures = 0;
  int load_cycles = 0;
  int reset_cycles = 0;
  int trim_loads = 0;
  int gain_loads = 0;
  int holds = 0;
  int loaded_resets = 0;
  real delay;

  scord_trim dut (
      .clk(clk),
      .rst_n(rst_n),
      .load(load),
      .sel(sel),
      .code(code),
      .trim(trim),
      .gain(gain)
  );

  always #10 clk = ~clk;

  // reset edges all fall before 17 ns into the cycle, so this check at 18 ns never races one
  always @(negedge clk) #8 check("before rising edge");

  function automatic int draw(input int span);
    return {$random(seed)} % span;
  endfunction

  task automatic check(input string where);
    checks++;
    if (trim !== expected_trim || gain !== expected_gain) begin
      failures++;
      if (failures <= 10)
        $display("mismatch at %0.3f ns (%s): trim %b gain %b, expected %b %b", $realtime, where, trim,
                 gain, expected_trim, expected_gain);
    end
  endtask

  task automatic untrimmed();
    expected_trim = UNTRIMMED;
    expected_gain = UNTRIMMED;
  endtask

  task automatic require(input int count, input string what);
    $display("%s = %0d", what, count);
    if (count == 0) begin
      failures++;
      $display("no cycle with %s", what);
    end
  endtask

  // called 3 ns into the cycle, so the reset edge falls 3.5 ns to 12.5 ns in and is moved off the falling clock edge
  task automatic wait_off_edge();
    delay = 0.5 + draw(9001) / 1000.0;
    if (delay == 7.0) delay = 7.25;
    #(delay);
  endtask

  initial begin
    rst_n = 1'b0;
    load = 1'b0;
    sel = 1'b0;
    code = '0;
    untrimmed();
    #1 check("power-up reset");
    #5.5 rst_n = 1'b1;

    repeat (CYCLES) begin
      @(posedge clk);
      if (rst_n && load && sel) begin
        expected_gain = code;
        gain_loads++;
      end else if (rst_n && load) begin
        expected_trim = code;
        trim_loads++;
      end else if (rst_n) begin
        holds++;
      end
      #1 check("after rising edge");

      // new inputs 3 ns after the edge
      #2;
      code = $random(seed);
      sel = draw(2);
      if (load_cycles > 0) begin
        load_cycles--;
      end else begin
        load = draw(2);
        load_cycles = draw(6);
      end

      // asynchronous reset, held for up to three cycles or released within this one
      if (reset_cycles > 0) begin
        reset_cycles--;
        if (reset_cycles == 0) begin
          wait_off_edge();
          rst_n = 1'b1;
          #0.1 check("reset release");
        end
      end else if (draw(30) == 0) begin
        wait_off_edge();
        rst_n = 1'b0;
        if (expected_trim != UNTRIMMED || expected_gain != UNTRIMMED) loaded_resets++;
        untrimmed();
        #0.1 check("reset assertion");
        reset_cycles = draw(4);
        if (reset_cycles == 0) begin
          #(0.3 + draw(3000) / 1000.0);
          rst_n = 1'b1;
          #0.1 check("short reset release");
        end
      end
    end

    // a bench that checked nothing has failed
    if (checks == 0) failures++;
    require(trim_loads, "trim_loads");
    require(gain_loads, "gain_loads");
    require(holds, "holds");
    require(loaded_resets, "loaded_resets");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
