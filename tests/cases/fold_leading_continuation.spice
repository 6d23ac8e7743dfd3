+ tank_p tank_n frac0 vdd vss
.subckt dco_small_bank tank_p tank_n frac0 vdd vss
.ends
