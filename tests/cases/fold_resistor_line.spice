.subckt dco_small_bank tank_p tank_n frac0 vdd vss
rleak_frac0 xp_frac0 vss 1g
.ends
