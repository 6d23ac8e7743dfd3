.subckt dco_core tank_p tank_n ctap en tail_bypass ibias vdd vss

* cross-coupled pair
* gm/id 10 at l=0.13u (gmid_lv_nmos): 20.5 ua/um, so 160u for about 3.5 ma a side
xm1 tank_p tank_n vss vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u
* as xm1 (gmid_lv_nmos, l=0.13u, gm/id 10)
xm2 tank_n tank_p vss vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u

* tail mirror
* gm/id 8 at l=0.26u (gmid_lv_pmos): 8.5 ua/um, so 24u for the 200 ua drawn from ibias
xdiode ibias ibias vdd vdd sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* 35 times xdiode (gmid_lv_pmos, l=0.26u, gm/id 8) for 7 ma into the centre tap
xtail ctap gate vdd vdd sg13_lv_pmos w=840u l=0.26u ng=140 as=161.4p ad=159.6p ps=905.8u pd=893.2u
xct ctap vss cap_cmim w=36.5u l=36.5u

* tail gate filter
* 330 kohm into 20 pF puts the corner near 23 khz, well below the loop bandwidth, since the
* diode's flicker and the bias block's noise reach the tail 35 times over
xrf ibias gate vss rhigh w=0.5u l=111.5u
* three plates, each under the kit's largest mim area, returned to vdd so that v_sg holds
* through a supply step
xcf0 gate vdd cap_cmim w=66.7u l=66.7u
xcf1 gate vdd cap_cmim w=66.7u l=66.7u
xcf2 gate vdd cap_cmim w=66.7u l=66.7u

* start-up bypass across xrf
* The filter takes about 7 us to settle, longer than the start-up wait, so the logic closes
* this switch for the wait. At the gate's 0.5 to 0.7 V each side conducts near gm/id 10
* (gmid_lv_nmos 20.5 ua/um, gmid_lv_pmos 10.4 ua/um at l=0.13u), but at ss and -40 c both sides
* sit near threshold there, and a minimum-width pair left the gate 0.2 V above the diode 300 ns
* after the enable. Four times that width settles the 20 pF well inside the wait and leaves a few
* fC of channel charge on the gate at release.
xbypass_n ibias tail_bypass gate vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* twice xbypass_n (gmid_lv_pmos, l=0.13u, gm/id 10), for the pmos's lower current density
xbypass_p ibias bypass_n gate vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbypass_inv bypass_n tail_bypass vdd vss sg13g2_inv_1

* enable
* gm/id 4 at l=0.13u (gmid_lv_pmos): 70.6 ua/um, 1u pulls the tail gate to vdd while en is low
xoff gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load
cwire_bypass bypass_n vss 1f
.ends
