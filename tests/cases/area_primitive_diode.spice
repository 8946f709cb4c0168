* Area test block with a primitive diode line
.subckt area_primitive_diode a k
d1 a k dantenna
.ends area_primitive_diode
