* a coil whose tank_p half has no resistor line
.subckt coil tank_p tank_n ctap
lp tank_p ctap 0.5n
ln tank_n ctap 0.5n
.ends
