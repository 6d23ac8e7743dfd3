.subckt cml_to_cmos in_p in_n out vdd vss

* self bias
xrbias vdd bias vss rppd w=0.5u l=12.7u
* 100 ua at l=0.26u, gm/id 8 (gmid_lv_nmos): 26.8 ua/um, so one 4u finger
xmdiode bias bias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 300 ua tail, three fingers of the diode (gmid_lv_nmos l=0.26u, gm/id 8)
xmtail tail bias vss vss sg13_lv_nmos w=12u l=0.26u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u

* input pair with mirror load
* 150 ua a side, gm/id 10 at l=0.13u (gmid_lv_nmos): 20.5 ua/um, so 8u
xmin_p amp in_p tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* same point as xmin_p (gmid_lv_nmos l=0.13u, gm/id 10)
xmin_n mirror in_n tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 150 ua, 37 ua/um is near gm/id 6 at l=0.13u (gmid_lv_pmos), so 4u keeps the output node light
xmmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* same point as xmmirror (gmid_lv_pmos l=0.13u, gm/id 6)
xmload amp mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* restoring inverters
* the pair pulls amp down when in_p rises, which is the fast edge of a mirror load, and
* three inverters restore the polarity
* unit inverter on the amplifier output (gate_delay inv_unit_wn1_wp2)
xmfirst_up first amp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same inverter (gate_delay inv_unit_wn1_wp2)
xmfirst_down first amp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* fan-out 2 of the unit inverter (gate_delay inv_unit_wn1_wp2)
xmsecond_up second first vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* same inverter (gate_delay inv_unit_wn1_wp2)
xmsecond_down second first vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* fan-out 2 again, into the clock of the second cell (gate_delay inv_unit_wn1_wp2)
xmout_up out second vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* same inverter (gate_delay inv_unit_wn1_wp2)
xmout_down out second vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wire load
cwire_out out vss 3f
.ends
