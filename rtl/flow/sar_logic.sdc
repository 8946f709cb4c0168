# SAR logic timing constraints

current_design sar_logic

# Sample clock, tracking while high for at least 20 ns
create_clock -name clks -period 100 -waveform {0 20} [get_ports clks]

# Comparator loop
# ready falls after each decision and rises once the comparator has reset.
# The period and low time are those of the fastest loop, at the fast corner.
set ready_period 3.0
set ready_low 0.4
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

# Comparator outputs
# outp or outn rises ahead of falling ready by the ready NOR of compare_timer
# (ready_lead), and falls no sooner than the comparator reset after it
# (reset_min). Both are fast-corner estimates.
set ready_lead 0.10
set reset_min 0.25
set_input_delay -clock ready -clock_fall -max [expr {$ready_period - $ready_lead}] [get_ports {outp outn}]
set_input_delay -clock ready -clock_fall -min $reset_min [get_ports {outp outn}]

# DAC driver inputs and en within the loop budget after falling ready
set driver_budget 0.70
set_output_delay -clock ready -clock_fall [expr {$ready_period - $driver_budget}] \
  [get_ports {swp[*] swn[*] en}]

# Drivers and loads of the neighbouring blocks
# ready carries 20 loads, so compare_timer must drive it as strongly as a
# sg13g2_buf_8. outp and outn come from the comparator's own output
# inverters, which are given by their edge. A fanout buffer on them would eat
# the lead of data over the bit clock, which is only two NOR delays.
# The swp and swn loads are estimated from the sar_dac driver gate widths.
# dout and eoc go to the digital core, and their order is checked on the
# transistor view, not here.
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports ready]
set_input_transition 0.08 [get_ports {outp outn}]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports clks]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]
set_load 0.015 [get_ports {swp[8] swn[8]}]
set_load 0.008 [get_ports {swp[7] swn[7]}]
set_load 0.004 [get_ports {swp[6] swn[6] swp[5] swn[5] swp[4] swn[4] swp[3] swn[3] swp[2] swn[2] swp[1] swn[1] swp[0] swn[0]}]
set_load 0.004 [get_ports en]
set_load 0.010 [get_ports {dout[*] eoc}]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
