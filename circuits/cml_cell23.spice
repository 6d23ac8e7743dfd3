.subckt cml_cell23 clk_p clk_n mod_in p out_p out_n mod_out ibias vdd vss

* bias mirror
* 100 ua at l=0.26u, gm/id 8 (gmid_lv_nmos): 26.8 ua/um, so one 4u finger
xmdiode ibias ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference at the middle of the swing
* the toggle master's input is single-ended, so it compares against the mean of
* slave_p and slave_n
xrmean_p slave_p reference vss rhigh w=0.5u l=10u
xrmean_n slave_n reference vss rhigh w=0.5u l=10u
xcreference reference vss cap_cmim w=8u l=8u

* toggle master
* The cell's outputs are the master's, half a clock cycle ahead of the slave's. At slow
* mod_in comes back from the next cell about 430 ps after out_p rises, some 280 ps before
* the master closes on the cycle that it must lengthen. Taken from the slave, it came only
* 130 ps before that close, as the master started tracking, and mismatch samples at ratio 9
* counted 10 input periods for 9.
* 1 ma tail, 10 fingers of the diode (gmid_lv_nmos l=0.26u, gm/id 8)
xmtail_a tail_a ibias vss vss sg13_lv_nmos w=40u l=0.26u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
* 1 ma when on, 33 ua/um is near gm/id 8 at l=0.13u (gmid_lv_nmos), so 30u
xmtrack_a track_a clk_p tail_a vss sg13_lv_nmos w=30u l=0.13u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u
* same point as the track switch (gmid_lv_nmos l=0.13u, gm/id 8)
xmhold_a hold_a clk_n tail_a vss sg13_lv_nmos w=30u l=0.13u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u
* 0.5 ma at balance, 25 ua/um is near gm/id 10 at l=0.13u (gmid_lv_nmos), a gain of 2 on a 0.4 v swing
xmin_a_toggle out_p slave_p track_a vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* same point as the left input (gmid_lv_nmos l=0.13u, gm/id 10)
xmin_a_reference out_n reference track_a vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* gm/id 10 at 0.5 ma (gmid_lv_nmos l=0.13u) gives a loop gain of 2, so the pair regenerates
xmkeep_a_n out_p out_n hold_a vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* same point as xmkeep_a_n (gmid_lv_nmos l=0.13u, gm/id 10)
xmkeep_a_p out_n out_p hold_a vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xrload_out_n vdd out_n vss rppd w=2u l=2.8u
xrload_out_p vdd out_p vss rppd w=2u l=2.8u

* swallow pair
* Outside the clock and off unless mod_in and p are high, it holds out_p low for one more
* cycle in the period whose mod_out is high, that is the one after out_p fell. mod_in and
* p switch its tail, where their sources sit low enough to turn them fully on.
* 2 ma, 20 fingers of the diode (gmid_lv_nmos l=0.26u, gm/id 8), twice a latch tail so
* that it outweighs the toggle pair at every corner
xmtail_m tail_m ibias vss vss sg13_lv_nmos w=80u l=0.26u ng=20 as=17.6p ad=15.2p ps=104.8u pd=87.6u
* cmos-driven tail switch, 100 ua/um at 2 ma, under the 159 ua/um of gm/id 4 at l=0.13u (gmid_lv_nmos)
xmprogram_m enabled_m p tail_m vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* same size as xmprogram_m (gmid_lv_nmos l=0.13u)
xmswitch_m track_m mod_in enabled_m vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* 1 ma a side at balance, 25 ua/um is near gm/id 10 at l=0.13u (gmid_lv_nmos)
xmin_m_true out_p mod_out track_m vss sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=8.8p ps=52.4u pd=52.4u
* same point as xmin_m_true (gmid_lv_nmos l=0.13u, gm/id 10), its current dumped into the supply
xmin_m_complement vdd mod_out_n track_m vss sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=8.8p ps=52.4u pd=52.4u

