.subckt bias
+ vdd vss en ibias_dco ibias_buf0 ibias_buf1 ibias_cml0 ibias_cml1

* dco reference, constant-gm on rppd, 50 ua a branch
* gm/id 8 at l=0.5u (gmid_lv_nmos): 16.5 ua/um, so 4u for 12.5 ua/um nearer gm/id 9 and lower vgs
xn1 gate_n gate_n vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* four times xn1 (gmid_lv_nmos, l=0.5u), so the source resistor sets gm of xn1 near 1/r
xn2 gate_p gate_n source vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xresistor source vss vss rppd w=1u l=8.4u
* gm/id 8 at l=0.5u (gmid_lv_pmos): 4.78 ua/um, so 10u for 50 ua
xp1 gate_p gate_p vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* same as xp1 (gmid_lv_pmos, l=0.5u)
xp2 gate_n gate_p vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* cml reference, constant-gm with rsil in its source resistor, 50 ua a branch
* The dco wants a current that is flat over the sign-off corners, which the rppd core gives, while
* the cml cells and buffers want more current cold and hot, so they get a core of their own.
* same as xn1 (gmid_lv_nmos, l=0.5u)
xn1_cml gate_n_cml gate_n_cml vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* same as xn2 (gmid_lv_nmos, l=0.5u)
xn2_cml gate_p_cml gate_n_cml source_cml vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* About 65% of the source resistance is rsil, whose +3100 ppm/K against rppd's +170 ppm/K offsets
* most of the mobility's fall with temperature, so at ss the outputs move by 18% from -40 to 125 C.
xresistor_cml source_cml middle_cml vss rppd w=1u l=2.93u
xrsil_cml middle_cml vss vss rsil w=0.5u l=101.3u
* same as xp1 (gmid_lv_pmos, l=0.5u)
xp1_cml gate_p_cml gate_p_cml vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* same as xp1 (gmid_lv_pmos, l=0.5u)
xp2_cml gate_n_cml gate_p_cml vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* gate filters
xfilter_n gate_n vss cap_cmim w=18u l=18u
xfilter_p vdd gate_p cap_cmim w=18u l=18u
xfilter_n_cml gate_n_cml vss cap_cmim w=18u l=18u
xfilter_p_cml vdd gate_p_cml cap_cmim w=18u l=18u

* start-up
* The pull-up is 0.3u by 4u, four times the longest table length (gmid_lv_pmos, l=1.0u), so it
* sources only a few ua and xstart_sense pulls start low as soon as xn1 conducts.
xstart_up start en_n vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* gm/id 10 at l=0.26u (gmid_lv_nmos): 15.3 ua/um at vgs 0.5 V, 1u overpowers the pull-up once the core runs
xstart_sense start gate_n vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gm/id 4 at l=0.13u (gmid_lv_nmos): 158.6 ua/um, 0.5u kicks gate_p down hard enough to leave the zero state
xstart_kick gate_p start vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gm/id 4 at l=0.13u (gmid_lv_nmos): 158.6 ua/um, 0.5u holds start low while disabled
xstart_off start en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* as the dco reference's start-up (gmid_lv_pmos l=1.0u, gmid_lv_nmos l=0.26u and l=0.13u)
xstart_up_cml start_cml en_n vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstart_sense_cml start_cml gate_n_cml vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstart_kick_cml gate_p_cml start_cml vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstart_off_cml start_cml en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* enable
xenable en_n en vdd vss sg13g2_inv_1
* gm/id 4 at l=0.13u (gmid_lv_pmos): 70.6 ua/um, 1u pulls gate_p to vdd against the filter in a few ns
xoff_p gate_p en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gm/id 4 at l=0.13u (gmid_lv_nmos): 158.6 ua/um, 1u pulls gate_n to vss
xoff_n gate_n en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* as xoff_p and xoff_n (gmid_lv_pmos and gmid_lv_nmos, l=0.13u)
xoff_p_cml gate_p_cml en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_n_cml gate_n_cml en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outputs
* four times xn1 (gmid_lv_nmos, l=0.5u) for 200 ua into the dco
xsink ibias_dco gate_n vss vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* 2.8 times xp1_cml (gmid_lv_pmos, l=0.5u) for 134 ua each, which leaves 99 ua at ss, 1.14 V, -40 C
* with wcs passives, where 80 ua let the first cell's divide-by-3 slip at ratio 31
xbuf0 ibias_buf0 gate_p_cml vdd vdd sg13_lv_pmos w=28u l=0.5u ng=5 as=6.16p ad=6.16p ps=35.2u pd=35.2u
* as xbuf0 (gmid_lv_pmos, l=0.5u)
xbuf1 ibias_buf1 gate_p_cml vdd vdd sg13_lv_pmos w=28u l=0.5u ng=5 as=6.16p ad=6.16p ps=35.2u pd=35.2u
* as xbuf0 (gmid_lv_pmos, l=0.5u)
xcml0 ibias_cml0 gate_p_cml vdd vdd sg13_lv_pmos w=28u l=0.5u ng=5 as=6.16p ad=6.16p ps=35.2u pd=35.2u
* as xbuf0 (gmid_lv_pmos, l=0.5u)
xcml1 ibias_cml1 gate_p_cml vdd vdd sg13_lv_pmos w=28u l=0.5u ng=5 as=6.16p ad=6.16p ps=35.2u pd=35.2u
.ends
