# SAR logic synthesis to kit cells

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output [file join $root build logic]
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
file mkdir $output

# Read the RTL and the cell views
read_liberty -lib $liberty
read_verilog -sv [file join $root rtl sar_bit_clock.sv] [file join $root rtl sar_logic.sv]
hierarchy -check -top sar_logic

# Map to kit cells with the bit clock gates kept apart
synth -top sar_logic
set excluded {}
foreach cell $dont_use { lappend excluded -dont_use $cell }
dfflibmap -liberty $liberty {*}$excluded
abc -liberty $liberty {*}$excluded
opt_clean

# Flatten only after mapping, so that every gate stays one NOR cell
setattr -mod -unset keep_hierarchy sar_bit_clock
flatten -noscopeinfo
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean

# Report and write the netlist
tee -o [file join $output sar_logic_cells.stat] stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec [file join $output sar_logic_cells.v]

# Write a copy with one net per port bit for the SPICE converter
splitnets -ports
opt_clean -purge
write_verilog -noattr -noexpr -nohex -nodec [file join $output sar_logic_cells_bits.v]
