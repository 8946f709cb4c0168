# SAR logic timing constraints

current_design sar_logic

# Sample clock, tracking while high for at least 20 ns
create_clock -name clks -period 100 -waveform {0 20} [get_ports clks]

# Comparator loop
# ready falls after each decision and rises once the comparator has reset.
# The period is below the fastest loop's, and the low time is below the
# shortest that loop_time measured (0.61 ns at ff_cold).
set ready_period 3.0
set ready_low 0.58
create_clock -name ready -period $ready_period \
  -waveform [list 0 [expr {$ready_period - $ready_low}]] [get_ports ready]

# Output register load on normal completion
# decided[9] rises on the rising ready after decision 9 and reaches the
# register clocks through the OR with clks. The clock is placed on the OR
# output, so that it does not leak into the enable decode.
set finish_pin [get_pins -of_objects [get_nets finish] -filter "direction == output"]
create_generated_clock -name finish -source [get_ports ready] -master_clock ready \
  -divide_by 1 -add $finish_pin

# clks and the loop are unrelated in time
# The clears and enables that clks drives change at least one decision
# ahead of the next ready edge, and a load at rising clks samples the bits
# asynchronously by design.
set_clock_groups -asynchronous -group {clks} -group {ready finish}

# Keep clks off the bit register clocks
# clks gates the enables, but it never clocks a bit register through them,
# because ready stays high while clks is high.
set_sense -type clock -stop_propagation -clocks [get_clocks clks] \
  [get_pins {g_bit*high_*/CLK lsb*/CLK last*/CLK}]

# Asynchronous reset, released by the system while clks is high
set_false_path -from [get_ports rst_n]

# Loop edges measured by loop_time, at ss_hot for the slow corner and at
# ff_cold for the fast one. The flow's own sessions time both corners at
# once, so they take the slow ready edge with the fast comparator reset.
# The ready edges are rounded up from the 0.82 and 0.37 ns that loop_time
# read on the routed netlist, because ready's load moves by a few fF from
# one placement to the next.
set corner [expr {[info exists ::env(LOGIC_CORNER)] ? $::env(LOGIC_CORNER) : "both"}]
switch $corner {
  slow {
    set ready_transition 0.85
    set reset_min 0.92
  }
  fast {
    set ready_transition 0.40
    set reset_min 0.31
  }
  default {
    set ready_transition 0.85
    set reset_min 0.31
  }
}

# Comparator outputs
# outp or outn rises ahead of falling ready by the ready NOR of compare_timer
# (ready_lead, at least 0.3 ns in loop_time, taken as 0.1 ns), and falls no
# sooner than the comparator reset after it (reset_min).
set ready_lead 0.10
set_input_delay -clock ready -clock_fall -max [expr {$ready_period - $ready_lead}] [get_ports {outp outn}]
set_input_delay -clock ready -clock_fall -min $reset_min [get_ports {outp outn}]

# DAC driver inputs and en within the loop budget after falling ready
# loop_time leaves at least 3.8 ns from the driver edge to the next compare at
# ss_hot, where dac_step settles to 0.02 LSB in 3 ns, so a driver input up to
# 1.0 ns after falling ready still settles in time.
set driver_budget 1.0
set_output_delay -clock ready -clock_fall [expr {$ready_period - $driver_budget}] \
  [get_ports {swp[*] swn[*] en}]

# Drivers and loads of the neighbouring blocks
# ready comes from the NOR of compare_timer, which is deliberately weak, so
# it is given by its falling edge in loop_time (20 to 80 percent). outp and outn come from the comparator's own output
# inverters, which are given by their edge. A fanout buffer on them would eat
# the lead of data over the bit clock, which is only two NOR delays.
# dout and eoc go to the digital core, and their order is checked on the
# transistor view, not here.
set_input_transition $ready_transition [get_ports ready]
set_input_transition 0.08 [get_ports {outp outn}]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports clks]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]
set_load 0.004 [get_ports en]
set_load 0.010 [get_ports {dout[*] eoc}]

# DAC driver lines
# Each line carries the gates of its sar_dac driver pair and the route
# estimate. The gate capacitance per um is sg13g2_inv_1's input pin (0.74 and
# 1.12 um of gate) in the loaded Liberty, the largest where two corners are
# loaded, as in the flow's own sessions.
source [file join $::env(LOGIC_ROOT) rtl flow driver_loads.tcl]
set gate_per_um 0.0
foreach pin [get_lib_pins */sg13g2_inv_1/A] {
  set gate_per_um [expr {max($gate_per_um, [get_property $pin capacitance] / 1.86)}]
}
if {$gate_per_um <= 0.0} {
  error "no sg13g2_inv_1 input capacitance in the loaded Liberty"
}
foreach bit {8 7 6 5 4 3 2 1 0} width [driver_gate_widths] {
  set_load [expr {$width * $gate_per_um + [driver_route_ff] / 1000.0}] \
    [get_ports [list "swp\[$bit\]" "swn\[$bit\]"]]
}

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
