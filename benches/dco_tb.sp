dco at coarse 32, fine 512, prop 48
.include $ROOT/circuits/dco.spice


* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0

* the dco has a supply source of its own because the operating point settled with the core
* unpowered when it shared vdd with the buffers in this deck
vcore vdd_core 0 {vdd}
ibias ibias vss 200u
xdrv_en en vdd vdd vss sg13g2_buf_1
xdrv_bypass tail_bypass vss vdd vss sg13g2_buf_1

* tank loads, two dco_buffer inputs
xbuf0 tank_p tank_n out_p0 out_n0 ibias_buf0 vdd vss dco_buffer
xbuf1 tank_p tank_n out_p1 out_n1 ibias_buf1 vdd vss dco_buffer
ibuf0 vdd ibias_buf0 100u
ibuf1 vdd ibias_buf1 100u
cout_p0 out_p0 vss 10f
cout_n0 out_n0 vss 10f
cout_p1 out_p1 vss 10f
cout_n1 out_n1 vss 10f

xdco tank_p tank_n en tail_bypass ibias coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine_bin5 fine_bin4
+ fine_bin3 fine_bin2 fine_bin1 fine_bin0 fine_therm14 fine_therm13 fine_therm12 fine_therm11
+ fine_therm10 fine_therm9 fine_therm8 fine_therm7 fine_therm6 fine_therm5 fine_therm4
+ fine_therm3 fine_therm2 fine_therm1 fine_therm0 frac14 frac13 frac12 frac11 frac10 frac9
+ frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0 prop95 prop94 prop93 prop92 prop91
+ prop90 prop89 prop88 prop87 prop86 prop85 prop84 prop83 prop82 prop81 prop80 prop79 prop78
+ prop77 prop76 prop75 prop74 prop73 prop72 prop71 prop70 prop69 prop68 prop67 prop66 prop65
+ prop64 prop63 prop62 prop61 prop60 prop59 prop58 prop57 prop56 prop55 prop54 prop53 prop52
+ prop51 prop50 prop49 prop48 prop47 prop46 prop45 prop44 prop43 prop42 prop41 prop40 prop39
+ prop38 prop37 prop36 prop35 prop34 prop33 prop32 prop31 prop30 prop29 prop28 prop27 prop26
+ prop25 prop24 prop23 prop22 prop21 prop20 prop19 prop18 prop17 prop16 prop15 prop14 prop13
+ prop12 prop11 prop10 prop9 prop8 prop7 prop6 prop5 prop4 prop3 prop2 prop1 prop0 vdd_core vss dco

