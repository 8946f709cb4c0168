# SAR logic ready buffer

# Move the decision counter behind a buffer
# compare_timer drives ready through a deliberately weak NOR. With the ten
# counter registers on it as well as the ten sg13g2_nor2_2 bit clock gates,
# ready carried 109 fF and loop_time took 70.2 ns for the ten decisions at
# ss_hot. Behind one buffer the counter leaves ready near 74 fF (about
# 67 ns). The bit registers still see ready through exactly one NOR. Note
# that ready needs some load too: with sg13g2_nor2_1 gates as well it
# carried 51 fF, and the data lead at ff_cold fell to 0.255 ns, below its
# 0.3 ns row.
set counter_clocks {}
foreach pin [get_pins -of_objects [get_nets ready]] {
  if {[get_property $pin direction] eq "input" && [string match */CLK [get_full_name $pin]]} {
    lappend counter_clocks $pin
  }
}
if {[llength $counter_clocks] != 10} {
  error "expected ten counter registers on ready, found [llength $counter_clocks]"
}
set buffer [insert_buffer -buffer_cell sg13g2_buf_1 -net ready -load_pins $counter_clocks \
  -buffer_name ready_counter_buffer -net_name ready_counter]

# Keep the buffer through the flow's buffer removal
set_dont_touch $buffer
