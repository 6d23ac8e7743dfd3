.subckt dco_buffer in_p in_n out_p out_n ibias vdd vss

* bias mirror
* 100 ua at l=0.26u, gm/id 8 (gmid_lv_nmos): 26.8 ua/um, so one 4u finger a 100 ua unit
xmdiode ibias ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 24 units of the diode finger for the 2.4 ma tail (gmid_lv_nmos l=0.26u, gm/id 8)
xmtail tail ibias vss vss sg13_lv_nmos w=96u l=0.26u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u

* input coupling and gate bias
xcin_p in_p gate_p cap_cmim w=4.5u l=4.5u
xcin_n in_n gate_n cap_cmim w=4.5u l=4.5u
xrgate_p gate_p vbias vss rhigh w=0.5u l=10u
xrgate_n gate_n vbias vss rhigh w=0.5u l=10u
xrtop vdd vbias vss rppd w=0.5u l=9.6u
xrbottom vbias vss vss rppd w=0.5u l=36u
xcbias vbias vss cap_cmim w=10u l=10u

* input pair
* 1.2 ma a side at balance, gm/id 8 at l=0.13u (gmid_lv_nmos): 38.5 ua/um, so 30u
xmin_p out_n gate_p tail vss sg13_lv_nmos w=30u l=0.13u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u
* same point as xmin_p (gmid_lv_nmos l=0.13u, gm/id 8)
xmin_n out_p gate_n tail vss sg13_lv_nmos w=30u l=0.13u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u

* loads
* the shared resistor lowers both outputs, so the clock pair under the data pairs
* of cml_cell23 keeps its drain-source voltage
xrshared vdd top vss rppd w=4u l=0.6u
xrload_p top out_p vss rppd w=2u l=1.05u
xrload_n top out_n vss rppd w=2u l=1.05u
* wire load
cwire_p out_p vss 5f
* wire load
cwire_n out_n vss 5f
.ends