* code drivers
xdrv_coarse5 coarse5 vdd vdd vss sg13g2_buf_1
xdrv_coarse4 coarse4 vss vdd vss sg13g2_buf_1
xdrv_coarse3 coarse3 vss vdd vss sg13g2_buf_1
xdrv_coarse2 coarse2 vss vdd vss sg13g2_buf_1
xdrv_coarse1 coarse1 vss vdd vss sg13g2_buf_1
xdrv_coarse0 coarse0 vss vdd vss sg13g2_buf_1
xdrv_fine_bin5 fine_bin5 vss vdd vss sg13g2_buf_1
xdrv_fine_bin4 fine_bin4 vss vdd vss sg13g2_buf_1
xdrv_fine_bin3 fine_bin3 vss vdd vss sg13g2_buf_1
xdrv_fine_bin2 fine_bin2 vss vdd vss sg13g2_buf_1
xdrv_fine_bin1 fine_bin1 vss vdd vss sg13g2_buf_1
xdrv_fine_bin0 fine_bin0 vss vdd vss sg13g2_buf_1
xdrv_fine_therm14 fine_therm14 vss vdd vss sg13g2_buf_1
xdrv_fine_therm13 fine_therm13 vss vdd vss sg13g2_buf_1
xdrv_fine_therm12 fine_therm12 vss vdd vss sg13g2_buf_1
xdrv_fine_therm11 fine_therm11 vss vdd vss sg13g2_buf_1
xdrv_fine_therm10 fine_therm10 vss vdd vss sg13g2_buf_1
xdrv_fine_therm9 fine_therm9 vss vdd vss sg13g2_buf_1
xdrv_fine_therm8 fine_therm8 vss vdd vss sg13g2_buf_1
xdrv_fine_therm7 fine_therm7 vdd vdd vss sg13g2_buf_1
xdrv_fine_therm6 fine_therm6 vdd vdd vss sg13g2_buf_1
xdrv_fine_therm5 fine_therm5 vdd vdd vss sg13g2_buf_1
xdrv_fine_therm4 fine_therm4 vdd vdd vss sg13g2_buf_1
xdrv_fine_therm3 fine_therm3 vdd vdd vss sg13g2_buf_1
xdrv_fine_therm2 fine_therm2 vdd vdd vss sg13g2_buf_1
xdrv_fine_therm1 fine_therm1 vdd vdd vss sg13g2_buf_1
xdrv_fine_therm0 fine_therm0 vdd vdd vss sg13g2_buf_1
xdrv_frac14 frac14 vss vdd vss sg13g2_buf_1
xdrv_frac13 frac13 vss vdd vss sg13g2_buf_1
xdrv_frac12 frac12 vss vdd vss sg13g2_buf_1
xdrv_frac11 frac11 vss vdd vss sg13g2_buf_1
xdrv_frac10 frac10 vss vdd vss sg13g2_buf_1
xdrv_frac9 frac9 vss vdd vss sg13g2_buf_1
xdrv_frac8 frac8 vss vdd vss sg13g2_buf_1
xdrv_frac7 frac7 vss vdd vss sg13g2_buf_1
xdrv_frac6 frac6 vss vdd vss sg13g2_buf_1
xdrv_frac5 frac5 vss vdd vss sg13g2_buf_1
xdrv_frac4 frac4 vss vdd vss sg13g2_buf_1
xdrv_frac3 frac3 vss vdd vss sg13g2_buf_1
xdrv_frac2 frac2 vss vdd vss sg13g2_buf_1
xdrv_frac1 frac1 vss vdd vss sg13g2_buf_1
xdrv_frac0 frac0 vss vdd vss sg13g2_buf_1
xdrv_prop95 prop95 vss vdd vss sg13g2_buf_1
xdrv_prop94 prop94 vss vdd vss sg13g2_buf_1
xdrv_prop93 prop93 vss vdd vss sg13g2_buf_1
xdrv_prop92 prop92 vss vdd vss sg13g2_buf_1
xdrv_prop91 prop91 vss vdd vss sg13g2_buf_1
xdrv_prop90 prop90 vss vdd vss sg13g2_buf_1
xdrv_prop89 prop89 vss vdd vss sg13g2_buf_1
xdrv_prop88 prop88 vss vdd vss sg13g2_buf_1
xdrv_prop87 prop87 vss vdd vss sg13g2_buf_1
xdrv_prop86 prop86 vss vdd vss sg13g2_buf_1
xdrv_prop85 prop85 vss vdd vss sg13g2_buf_1
xdrv_prop84 prop84 vss vdd vss sg13g2_buf_1
xdrv_prop83 prop83 vss vdd vss sg13g2_buf_1
xdrv_prop82 prop82 vss vdd vss sg13g2_buf_1
xdrv_prop81 prop81 vss vdd vss sg13g2_buf_1
xdrv_prop80 prop80 vss vdd vss sg13g2_buf_1
xdrv_prop79 prop79 vss vdd vss sg13g2_buf_1
xdrv_prop78 prop78 vss vdd vss sg13g2_buf_1
xdrv_prop77 prop77 vss vdd vss sg13g2_buf_1
xdrv_prop76 prop76 vss vdd vss sg13g2_buf_1
xdrv_prop75 prop75 vss vdd vss sg13g2_buf_1
xdrv_prop74 prop74 vss vdd vss sg13g2_buf_1
xdrv_prop73 prop73 vss vdd vss sg13g2_buf_1
xdrv_prop72 prop72 vss vdd vss sg13g2_buf_1
xdrv_prop71 prop71 vss vdd vss sg13g2_buf_1
xdrv_prop70 prop70 vss vdd vss sg13g2_buf_1
xdrv_prop69 prop69 vss vdd vss sg13g2_buf_1
xdrv_prop68 prop68 vss vdd vss sg13g2_buf_1
xdrv_prop67 prop67 vss vdd vss sg13g2_buf_1
xdrv_prop66 prop66 vss vdd vss sg13g2_buf_1
xdrv_prop65 prop65 vss vdd vss sg13g2_buf_1
xdrv_prop64 prop64 vss vdd vss sg13g2_buf_1
xdrv_prop63 prop63 vss vdd vss sg13g2_buf_1
xdrv_prop62 prop62 vss vdd vss sg13g2_buf_1
xdrv_prop61 prop61 vss vdd vss sg13g2_buf_1
xdrv_prop60 prop60 vss vdd vss sg13g2_buf_1
xdrv_prop59 prop59 vss vdd vss sg13g2_buf_1
xdrv_prop58 prop58 vss vdd vss sg13g2_buf_1
xdrv_prop57 prop57 vss vdd vss sg13g2_buf_1
xdrv_prop56 prop56 vss vdd vss sg13g2_buf_1
xdrv_prop55 prop55 vss vdd vss sg13g2_buf_1
xdrv_prop54 prop54 vss vdd vss sg13g2_buf_1
xdrv_prop53 prop53 vss vdd vss sg13g2_buf_1
xdrv_prop52 prop52 vss vdd vss sg13g2_buf_1
xdrv_prop51 prop51 vss vdd vss sg13g2_buf_1
xdrv_prop50 prop50 vss vdd vss sg13g2_buf_1
xdrv_prop49 prop49 vss vdd vss sg13g2_buf_1
xdrv_prop48 prop48 vss vdd vss sg13g2_buf_1
xdrv_prop47 prop47 vdd vdd vss sg13g2_buf_1
xdrv_prop46 prop46 vdd vdd vss sg13g2_buf_1
xdrv_prop45 prop45 vdd vdd vss sg13g2_buf_1
xdrv_prop44 prop44 vdd vdd vss sg13g2_buf_1
xdrv_prop43 prop43 vdd vdd vss sg13g2_buf_1
xdrv_prop42 prop42 vdd vdd vss sg13g2_buf_1
xdrv_prop41 prop41 vdd vdd vss sg13g2_buf_1
xdrv_prop40 prop40 vdd vdd vss sg13g2_buf_1
xdrv_prop39 prop39 vdd vdd vss sg13g2_buf_1
xdrv_prop38 prop38 vdd vdd vss sg13g2_buf_1
xdrv_prop37 prop37 vdd vdd vss sg13g2_buf_1
xdrv_prop36 prop36 vdd vdd vss sg13g2_buf_1
xdrv_prop35 prop35 vdd vdd vss sg13g2_buf_1
xdrv_prop34 prop34 vdd vdd vss sg13g2_buf_1
xdrv_prop33 prop33 vdd vdd vss sg13g2_buf_1
xdrv_prop32 prop32 vdd vdd vss sg13g2_buf_1
xdrv_prop31 prop31 vdd vdd vss sg13g2_buf_1
xdrv_prop30 prop30 vdd vdd vss sg13g2_buf_1
xdrv_prop29 prop29 vdd vdd vss sg13g2_buf_1
xdrv_prop28 prop28 vdd vdd vss sg13g2_buf_1
xdrv_prop27 prop27 vdd vdd vss sg13g2_buf_1
xdrv_prop26 prop26 vdd vdd vss sg13g2_buf_1
xdrv_prop25 prop25 vdd vdd vss sg13g2_buf_1
xdrv_prop24 prop24 vdd vdd vss sg13g2_buf_1
xdrv_prop23 prop23 vdd vdd vss sg13g2_buf_1
xdrv_prop22 prop22 vdd vdd vss sg13g2_buf_1
xdrv_prop21 prop21 vdd vdd vss sg13g2_buf_1
xdrv_prop20 prop20 vdd vdd vss sg13g2_buf_1
xdrv_prop19 prop19 vdd vdd vss sg13g2_buf_1
xdrv_prop18 prop18 vdd vdd vss sg13g2_buf_1
xdrv_prop17 prop17 vdd vdd vss sg13g2_buf_1
xdrv_prop16 prop16 vdd vdd vss sg13g2_buf_1
xdrv_prop15 prop15 vdd vdd vss sg13g2_buf_1
xdrv_prop14 prop14 vdd vdd vss sg13g2_buf_1
xdrv_prop13 prop13 vdd vdd vss sg13g2_buf_1
xdrv_prop12 prop12 vdd vdd vss sg13g2_buf_1
xdrv_prop11 prop11 vdd vdd vss sg13g2_buf_1
xdrv_prop10 prop10 vdd vdd vss sg13g2_buf_1
xdrv_prop9 prop9 vdd vdd vss sg13g2_buf_1
xdrv_prop8 prop8 vdd vdd vss sg13g2_buf_1
xdrv_prop7 prop7 vdd vdd vss sg13g2_buf_1
xdrv_prop6 prop6 vdd vdd vss sg13g2_buf_1
xdrv_prop5 prop5 vdd vdd vss sg13g2_buf_1
xdrv_prop4 prop4 vdd vdd vss sg13g2_buf_1
xdrv_prop3 prop3 vdd vdd vss sg13g2_buf_1
xdrv_prop2 prop2 vdd vdd vss sg13g2_buf_1
xdrv_prop1 prop1 vdd vdd vss sg13g2_buf_1
xdrv_prop0 prop0 vdd vdd vss sg13g2_buf_1

* a 2 pc kick sets the tank near its final amplitude, so it settles in a few cycles
ikick tank_n tank_p pulse(0 20m 10p 10p 10p 100p 1)

.option method=trap
.tran 6p 6n 0 6p

.control
set num_threads=1
run
let vdiff = v(tank_p) - v(tank_n)
meas tran period trig vdiff val=0 rise=8 targ vdiff val=0 rise=18
let f_ghz = 10 / period / 1e9
meas tran tank_max max v(tank_p) from=3n to=6n
meas tran tank_min min v(tank_p) from=3n to=6n
meas tran common_mode avg v(xdco.ctap) from=3n to=6n
meas tran supply avg i(vcore) from=3n to=6n
let amplitude_v = (tank_max - tank_min) / 2
let supply_ma = -supply * 1e3
echo "f_ghz = $&f_ghz"
echo "amplitude_v = $&amplitude_v"
echo "ctap_v = $&common_mode"
echo "core_ma = $&supply_ma"
.endc
.end
