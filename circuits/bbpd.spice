.subckt bbpd
+ clk data_p data_n early vdd vss

* sense amplifier
* tail fully on at vgs = vdd, gm/id 4 at l=0.13u (gmid_lv_nmos): 158.6 ua/um, so 4u never limits the pair
xm0 tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* inputs cross near 0.6 V, gm/id 10 at l=0.13u (gmid_lv_nmos): 0.61 V and 20.5 ua/um, so 4u gives 82 ua a side
xm1 xa data_p tail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* as xm1 (gmid_lv_nmos)
xm2 xb data_n tail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* latch pair at half the input width, gm/id 10 at l=0.13u (gmid_lv_nmos): 41 ua for 2u keeps regeneration fast
xm3 outa outb xa vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as xm3 (gmid_lv_nmos)
xm4 outb outa xb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gm/id 10 at l=0.13u (gmid_lv_pmos): 10.4 ua/um, 2u pulls the winning side back up within the latch time
xm5 outa outb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as xm5 (gmid_lv_pmos)
xm6 outb outa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* precharge
* gm/id 4 at l=0.13u (gmid_lv_pmos): 70.6 ua/um, 1u recharges about 10 fF well inside the 5 ns low phase
xm7 outa clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* as xm7 (gmid_lv_pmos)
xm8 outb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gm/id 4 at l=0.13u (gmid_lv_pmos): 70.6 ua/um, 1u clears the memory on xa and xb between decisions
xm9 xa clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* as xm9 (gmid_lv_pmos)
xm10 xb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load
cwire1 outa vss 1f
* wire load
cwire2 outb vss 1f

* set-reset latch
* Inverters sit between the sense nodes and the latch because a gate input's capacitance depends on
* the latch state, and at the sense nodes that would make each decision lean toward the last one.
xsense1 set outa vdd vss sg13g2_inv_1
xsense2 reset outb vdd vss sg13g2_inv_1
xlatch1 held set decided vdd vss sg13g2_nor2_1
xlatch2 decided reset held vdd vss sg13g2_nor2_1
* latch outputs loaded alike
xcopy decided_copy held vdd vss sg13g2_inv_1
xbalance held_copy decided vdd vss sg13g2_inv_1

* retiming on the falling edge
xclock clk_n clk vdd vss sg13g2_inv_1
xretime early clk_n decided_copy vdd vdd vss sg13g2_dfrbpq_1
.ends
