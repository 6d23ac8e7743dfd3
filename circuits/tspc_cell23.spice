.subckt tspc_cell23 clk mod_in p out mod_out stop vdd vss

* toggle flop, next q = nor(q, retimed.mod_in.p)
* mod_in is sampled two clock edges after q rises, through retimed, which keeps the
* sample in the middle of the window in which the next cell holds it
* clock and q pmos in series with three in parallel, 3u each (gate_delay inv_unit_wn1_wp2)
xmtoggle_clock toggle_p1 clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* same stack as xmtoggle_clock (gate_delay inv_unit_wn1_wp2)
xmtoggle_q toggle_p2 q toggle_p1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* same stack as xmtoggle_clock (gate_delay inv_unit_wn1_wp2)
xmtoggle_retimed toggle_x retimed toggle_p2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* same stack as xmtoggle_clock (gate_delay inv_unit_wn1_wp2)
xmtoggle_modulus toggle_x mod_in toggle_p2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* same stack as xmtoggle_clock (gate_delay inv_unit_wn1_wp2)
xmtoggle_program toggle_x p toggle_p2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* single pull-down, unit inverter nmos (gate_delay inv_unit_wn1_wp2)
xmtoggle_q_down toggle_x q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* three in series, three times the unit nmos (gate_delay inv_unit_wn1_wp2)
xmtoggle_retimed_down toggle_m1 retimed vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* same stack as xmtoggle_retimed_down (gate_delay inv_unit_wn1_wp2)
xmtoggle_modulus_down toggle_m2 mod_in toggle_m1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* same stack as xmtoggle_retimed_down (gate_delay inv_unit_wn1_wp2)
xmtoggle_program_down toggle_x p toggle_m2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 2u precharge and evaluate, twice the unit inverter (gate_delay inv_unit_wn1_wp2)
xmtoggle_precharge toggle_y clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same size as xmtoggle_precharge (gate_delay inv_unit_wn1_wp2)
xmtoggle_evaluate toggle_y toggle_x toggle_e vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same size as xmtoggle_precharge (gate_delay inv_unit_wn1_wp2)
xmtoggle_evaluate_clock toggle_e clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same size as xmtoggle_precharge (gate_delay inv_unit_wn1_wp2)
xmtoggle_out_up q toggle_y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same size as xmtoggle_precharge (gate_delay inv_unit_wn1_wp2)
xmtoggle_out_down q toggle_y toggle_f vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same size as xmtoggle_precharge (gate_delay inv_unit_wn1_wp2)
xmtoggle_out_clock toggle_f clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* retiming flop, q one clock later, stored inverted
* clock and q pmos in series, 2u each (gate_delay inv_unit_wn1_wp2)
xmretime_clock retime_p1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same stack as xmretime_clock (gate_delay inv_unit_wn1_wp2)
xmretime_q retime_x q retime_p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* unit inverter nmos (gate_delay inv_unit_wn1_wp2)
xmretime_q_down retime_x q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2u precharge and evaluate, twice the unit inverter (gate_delay inv_unit_wn1_wp2)
xmretime_precharge retime_y clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same size as xmretime_precharge (gate_delay inv_unit_wn1_wp2)
xmretime_evaluate retime_y retime_x retime_e vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same size as xmretime_precharge (gate_delay inv_unit_wn1_wp2)
xmretime_evaluate_clock retime_e clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same size as xmretime_precharge (gate_delay inv_unit_wn1_wp2)
xmretime_out_up retimed_b retime_y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same size as xmretime_precharge (gate_delay inv_unit_wn1_wp2)
xmretime_out_down retimed_b retime_y retime_f vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same size as xmretime_precharge (gate_delay inv_unit_wn1_wp2)
xmretime_out_clock retime_f clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* unit inverter (gate_delay inv_unit_wn1_wp2)
xmretimed_up retimed retimed_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same inverter (gate_delay inv_unit_wn1_wp2)
xmretimed_down retimed retimed_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* modulus flop, next modulus = retimed.mod_in, stored inverted
* two pmos in series with the clock pmos, 3u each (gate_delay inv_unit_wn1_wp2)
xmmodulus_clock modulus_p1 clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* same stack as xmmodulus_clock (gate_delay inv_unit_wn1_wp2)
xmmodulus_in modulus_x mod_in modulus_p1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* same stack as xmmodulus_clock (gate_delay inv_unit_wn1_wp2)
xmmodulus_retimed modulus_x retimed modulus_p1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* two in series, twice the unit nmos (gate_delay inv_unit_wn1_wp2)
xmmodulus_in_down modulus_m mod_in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same stack as xmmodulus_in_down (gate_delay inv_unit_wn1_wp2)
xmmodulus_retimed_down modulus_x retimed modulus_m vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2u precharge and evaluate, twice the unit inverter (gate_delay inv_unit_wn1_wp2)
xmmodulus_precharge modulus_y clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same size as xmmodulus_precharge (gate_delay inv_unit_wn1_wp2)
xmmodulus_evaluate modulus_y modulus_x modulus_e vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same size as xmmodulus_precharge (gate_delay inv_unit_wn1_wp2)
xmmodulus_evaluate_clock modulus_e clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same size as xmmodulus_precharge (gate_delay inv_unit_wn1_wp2)
xmmodulus_out_up modulus_b modulus_y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same size as xmmodulus_precharge (gate_delay inv_unit_wn1_wp2)
xmmodulus_out_down modulus_b modulus_y modulus_f vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same size as xmmodulus_precharge (gate_delay inv_unit_wn1_wp2)
xmmodulus_out_clock modulus_f clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* outputs
* four times the unit inverter into the previous cell and the kit gates (gate_delay inv_unit_wn1_wp2, fan-out 4)
xmmodulus_up mod_out modulus_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* same inverter (gate_delay inv_unit_wn1_wp2)
xmmodulus_down mod_out modulus_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* unit inverter, then fan-out 4 into the next cell clock (gate_delay inv_unit_wn1_wp2)
xmq_up q_b q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same inverter (gate_delay inv_unit_wn1_wp2)
xmq_down q_b q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* four times the unit inverter for the next clock tree (gate_delay inv_unit_wn1_wp2, fan-out 4)
xmout_up out q_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* same inverter (gate_delay inv_unit_wn1_wp2)
xmout_down out q_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* stopped state
* With the clock held low q, retimed_b and modulus_b are left floating by their stages. stop holds
* them at q = 0, retimed = 0 and modulus = 0, from which the first clock edge starts a cycle.
* half the unit inverter, stop arrives while the clock is low (gate_delay inv_unit_wn1_wp2)
xmstop_b_up stop_b stop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same inverter (gate_delay inv_unit_wn1_wp2)
xmstop_b_down stop_b stop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* about 80 uA on against nA of leakage, small drain on q (gmid_lv_nmos l=0.13 gm_id 4, 159 uA/um)
xmstop_q q stop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* on against leakage only, small drain on retimed_b (gmid_lv_pmos l=0.13 gm_id 4)
xmstop_retimed retimed_b stop_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* as xmstop_retimed (gmid_lv_pmos l=0.13 gm_id 4)
xmstop_modulus modulus_b stop_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends
