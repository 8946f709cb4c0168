// SAR logic co-simulation wrapper

// d_cosim takes one input and one output vector, most significant bit
// first, in the order of the sar_logic subcircuit ports.
module sar_logic_cosim (
  input  wire [4:0]  pins_in,
  output wire [29:0] pins_out
);

  sar_logic core (
    .clks  (pins_in[4]),
    .rst_n (pins_in[3]),
    .ready (pins_in[2]),
    .outp  (pins_in[1]),
    .outn  (pins_in[0]),
    .en    (pins_out[29]),
    .swp   (pins_out[28:20]),
    .swn   (pins_out[19:11]),
    .dout  (pins_out[10:1]),
    .eoc   (pins_out[0])
  );

endmodule
