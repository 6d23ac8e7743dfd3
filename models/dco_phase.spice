* behavioural dco and divide-by-32 for the settling run
* The oscillator and its divider are one continuous-time phase model that emits only the
* divided edge. Its coefficients are fitted at the corner to transistor runs of the dco
* (one coarse band, the one the search picks) and to the divider's measured delay.
.subckt dco_phase coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine_bin5 fine_bin4 fine_bin3
+ fine_bin2 fine_bin1 fine_bin0 fine_therm14 fine_therm13 fine_therm12 fine_therm11 fine_therm10
+ fine_therm9 fine_therm8 fine_therm7 fine_therm6 fine_therm5 fine_therm4 fine_therm3 fine_therm2
+ fine_therm1 fine_therm0 frac14 frac13 frac12 frac11 frac10 frac9 frac8 frac7 frac6 frac5 frac4
+ frac3 frac2 frac1 frac0 prop95 prop94 prop93 prop92 prop91 prop90 prop89 prop88 prop87 prop86
+ prop85 prop84 prop83 prop82 prop81 prop80 prop79 prop78 prop77 prop76 prop75 prop74 prop73 prop72
+ prop71 prop70 prop69 prop68 prop67 prop66 prop65 prop64 prop63 prop62 prop61 prop60 prop59 prop58
+ prop57 prop56 prop55 prop54 prop53 prop52 prop51 prop50 prop49 prop48 prop47 prop46 prop45 prop44
+ prop43 prop42 prop41 prop40 prop39 prop38 prop37 prop36 prop35 prop34 prop33 prop32 prop31 prop30
+ prop29 prop28 prop27 prop26 prop25 prop24 prop23 prop22 prop21 prop20 prop19 prop18 prop17 prop16
+ prop15 prop14 prop13 prop12 prop11 prop10 prop9 prop8 prop7 prop6 prop5 prop4 prop3 prop2 prop1
+ prop0 fb_p fb_n vdd vss
+ params: c0=3.2e9 c1=35e3 c2=0 kfrac=2.2e3 kprop=1.1e3 fref=1e8 ratio=32 phase0=0 sharpness=60 rout=800

* unit counts from the bank control levels
bfine n_fine 0 v = (1*v(fine_bin0) + 2*v(fine_bin1) + 4*v(fine_bin2) + 8*v(fine_bin3) + 16*v(fine_bin4)
+ + 32*v(fine_bin5) + 64*(v(fine_therm0) + v(fine_therm1) + v(fine_therm2) + v(fine_therm3)
+ + v(fine_therm4) + v(fine_therm5) + v(fine_therm6) + v(fine_therm7) + v(fine_therm8)
+ + v(fine_therm9) + v(fine_therm10) + v(fine_therm11) + v(fine_therm12) + v(fine_therm13)
+ + v(fine_therm14))) / v(vdd, vss)
bfrac n_frac 0 v = (v(frac0) + v(frac1) + v(frac2) + v(frac3) + v(frac4) + v(frac5) + v(frac6) + v(frac7)
+ + v(frac8) + v(frac9) + v(frac10) + v(frac11) + v(frac12) + v(frac13) + v(frac14)) / v(vdd, vss)
bprop n_prop 0 v = (v(prop0) + v(prop1) + v(prop2) + v(prop3) + v(prop4) + v(prop5) + v(prop6) + v(prop7)
+ + v(prop8) + v(prop9) + v(prop10) + v(prop11) + v(prop12) + v(prop13) + v(prop14) + v(prop15)
+ + v(prop16) + v(prop17) + v(prop18) + v(prop19) + v(prop20) + v(prop21) + v(prop22) + v(prop23)
+ + v(prop24) + v(prop25) + v(prop26) + v(prop27) + v(prop28) + v(prop29) + v(prop30) + v(prop31)
+ + v(prop32) + v(prop33) + v(prop34) + v(prop35) + v(prop36) + v(prop37) + v(prop38) + v(prop39)
+ + v(prop40) + v(prop41) + v(prop42) + v(prop43) + v(prop44) + v(prop45) + v(prop46) + v(prop47)
+ + v(prop48) + v(prop49) + v(prop50) + v(prop51) + v(prop52) + v(prop53) + v(prop54) + v(prop55)
+ + v(prop56) + v(prop57) + v(prop58) + v(prop59) + v(prop60) + v(prop61) + v(prop62) + v(prop63)
+ + v(prop64) + v(prop65) + v(prop66) + v(prop67) + v(prop68) + v(prop69) + v(prop70) + v(prop71)
+ + v(prop72) + v(prop73) + v(prop74) + v(prop75) + v(prop76) + v(prop77) + v(prop78) + v(prop79)
+ + v(prop80) + v(prop81) + v(prop82) + v(prop83) + v(prop84) + v(prop85) + v(prop86) + v(prop87)
+ + v(prop88) + v(prop89) + v(prop90) + v(prop91) + v(prop92) + v(prop93) + v(prop94) + v(prop95)) / v(vdd, vss)

* oscillator frequency of the band
bfreq f_dco 0 v = c0 + c1*v(n_fine) + c2*v(n_fine)*v(n_fine) + kfrac*v(n_frac) + kprop*(v(n_prop) - 48)

* excess phase of the divided clock, in cycles of the reference
bphase 0 phase i = v(f_dco)/ratio - fref
cphase phase 0 1 ic={phase0}
rphase phase 0 1e15

* divided clock, complementary, with the toggle flop's output resistance
bout_p out_p vss v = 0.5*v(vdd, vss)*(1 + tanh(sharpness*sin(2*pi*(fref*time + v(phase)))))
bout_n out_n vss v = 0.5*v(vdd, vss)*(1 - tanh(sharpness*sin(2*pi*(fref*time + v(phase)))))
rout_p out_p fb_p {rout}
rout_n out_n fb_n {rout}
.ends dco_phase
