# SAR DAC sizes, shared by the netlist generator and the layout script

# driver widths in um, bit 8 first
# The PMOS hold the undropped bottom plates at vref while a dropped bit pulls
# the top plate down, so they are three to five times the NMOS width. With
# equal widths the fast NMOS of bit 8 dragged bit 7's plate to 0.25 V and the
# top plate to -0.27 V at ff_cold. The NMOS of bit 8 sets the settling of the
# extracted array at ss_hot: 4 um left 0.34 LSB 3 ns after its edge, 6 um
# leaves 0.02 LSB. The smallest NMOS stay at 0.5 um for the layout's gate
# contacts.
set nmos_width {6 3 1.5 0.75 0.5 0.5 0.5 0.5 0.5}
set nmos_fingers {6 3 1 1 1 1 1 1 1}
set pmos_width {32 16 8 4 2 1.5 1.5 1.5 1.5}
set pmos_fingers {16 8 4 2 1 1 1 1 1}