* toggle slave
* 1 ma tail, 10 fingers of the diode (gmid_lv_nmos l=0.26u, gm/id 8)
xmtail_b tail_b ibias vss vss sg13_lv_nmos w=40u l=0.26u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
* 1 ma when on, 33 ua/um is near gm/id 8 at l=0.13u (gmid_lv_nmos), so 30u
xmtrack_b track_b clk_n tail_b vss sg13_lv_nmos w=30u l=0.13u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u
* same point as the track switch (gmid_lv_nmos l=0.13u, gm/id 8)
xmhold_b hold_b clk_p tail_b vss sg13_lv_nmos w=30u l=0.13u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u
* 0.5 ma at balance, 25 ua/um is near gm/id 10 at l=0.13u (gmid_lv_nmos), a gain of 2 on a 0.4 v swing
xmin_b_true slave_n out_p track_b vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* same point as the left input (gmid_lv_nmos l=0.13u, gm/id 10)
xmin_b_complement slave_p out_n track_b vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* gm/id 10 at 0.5 ma (gmid_lv_nmos l=0.13u) gives a loop gain of 2, so the pair regenerates
xmkeep_b_n slave_n slave_p hold_b vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* same point as xmkeep_b_n (gmid_lv_nmos l=0.13u, gm/id 10)
xmkeep_b_p slave_p slave_n hold_b vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xrload_slave_p vdd slave_p vss rppd w=2u l=2.8u
xrload_slave_n vdd slave_n vss rppd w=2u l=2.8u

* retiming master
* 1 ma tail, 10 fingers of the diode (gmid_lv_nmos l=0.26u, gm/id 8)
xmtail_c tail_c ibias vss vss sg13_lv_nmos w=40u l=0.26u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
* 1 ma when on, 33 ua/um is near gm/id 8 at l=0.13u (gmid_lv_nmos), so 30u
xmtrack_c track_c clk_p tail_c vss sg13_lv_nmos w=30u l=0.13u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u
* same point as the track switch (gmid_lv_nmos l=0.13u, gm/id 8)
xmhold_c hold_c clk_n tail_c vss sg13_lv_nmos w=30u l=0.13u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u
* 0.5 ma at balance, 25 ua/um is near gm/id 10 at l=0.13u (gmid_lv_nmos), a gain of 2 on a 0.4 v swing
xmin_c_toggle dm_n slave_p track_c vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* same point as the left input (gmid_lv_nmos l=0.13u, gm/id 10)
xmin_c_complement dm_p slave_n track_c vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* gm/id 10 at 0.5 ma (gmid_lv_nmos l=0.13u) gives a loop gain of 2, so the pair regenerates
xmkeep_c_n dm_n dm_p hold_c vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* same point as xmkeep_c_n (gmid_lv_nmos l=0.13u, gm/id 10)
xmkeep_c_p dm_p dm_n hold_c vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xrload_dm_p vdd dm_p vss rppd w=2u l=2.8u
xrload_dm_n vdd dm_n vss rppd w=2u l=2.8u

* retiming slave
* 1 ma tail, 10 fingers of the diode (gmid_lv_nmos l=0.26u, gm/id 8)
xmtail_d tail_d ibias vss vss sg13_lv_nmos w=40u l=0.26u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
* 1 ma when on, 33 ua/um is near gm/id 8 at l=0.13u (gmid_lv_nmos), so 30u
xmtrack_d track_d clk_n tail_d vss sg13_lv_nmos w=30u l=0.13u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u
* same point as the track switch (gmid_lv_nmos l=0.13u, gm/id 8)
xmhold_d hold_d clk_p tail_d vss sg13_lv_nmos w=30u l=0.13u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u
* 0.5 ma at balance, 25 ua/um is near gm/id 10 at l=0.13u (gmid_lv_nmos), a gain of 2 on a 0.4 v swing
xmin_d_true mod_out_n dm_p track_d vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* same point as the left input (gmid_lv_nmos l=0.13u, gm/id 10)
xmin_d_complement mod_out dm_n track_d vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* gm/id 10 at 0.5 ma (gmid_lv_nmos l=0.13u) gives a loop gain of 2, so the pair regenerates
xmkeep_d_n mod_out_n mod_out hold_d vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* same point as xmkeep_d_n (gmid_lv_nmos l=0.13u, gm/id 10)
xmkeep_d_p mod_out mod_out_n hold_d vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xrload_mod_out vdd mod_out vss rppd w=2u l=2.8u
xrload_mod_out_n vdd mod_out_n vss rppd w=2u l=2.8u

.ends
