// ARESMA model testbench

`timescale 1ns / 1fs

module model_tb;

  real        vinp;
  real        vinn;
  real        vref;
  logic       clk;
  logic       rst_n;
  logic [9:0] dout;
  logic       eoc;

  sar_adc_model dut (.*);

  // Sine input, clock and reset as the transistor benches drive them
  real period;
  real high_time;
  real reset_release;
  real common;
  real amplitude;
  real frequency;
  real phase;
  real input_step;
  int  conversions;
  int  warmup;
  int  written;
  int  handle;
  string codes_path;

  function automatic real sine(real now);
    return 0.5 * amplitude * $sin(6.283185307179586 * frequency * now * 1e-9 + phase);
  endfunction

  initial begin
    real cycles, record;
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "no +codes= file given");
    if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "no +conversions= given");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude= given");
    if (!$value$plusargs("cycles=%f", cycles)) $fatal(1, "no +cycles= given");
    if (!$value$plusargs("record=%f", record)) $fatal(1, "no +record= given");
    if (!$value$plusargs("phase_degrees=%f", phase)) phase = 0.0;
    if (!$value$plusargs("input_step_ns=%f", input_step)) input_step = 0.0;
    if (!$value$plusargs("warmup=%d", warmup)) warmup = 1;
    period = 100.0;
    high_time = 25.0;
    reset_release = 5.0;
    common = 0.45;
    vref = 0.9;
    frequency = cycles / record / (period * 1e-9);
    phase = phase * 3.141592653589793 / 180.0;
    handle = $fopen(codes_path, "w");
    if (handle == 0) $fatal(1, "can't write %s", codes_path);
    written = 0;
    vinp = common + sine(0.0);
    vinn = common - sine(0.0);
    clk = 1'b1;
    rst_n = 1'b0;
    #(reset_release) rst_n = 1'b1;
  end

  // Clock high for 25 ns from the start of each 100 ns period
  always begin
    #(high_time) clk = 1'b0;
    #(period - high_time) clk = 1'b1;
  end

  // Update the input on a fine grid, or once at each falling clk
  // Updating at the falling clk drops the aperture delay, which only shifts
  // the phase of a record.
  initial begin
    if (input_step > 0.0) begin
      forever begin
        #(input_step);
        vinp = common + sine($realtime);
        vinn = common - sine($realtime);
      end
    end
  end

  always @(negedge clk) begin
    if (input_step <= 0.0) begin
      vinp = common + sine($realtime);
      vinn = common - sine($realtime);
    end
  end

  // Write the code of every conversion after the warm-up
  always @(posedge eoc) begin
    if (warmup > 0) warmup--;
    else begin
      $fwrite(handle, "%0d\n", dout);
      written++;
      if (written == conversions) begin
        $fclose(handle);
        $display("model_conversions = %0d", written);
        $finish;
      end
    end
  end

endmodule
