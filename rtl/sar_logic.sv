// ARESMA SAR control

module sar_logic (
  input  logic       clks,
  input  logic       rst_n,
  input  logic       ready,
  input  logic       outp,
  input  logic       outn,
  output logic       en,
  output logic [8:0] swp,
  output logic [8:0] swn,
  output logic [9:0] dout,
  output logic       eoc
);

  logic       sample_phase;
  logic       load_phase;
  logic       converting;
  logic       pending;
  logic       window;
  logic       bit_rst_n;
  logic [9:0] decided;
  logic [9:0] enable_n;
  logic [9:0] bit_clock;
  logic       lsb;
  logic       last;
  logic       finish;
  logic       flag_phase;
  logic       clear_phase;

  // Converting flag
  // sample_phase toggles on falling clks and load_phase copies it at the
  // load, so the flag is high from the hold edge to the load. Both start
  // equal after reset, so a reset released while clks is low converts
  // nothing until the next falling clks.
  always_ff @(negedge clks or negedge rst_n) begin
    if (!rst_n) sample_phase <= 1'b0;
    else        sample_phase <= ~load_phase;
  end

  always_ff @(posedge finish or negedge rst_n) begin
    if (!rst_n) load_phase <= 1'b0;
    else        load_phase <= sample_phase;
  end

  assign converting = sample_phase ^ load_phase;

  // Conversion window and bit clears
  // pending is converting held on until eoc rises (see flag_phase below).
  // The window opens one flip-flop and one XOR after falling clks, which
  // the first compare now waits for, and closes at rising clks or once
  // eoc has risen. The bits clear only once the load has dropped converting.
  assign pending   = sample_phase ^ flag_phase;
  assign window    = pending & ~clks;
  assign bit_rst_n = rst_n & ~(clks & ~converting);

  // Enable chain
  // decided is a thermometer that takes one more bit on each rising ready.
  // Releasing its clear when the window opens loads decision 0.
  always_ff @(posedge ready or negedge window) begin
    if (!window) decided <= '0;
    else         decided <= {decided[8:0], 1'b1};
  end

  // Decode one-hot enables, stable while ready is low
  assign enable_n[0] = ~(window & ~decided[0]);
  for (genvar d = 1; d < 10; d++) begin : g_enable
    assign enable_n[d] = ~(window & decided[d-1] & ~decided[d]);
  end

  // Gate one bit clock per decision
  for (genvar d = 0; d < 10; d++) begin : g_gate
    sar_bit_clock gate (.ready(ready), .enable_n(enable_n[d]), .clock(bit_clock[d]));
  end

  // Store decisions 0 to 8 on the higher side
  for (genvar d = 0; d < 9; d++) begin : g_bit
    logic high_p;
    logic high_n;

    always_ff @(posedge bit_clock[d] or negedge bit_rst_n) begin
      if (!bit_rst_n) begin
        high_p <= 1'b0;
        high_n <= 1'b0;
      end else begin
        high_p <= outp;
        high_n <= outn;
      end
    end

    assign swp[8-d] = high_p;
    assign swn[8-d] = high_n;
  end

  // Store decision 9, which switches nothing
  always_ff @(posedge bit_clock[9] or negedge bit_rst_n) begin
    if (!bit_rst_n) begin
      lsb  <= 1'b0;
      last <= 1'b0;
    end else begin
      lsb  <= outp;
      last <= 1'b1;
    end
  end

  // Hold the comparator in reset after the last decision
  assign en = window & ~last;

  // Load the output register
  // finish rises on the rising ready after decision 9, or at rising clks
  // while a conversion is pending, which loads the bits decided so far.
  // Either term ends only after load_phase and then flag_phase have
  // toggled, so the self-timed pulse spans two registers. The window waits
  // for flag_phase too, so decided[9] cannot fall ahead of the clks term
  // and leave a gap that would load twice.
  assign finish = decided[9] | (clks & pending);

  always_ff @(posedge finish or negedge rst_n) begin
    if (!rst_n) dout <= '0;
    else        dout <= {swp, lsb};
  end

  // Raise eoc one register after the load
  // flag_phase toggles when converting falls, so it follows load_phase one
  // register later, and clear_phase copies it at the next falling clks.
  // sample_phase could not end the eoc pulse, because it also toggles at
  // the first falling clks after reset.
  always_ff @(negedge converting or negedge rst_n) begin
    if (!rst_n) flag_phase <= 1'b0;
    else        flag_phase <= ~clear_phase;
  end

  always_ff @(negedge clks or negedge rst_n) begin
    if (!rst_n) clear_phase <= 1'b0;
    else        clear_phase <= flag_phase;
  end

  assign eoc = flag_phase ^ clear_phase;

endmodule
