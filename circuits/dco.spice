.subckt dco tank_p tank_n en tail_bypass ibias coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_bin5 fine_bin4 fine_bin3 fine_bin2 fine_bin1 fine_bin0 fine_therm14 fine_therm13 fine_therm12
+ fine_therm11 fine_therm10 fine_therm9 fine_therm8 fine_therm7 fine_therm6 fine_therm5 fine_therm4
+ fine_therm3 fine_therm2 fine_therm1 fine_therm0 frac14 frac13 frac12 frac11 frac10 frac9 frac8
+ frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0 prop95 prop94 prop93 prop92 prop91 prop90 prop89
+ prop88 prop87 prop86 prop85 prop84 prop83 prop82 prop81 prop80 prop79 prop78 prop77 prop76 prop75
+ prop74 prop73 prop72 prop71 prop70 prop69 prop68 prop67 prop66 prop65 prop64 prop63 prop62 prop61
+ prop60 prop59 prop58 prop57 prop56 prop55 prop54 prop53 prop52 prop51 prop50 prop49 prop48 prop47
+ prop46 prop45 prop44 prop43 prop42 prop41 prop40 prop39 prop38 prop37 prop36 prop35 prop34 prop33
+ prop32 prop31 prop30 prop29 prop28 prop27 prop26 prop25 prop24 prop23 prop22 prop21 prop20 prop19
+ prop18 prop17 prop16 prop15 prop14 prop13 prop12 prop11 prop10 prop9 prop8 prop7 prop6 prop5 prop4
+ prop3 prop2 prop1 prop0 vdd vss

xcoil tank_p tank_n ctap coil
xcore tank_p tank_n ctap en tail_bypass ibias vdd vss dco_core
xcoarse tank_p tank_n coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 vdd vss dco_coarse_bank
xfine tank_p tank_n fine_bin5 fine_bin4 fine_bin3 fine_bin2 fine_bin1 fine_bin0 fine_therm14
+ fine_therm13 fine_therm12 fine_therm11 fine_therm10 fine_therm9 fine_therm8 fine_therm7
+ fine_therm6 fine_therm5 fine_therm4 fine_therm3 fine_therm2 fine_therm1 fine_therm0 vdd vss
+ dco_fine_bank
xsmall tank_p tank_n frac14 frac13 frac12 frac11 frac10 frac9 frac8 frac7 frac6 frac5 frac4
+ frac3 frac2 frac1 frac0 prop95 prop94 prop93 prop92 prop91 prop90 prop89 prop88 prop87 prop86
+ prop85 prop84 prop83 prop82 prop81 prop80 prop79 prop78 prop77 prop76 prop75 prop74 prop73
+ prop72 prop71 prop70 prop69 prop68 prop67 prop66 prop65 prop64 prop63 prop62 prop61 prop60
+ prop59 prop58 prop57 prop56 prop55 prop54 prop53 prop52 prop51 prop50 prop49 prop48 prop47
+ prop46 prop45 prop44 prop43 prop42 prop41 prop40 prop39 prop38 prop37 prop36 prop35 prop34
+ prop33 prop32 prop31 prop30 prop29 prop28 prop27 prop26 prop25 prop24 prop23 prop22 prop21
+ prop20 prop19 prop18 prop17 prop16 prop15 prop14 prop13 prop12 prop11 prop10 prop9 prop8
+ prop7 prop6 prop5 prop4 prop3 prop2 prop1 prop0 vdd vss dco_small_bank

* wire load
cwire_p tank_p vss 12f
* wire load
cwire_n tank_n vss 12f
* wire load
cwire_ctap ctap vss 5f
.ends
