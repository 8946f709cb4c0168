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

  logic       converting;
  logic       bit_rst_n;
  logic [9:0] decided;
  logic [9:0] enable_n;
  logic [9:0] bit_clock;
  logic       lsb;
  logic       last;
  logic       finish;
  logic       load_phase;
  logic       sample_phase;
  logic       flag_phase;
  logic       loaded;

  // Conversion window and register clears
  assign converting = rst_n & ~clks;
  assign bit_rst_n  = rst_n & ~(clks & loaded);

  // Enable chain
  // decided is a thermometer that takes one more bit on each rising ready.
  // Releasing its clear at falling clks loads decision 0.
  always_ff @(posedge ready or negedge converting) begin
    if (!converting) decided <= '0;
    else              decided <= {decided[8:0], 1'b1};
  end

  // Decode one-hot enables, stable while ready is low
  assign enable_n[0] = ~(converting & ~decided[0]);
  for (genvar d = 1; d < 10; d++) begin : g_enable
    assign enable_n[d] = ~(converting & decided[d-1] & ~decided[d]);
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
  assign en = converting & ~last;

  // Load the output register
  // finish rises once a period: on the rising ready after decision 9, or
  // at rising clks when the conversion did not complete.
  assign finish = decided[9] | clks;

  always_ff @(posedge finish or negedge rst_n) begin
    if (!rst_n) dout <= '0;
    else        dout <= {swp, lsb};
  end

  // Track loads against samples with two toggles
  // loaded is high from the load to the next falling clks. The bits are
  // cleared only once loaded is high, so a load at rising clks still sees
  // them.
  always_ff @(posedge finish or negedge rst_n) begin
    if (!rst_n) load_phase <= 1'b0;
    else        load_phase <= ~sample_phase;
  end

  always_ff @(negedge clks or negedge rst_n) begin
    if (!rst_n) sample_phase <= 1'b0;
    else        sample_phase <= load_phase;
  end

  assign loaded = load_phase ^ sample_phase;

  // Raise eoc one register after the load
  // The flag takes ~sample_phase, which equals load_phase after the load but
  // was settled long before loaded rises. load_phase itself changes one XOR
  // delay ahead of that edge, inside the flip-flop's setup window.
  always_ff @(posedge loaded or negedge rst_n) begin
    if (!rst_n) flag_phase <= 1'b0;
    else        flag_phase <= ~sample_phase;
  end

  assign eoc = flag_phase ^ sample_phase;

endmodule
