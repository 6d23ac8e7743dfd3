* a coil half of 1 nh with 2 ohm, for the source resistance reading
.subckt coil tank_p tank_n ctap
lp tank_p mid_p 1n
rp mid_p ctap 2
csub_p_out tank_p 0 20f
ln tank_n mid_n 1n
rn mid_n ctap 2
.ends
