// SAR logic reset test

`timescale 1ns / 1ps

module logic_reset_tb;

  logic       clks;
  logic       rst_n;
  logic       ready;
  logic       outp;
  logic       outn;
  logic       en;
  logic [8:0] swp;
  logic [8:0] swn;
  logic [9:0] dout;
  logic       eoc;
  logic [29:0] unknown;
  int          checks;

  sar_logic dut (.*);

  // Mark every output bit that is X or Z now
  task automatic check(input string phase);
    logic [29:0] outputs;
    outputs = {en, swp, swn, dout, eoc};
    for (int i = 0; i < 30; i++) begin
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    end
    checks++;
    $display("%8.1f ns  %-28s en=%b swp=%b swn=%b dout=%b eoc=%b",
             $realtime, phase, en, swp, swn, dout, eoc);
  endtask

  initial begin
    unknown = '0;
    checks  = 0;

    // Hold the comparator in reset and assert rst_n with clks low
    ready = 1'b1;
    outp  = 1'b0;
    outn  = 1'b0;
    clks  = 1'b0;
    rst_n = 1'b0;
    #20 check("reset, clks low");

    // Raise clks during reset
    clks = 1'b1;
    #20 check("reset, clks high");

    // Toggle clks during reset
    repeat (4) begin
      #10 clks = ~clks;
      #2  check("reset, clks toggling");
    end

    // Release reset with clks high, then run two sample periods
    clks = 1'b1;
    #10 rst_n = 1'b1;
    #10 check("released, clks high");
    repeat (2) begin
      #15 clks = 1'b0;
      #5  check("released, clks low");
      #75 clks = 1'b1;
      #5  check("released, clks high");
    end

    // Assert reset again with clks low
    #10 clks = 1'b0;
    #5  rst_n = 1'b0;
    #5  check("second reset, clks low");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
