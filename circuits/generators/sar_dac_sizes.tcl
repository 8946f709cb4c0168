# SAR DAC sizes, shared by the netlist generator and the layout script

# driver widths in um, bit 8 first
# The PMOS hold the undropped bottom plates at vref while a dropped bit pulls
# the top plate down, so they are three to six times the NMOS width. With equal
# widths the fast NMOS of bit 8 dragged bit 7's plate to 0.25 V and the top
# plate to -0.27 V at ff_cold. The PMOS also set the settling after each step
# at the slow corners, about 0.15 LSB 3 ns after the bit 8 edge at ss_hot.
set nmos_width {4 2 1 0.5 0.3 0.3 0.3 0.3 0.3}
set nmos_fingers {4 2 1 1 1 1 1 1 1}
set pmos_width {24 12 6 3 1.5 1 1 1 1}
set pmos_fingers {12 6 3 2 1 1 1 1 1}
