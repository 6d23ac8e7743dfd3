.subckt dco_small_bank tank_p tank_n frac0 vdd vss
xc1p_frac0 tank_p xp_frac0 cap_cmim w=1.14u l=1.14u
