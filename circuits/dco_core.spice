.subckt dco_core tank_p tank_n ctap en ibias vdd vss

* cross-coupled pair
* gm/id 10 at l=0.13u (gmid_lv_nmos): 20.5 ua/um, so 160u for about 3.5 ma a side
xm1 tank_p tank_n vss vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u
* as xm1 (gmid_lv_nmos, l=0.13u, gm/id 10)
xm2 tank_n tank_p vss vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u

* tail mirror
* gm/id 8 at l=0.26u (gmid_lv_pmos): 8.5 ua/um, so 24u for the 200 ua drawn from ibias
xdiode ibias ibias vdd vdd sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xrf ibias gate vss rhigh w=0.5u l=6.8u
xcf gate vdd cap_cmim w=36.5u l=36.5u
* 35 times xdiode (gmid_lv_pmos, l=0.26u, gm/id 8) for 7 ma into the centre tap
xtail ctap gate vdd vdd sg13_lv_pmos w=840u l=0.26u ng=140 as=161.4p ad=159.6p ps=905.8u pd=893.2u
xct ctap vss cap_cmim w=36.5u l=36.5u

* enable
* gm/id 4 at l=0.13u (gmid_lv_pmos): 70.6 ua/um, 1u pulls the tail gate to vdd while en is low
xoff gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
