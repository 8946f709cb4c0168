# SAR DAC sizes, shared by the netlist generator and the layout script

# driver widths in um, bit 8 first
# The NMOS sets the MSB step's settling in conversion, about 300 ohm against
# 0.8 pF. The PMOS restores the bottom plates in track from a 0.9 V drive, so it
# needs a time constant near 1 ns to settle within 0.05 LSB in 20 ns.
set nmos_width {8 4 2 1 0.5 0.5 0.5 0.5 0.5}
set nmos_fingers {8 4 2 1 1 1 1 1 1}
set pmos_width {8 4 2 1 0.5 0.5 0.5 0.5 0.5}
set pmos_fingers {8 4 2 1 1 1 1 1 1}
