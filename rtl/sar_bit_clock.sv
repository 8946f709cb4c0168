// SAR bit clock gate

// Keep this module whole so that synthesis leaves exactly one NOR between
// ready and each pair of bit registers.
(* keep_hierarchy *)
module sar_bit_clock (
  input  logic ready,
  input  logic enable_n,
  output logic clock
);

  assign clock = ~(ready | enable_n);

endmodule
