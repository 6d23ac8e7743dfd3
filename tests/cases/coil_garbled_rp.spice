* a coil whose resistor value is not a number
.subckt coil tank_p tank_n ctap
lp tank_p mid_p 0.5n
rp mid_p ctap one
.ends
