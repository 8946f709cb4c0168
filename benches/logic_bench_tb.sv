// SAR logic bench around the model

`timescale 1ns / 1fs

module logic_bench_tb;

  localparam real LSB = 1.8 / 1024.0;
  localparam real COMMON = 0.45;
  localparam real HIGH_TIME = 25.0;
  localparam real LOW_TIME = 75.0;
  localparam real TRANSITION_MARGIN = 0.05;
  localparam real LOAD_WINDOW = 0.1;
  localparam int RANDOM_CONVERSIONS = 2048;
  localparam int EARLY_CLOCK_REPEATS = 3;
  localparam longint unsigned RANDOM_INPUT_SEED = 64'd7919;

  // Cases, in the order the failures are printed
  localparam int RANDOM = 0;
  localparam int ENDS = 1;
  localparam int EARLY_CLOCK = 2;
  localparam int RESET = 3;
  localparam int RELEASED_LOW = 4;
  localparam int STABLE = 5;
  localparam int CASES = 6;

  // What the eoc monitor checks
  localparam int CHECK_NONE = 0;
  localparam int CHECK_FULL = 1;
  localparam int CHECK_PARTIAL = 2;

  real        vinp;
  real        vinn;
  real        vref;
  logic       clk;
  logic       rst_n;
  logic [9:0] dout;
  logic       eoc;

  sar_adc_model dut (.*);

  string case_names [CASES] = '{"random", "ends", "early_clock", "reset", "released_low", "stable"};
  int    failures [CASES];

  longint unsigned random_state;

  // Conversion bookkeeping
  real sampled_difference;
  int  sampled_code;
  int  decisions;
  int  code_check;
  int  check_case;
  int  codes_checked;
  int  decision_histogram [11];

  // Output watch
  bit  watching;
  bit  change_pending;
  real first_change_time;
  int  eoc_in_period;
  int  periods_watched;
  int  eoc_count;
  int  dout_changes;

  function automatic void fail(int which, string message);
    failures[which]++;
    $display("%10.3f ns  FAIL %s: %s", $realtime, case_names[which], message);
  endfunction

  // Ideal code of a held difference, 1.8 V full scale
  function automatic int ideal_code(real difference);
    int code;
    code = 512 + int'($floor(difference / LSB));
    if (code < 0) code = 0;
    if (code > 1023) code = 1023;
    return code;
  endfunction

  // Upper bits of a code that k decisions have settled
  function automatic int settled_bits(int code, int count);
    if (count >= 10) return code;
    if (count <= 0) return 0;
    return code & ~((1 << (10 - count)) - 1) & 32'h3ff;
  endfunction

  function automatic bit near_transition(real difference);
    real fraction;
    fraction = difference / LSB - $floor(difference / LSB);
    return fraction < TRANSITION_MARGIN || fraction > 1.0 - TRANSITION_MARGIN;
  endfunction

  // Uniform numbers from a fixed xorshift sequence
  function automatic real random_unit();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return real'(random_state >> 11) / 9007199254740992.0;
  endfunction

  function automatic real random_difference(real lowest, real highest);
    real difference;
    do difference = lowest + (highest - lowest) * random_unit();
    while (near_transition(difference));
    return difference;
  endfunction

  // One sample period: track for HIGH_TIME, then convert for low_time
  task automatic convert(real difference, real low_time);
    vinp = COMMON + 0.5 * difference;
    vinn = COMMON - 0.5 * difference;
    clk = 1'b1;
    #(HIGH_TIME);
    clk = 1'b0;
    #(low_time);
  endtask

  // Outputs and loop signals must be known and cleared in reset
  task automatic check_cleared(string phase);
    logic [29:0] observed;
    observed = {dout, eoc, dut.en, dut.swp, dut.swn};
    $display("%10.3f ns  %-34s dout=%b eoc=%b en=%b swp=%b swn=%b", $realtime, phase, dout, eoc, dut.en,
             dut.swp, dut.swn);
    if ($isunknown(observed)) fail(RESET, $sformatf("unknown output in %s", phase));
    else if (observed != '0) fail(RESET, $sformatf("output not cleared in %s", phase));
  endtask

  // Convert the held input and one more after a reset released with clk high
  // Both conversions must give their code and an eoc.
  task automatic convert_after_release();
    code_check = CHECK_FULL;
    codes_checked = 0;
    clk = 1'b0;
    #(LOW_TIME);
    convert(random_difference(-0.9, 0.9), LOW_TIME);
    if (codes_checked != 2) fail(RESET, $sformatf("%0d eoc pulses after release with clk high", codes_checked));
  endtask

  task automatic start_watch();
    watching = 1'b1;
    change_pending = 1'b0;
    periods_watched = 0;
  endtask

  // Expected code at each sample, and one eoc per period
  always @(negedge clk) begin
    sampled_difference = vinp - vinn;
    sampled_code = ideal_code(sampled_difference);
    if (watching) begin
      if (periods_watched > 0 && eoc_in_period != 1)
        fail(STABLE, $sformatf("%0d eoc pulses in one period", eoc_in_period));
      if (change_pending && $realtime - first_change_time > LOAD_WINDOW) begin
        fail(STABLE, $sformatf("dout changed at %.3f ns without an eoc", first_change_time));
        change_pending = 1'b0;
      end
      periods_watched++;
    end
    eoc_in_period = 0;
  end

  // Decisions of the loop, from the comparator ready of the model
  always @(negedge dut.clks) decisions = 0;

  always @(negedge dut.ready) begin
    if (dut.clks === 1'b0) decisions++;
  end

  // Changes of dout, which only the load before an eoc may make
  always @(dout) begin
    dout_changes++;
    if (watching && !change_pending) begin
      change_pending = 1'b1;
      first_change_time = $realtime;
    end
  end

  // Code and load window at each rising eoc
  always @(posedge eoc) begin
    logic [9:0] expected;
    eoc_count++;
    eoc_in_period++;
    if (watching && change_pending && $realtime - first_change_time > LOAD_WINDOW)
      fail(STABLE, $sformatf("dout changed at %.3f ns, %.3f ns before the eoc", first_change_time,
                             $realtime - first_change_time));
    change_pending = 1'b0;

    if (code_check == CHECK_FULL) begin
      codes_checked++;
      if (decisions != 10)
        fail(check_case, $sformatf("%0d decisions for a difference of %.6f V", decisions, sampled_difference));
      if (dout !== 10'(sampled_code))
        fail(check_case, $sformatf("dout %0d, ideal %0d, difference %.6f V", dout, sampled_code,
                                   sampled_difference));
    end else if (code_check == CHECK_PARTIAL) begin
      codes_checked++;
      expected = 10'(settled_bits(sampled_code, decisions));
      if (decisions >= 0 && decisions <= 10) decision_histogram[decisions]++;
      if (dout !== expected)
        fail(check_case, $sformatf("dout %b after %0d decisions, expected %b (ideal %0d)", dout, decisions,
                                   expected, sampled_code));
    end
  end

  // Stop a run that hangs
  initial begin
    #(2e6);
    $fatal(1, "the bench did not finish within 2 ms");
  end

  initial begin
    int total;
    int count;
    real low_time;
    real release_delay;
    int eoc_before;
    int changes_before;
    real difference;
    real end_inputs [10];
    int end_codes [10];
    real release_delays [3];

    random_state = RANDOM_INPUT_SEED;
    foreach (failures[i]) failures[i] = 0;
    foreach (decision_histogram[i]) decision_histogram[i] = 0;
    watching = 1'b0;
    change_pending = 1'b0;
    code_check = CHECK_NONE;
    check_case = RANDOM;
    eoc_count = 0;
    dout_changes = 0;
    eoc_in_period = 0;
    decisions = 0;
    vref = 0.9;
    vinp = COMMON;
    vinn = COMMON;
    clk = 1'b1;
    rst_n = 1'b1;
    $display("logic bench: model parameters from +model_parameters, input seed %0d", RANDOM_INPUT_SEED);

    // Power-up reset from the initial register state
    // There is no X in Verilator, and an asynchronous clear acts only on its
    // edge. The model's clks follows only clk edges after time zero, so clk
    // falls first, and rst_n and the clear of the bit registers then fall
    // together from high.
    #0.5 clk = 1'b0;
    #1 rst_n = 1'b0;
    #1 check_cleared("power-up reset, clk low");
    clk = 1'b1;
    #3 check_cleared("power-up reset, clk high");
    #5 rst_n = 1'b1;
    repeat (2) convert(0.0, LOW_TIME);

    // Case 1: random held inputs over the whole range
    $display("case 1: %0d random inputs", RANDOM_CONVERSIONS);
    start_watch();
    code_check = CHECK_FULL;
    check_case = RANDOM;
    codes_checked = 0;
    for (int i = 0; i < RANDOM_CONVERSIONS; i++) begin
      convert(random_difference(-0.9, 0.9), LOW_TIME);
      if ((i + 1) % 512 == 0)
        $display("  %0d conversions, %0d failures", i + 1, failures[RANDOM]);
    end
    if (codes_checked != RANDOM_CONVERSIONS)
      fail(RANDOM, $sformatf("%0d eoc pulses for %0d conversions", codes_checked, RANDOM_CONVERSIONS));
    $display("case 1: %0d codes checked, %0d failures", codes_checked, failures[RANDOM]);

    // Case 2: inputs at and beyond both ends
    end_inputs = '{0.92, 1.0, 1.3, 511.5 * LSB, 510.5 * LSB, -0.92, -1.0, -1.3, -511.5 * LSB, -510.5 * LSB};
    end_codes = '{1023, 1023, 1023, 1023, 1022, 0, 0, 0, 0, 1};
    $display("case 2: %0d inputs at the ends", $size(end_inputs));
    code_check = CHECK_FULL;
    check_case = ENDS;
    codes_checked = 0;
    foreach (end_inputs[i]) begin
      if (ideal_code(end_inputs[i]) != end_codes[i])
        fail(ENDS, $sformatf("ideal code %0d of %.4f V, not %0d", ideal_code(end_inputs[i]), end_inputs[i],
                             end_codes[i]));
      convert(end_inputs[i], LOW_TIME);
      $display("  difference %8.4f V: dout %4d", end_inputs[i], dout);
    end
    if (codes_checked != $size(end_inputs))
      fail(ENDS, $sformatf("%0d eoc pulses for %0d conversions", codes_checked, $size(end_inputs)));
    $display("case 2: %0d failures", failures[ENDS]);

    // Case 3: clk rising before the tenth decision
    // The low time runs from 0.5 ns, where no decision finishes, to past the
    // full conversion. A shortened conversion ends 0.3 ns after clk rises, in
    // the next period, so clk rises once more before the count is read.
    $display("case 3: clk low time 0.5 to 42.5 ns, %0d conversions each", EARLY_CLOCK_REPEATS);
    code_check = CHECK_PARTIAL;
    check_case = EARLY_CLOCK;
    codes_checked = 0;
    count = 0;
    for (low_time = 0.5; low_time < 43.0; low_time += 1.0) begin
      repeat (EARLY_CLOCK_REPEATS) begin
        convert(random_difference(-0.9, 0.9), low_time);
        count++;
      end
    end
    clk = 1'b1;
    #1;
    if (codes_checked != count)
      fail(EARLY_CLOCK, $sformatf("%0d eoc pulses for %0d conversions", codes_checked, count));
    for (int k = 0; k < 10; k++) begin
      if (decision_histogram[k] == 0) fail(EARLY_CLOCK, $sformatf("no conversion stopped after %0d decisions", k));
    end
    begin
      string counts;
      counts = "";
      foreach (decision_histogram[k]) counts = {counts, $sformatf(" %0d:%0d", k, decision_histogram[k])};
      $display("case 3: conversions by decisions%s", counts);
    end
    $display("case 3: %0d codes checked, %0d failures", codes_checked, failures[EARLY_CLOCK]);

    // Close the watched periods with two full conversions
    code_check = CHECK_FULL;
    check_case = RANDOM;
    convert(random_difference(-0.9, 0.9), LOW_TIME);
    convert(random_difference(-0.9, 0.9), LOW_TIME);
    watching = 1'b0;
    $display("case 6: %0d periods watched, %0d failures", periods_watched, failures[STABLE]);

    // Case 4: reset during a conversion, with clk low
    $display("case 4: reset with clk low and with clk high");
    check_case = RESET;
    code_check = CHECK_NONE;
    vinp = COMMON + 0.5 * 0.3;
    vinn = COMMON - 0.5 * 0.3;
    clk = 1'b1;
    #(HIGH_TIME) clk = 1'b0;
    #15 rst_n = 1'b0;
    eoc_before = eoc_count;
    #1 check_cleared("reset, clk low, mid-conversion");
    #(LOW_TIME - 16.0) clk = 1'b1;
    #5 check_cleared("reset held, clk high");
    #5 rst_n = 1'b1;
    #1 check_cleared("released, clk high");
    #(HIGH_TIME - 11.0);
    if (eoc_count != eoc_before) fail(RESET, "eoc before the first sample after reset");

    // The next full conversion after release
    convert_after_release();

    // Reset with clk high, while dout holds a code
    code_check = CHECK_NONE;
    vinp = COMMON - 0.5 * 0.55;
    vinn = COMMON + 0.5 * 0.55;
    clk = 1'b1;
    #10 rst_n = 1'b0;
    eoc_before = eoc_count;
    #1 check_cleared("reset, clk high, dout held");
    #5 rst_n = 1'b1;
    #1 check_cleared("released, clk high");
    #(HIGH_TIME - 17.0);
    if (eoc_count != eoc_before) fail(RESET, "eoc before the first sample after reset");
    convert_after_release();
    $display("case 4: %0d failures", failures[RESET]);

    // Case 5: rst_n released while clk is low
    // Nothing was sampled for this period, so no eoc and no dout change may
    // come before the next falling clk.
    $display("case 5: rst_n released while clk is low");
    check_case = RELEASED_LOW;
    release_delays = '{2.0, 30.0, 70.0};
    foreach (release_delays[i]) begin
      release_delay = release_delays[i];
      code_check = CHECK_NONE;
      convert(0.0, LOW_TIME);
      vinp = COMMON + 0.5 * 0.3;
      vinn = COMMON - 0.5 * 0.3;
      clk = 1'b1;
      #10 rst_n = 1'b0;
      #(HIGH_TIME - 10.0) clk = 1'b0;
      #(release_delay) rst_n = 1'b1;
      eoc_before = eoc_count;
      changes_before = dout_changes;
      #(LOW_TIME - release_delay);
      difference = random_difference(-0.9, 0.9);
      vinp = COMMON + 0.5 * difference;
      vinn = COMMON - 0.5 * difference;
      clk = 1'b1;
      #(HIGH_TIME);
      $display("  released %4.1f ns after falling clk: %0d eoc, %0d dout changes, dout %0d before the next sample",
               release_delay, eoc_count - eoc_before, dout_changes - changes_before, dout);
      if (eoc_count != eoc_before) fail(RELEASED_LOW, "eoc before the first sample after release");
      if (dout_changes != changes_before) fail(RELEASED_LOW, "dout changed before the first sample after release");

      // The first sample after release
      code_check = CHECK_FULL;
      codes_checked = 0;
      eoc_before = eoc_count;
      clk = 1'b0;
      #(LOW_TIME);
      if (codes_checked != 1)
        fail(RELEASED_LOW, $sformatf("%0d eoc pulses in the first period after release", codes_checked));
    end
    $display("case 5: %0d failures", failures[RELEASED_LOW]);

    // Results
    total = 0;
    foreach (failures[i]) begin
      $display("failures_%s = %0d", case_names[i], failures[i]);
      total += failures[i];
    end
    $display("random_conversions = %0d", RANDOM_CONVERSIONS);
    $display("failures = %0d", total);
    $finish;
  end

endmodule
