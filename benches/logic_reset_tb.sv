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
  logic        decision;
  logic        unsampled;
  logic        sampled;
  int          spurious_eoc;
  int          spurious_codes;
  int          sampled_eoc;

  sar_logic dut (.*);

  // Comparator and timer model
  // Each compare starts 3 ns after en is seen high and resolves at once,
  // with outputs alternating 1, 0, 1, ... so that a conversion loads a
  // nonzero code.
  assign ready = ~(outp | outn);

  initial begin
    outp     = 1'b0;
    outn     = 1'b0;
    decision = 1'b1;
    forever begin
      wait (en === 1'b1);
      #3;
      if (en === 1'b1) begin
        if (decision) outp = 1'b1;
        else          outn = 1'b1;
        decision = ~decision;
        #1 outp = 1'b0;
        outn = 1'b0;
        #1;
      end
    end
  end

  // Count eoc pulses and codes before and after the first sample
  always @(posedge eoc) begin
    if (unsampled) spurious_eoc++;
    if (sampled)   sampled_eoc++;
  end

  always @(dout) begin
    if (unsampled && dout !== '0) spurious_codes++;
  end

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
    unknown        = '0;
    checks         = 0;
    unsampled      = 1'b0;
    sampled        = 1'b0;
    spurious_eoc   = 0;
    spurious_codes = 0;
    sampled_eoc    = 0;

    // Assert rst_n with clks low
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

    // Release reset with clks low, where nothing was sampled
    $display("releasing reset with clks low");
    unsampled = 1'b1;
    #5  rst_n = 1'b1;
    #40 check("released low, clks low");
    clks = 1'b1;
    #5  check("released low, clks high");

    // Sample and convert a full period
    #20 clks = 1'b0;
    unsampled = 1'b0;
    sampled   = 1'b1;
    #5  check("released low, sampled");
    #75 clks = 1'b1;
    #5  check("released low, converted");

    // Cut the next conversion short, which still loads and raises eoc
    #20 clks = 1'b0;
    #30 clks = 1'b1;
    #5  check("short conversion loaded");

    $display("checks = %0d", checks);
    $display("eoc_after_sample = %0d", sampled_eoc);
    $display("spurious_codes = %0d", spurious_codes);
    $display("spurious_eoc = %0d", spurious_eoc);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
