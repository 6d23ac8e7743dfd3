.subckt toggle_flop clk q q_n vdd vss

* clock phases
* unit inverter (gate_delay inv_unit_wn1_wp2)
xmclock_b_up clock_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same inverter (gate_delay inv_unit_wn1_wp2)
xmclock_b_down clock_b clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* fan-out 4 into eight gates (gate_delay inv_unit_wn1_wp2)
xmclock_up clock clock_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* same inverter (gate_delay inv_unit_wn1_wp2)
xmclock_down clock clock_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* master, open while clk is low
* unit pass gate (gate_delay inv_unit_wn1_wp2)
xmpass_master_true_n master clock_b q_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same pass gate (gate_delay inv_unit_wn1_wp2)
xmpass_master_true_p master clock q_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* unit pass gate (gate_delay inv_unit_wn1_wp2)
xmpass_master_complement_n master_b clock_b q vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same pass gate (gate_delay inv_unit_wn1_wp2)
xmpass_master_complement_p master_b clock q vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* keepers at l=0.5u lose to the unit pass gates (gate_delay inv_unit_wn1_wp2)
xmkeep_master1_up master_b master vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same keeper (gate_delay inv_unit_wn1_wp2)
xmkeep_master1_down master_b master vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same keeper (gate_delay inv_unit_wn1_wp2)
xmkeep_master2_up master master_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same keeper (gate_delay inv_unit_wn1_wp2)
xmkeep_master2_down master master_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* unit inverter (gate_delay inv_unit_wn1_wp2)
xmdrive_true_up drive master_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same inverter (gate_delay inv_unit_wn1_wp2)
xmdrive_true_down drive master_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* unit inverter (gate_delay inv_unit_wn1_wp2)
xmdrive_complement_up drive_b master vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same inverter (gate_delay inv_unit_wn1_wp2)
xmdrive_complement_down drive_b master vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* slave, open while clk is high
* unit pass gate (gate_delay inv_unit_wn1_wp2)
xmpass_slave_true_n slave clock drive vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same pass gate (gate_delay inv_unit_wn1_wp2)
xmpass_slave_true_p slave clock_b drive vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* unit pass gate (gate_delay inv_unit_wn1_wp2)
xmpass_slave_complement_n slave_b clock drive_b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same pass gate (gate_delay inv_unit_wn1_wp2)
xmpass_slave_complement_p slave_b clock_b drive_b vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* keepers at l=0.5u lose to the unit pass gates (gate_delay inv_unit_wn1_wp2)
xmkeep_slave1_up slave_b slave vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same keeper (gate_delay inv_unit_wn1_wp2)
xmkeep_slave1_down slave_b slave vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same keeper (gate_delay inv_unit_wn1_wp2)
xmkeep_slave2_up slave slave_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same keeper (gate_delay inv_unit_wn1_wp2)
xmkeep_slave2_down slave slave_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* matched outputs
* twice the unit nmos with a 1.5 pmos ratio, which trims the rise ahead of the fall (gate_delay inv_unit_wn1_wp2)
xmq_up q slave_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* same inverter (gate_delay inv_unit_wn1_wp2)
xmq_down q slave_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as the q inverter (gate_delay inv_unit_wn1_wp2)
xmq_n_up q_n slave vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* same inverter (gate_delay inv_unit_wn1_wp2)
xmq_n_down q_n slave vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
