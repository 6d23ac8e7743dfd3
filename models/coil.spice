* the kit has no inductor model, so plain r, l and c elements stand in for the drawn coil
.subckt coil tank_p tank_n ctap

* tank_p half, 0.5 nh with q 10 at 3.2 ghz
lp tank_p mid_p 0.5n
rp mid_p ctap 1.005
csub_p_out tank_p 0 20f
csub_p_tap ctap 0 10f

* tank_n half
ln tank_n mid_n 0.5n
rn mid_n ctap 1.005
csub_n_out tank_n 0 20f
csub_n_tap ctap 0 10f
.ends
