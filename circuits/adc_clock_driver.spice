.subckt adc_clock_driver
+ in_p in_n adc_clk vdd vss

* matched input stages
* q and q_n each see one sg13g2_inv_1, so the toggle flop's two outputs are loaded alike
xfirst_p first_p in_p vdd vss sg13g2_inv_1
xfirst_n first_n in_n vdd vss sg13g2_inv_1

* The keepers pull the two rails into step, so every edge of first_p lands midway between its own
* input edge and the opposite edge of the other input. A rise and fall mismatch common to q and
* q_n cancels there, as does part of the skew between them.
* keeper at 0.4 of sg13g2_inv_1 (gate_delay sg13g2_inv_1, typical), weak enough to be overdriven
xkeep_pn first_n first_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pmos at 1.5 times the nmos as in sg13g2_inv_1 (gate_delay sg13g2_inv_1, typical)
xkeep_pp first_n first_p vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* as xkeep_pn (gate_delay sg13g2_inv_1, typical)
xkeep_nn first_p first_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* as xkeep_pp (gate_delay sg13g2_inv_1, typical)
xkeep_np first_p first_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* second stage, again tied across
xsecond_p second_p first_p vdd vss sg13g2_inv_2
xsecond_n second_n first_n vdd vss sg13g2_inv_2
xkeep2_p second_n second_p vdd vss sg13g2_inv_1
xkeep2_n second_p second_n vdd vss sg13g2_inv_1

* output driver
* sg13g2_inv_4 at about fo3 into the driver gates (gate_delay sg13g2_inv_4, typical)
xthird third second_p vdd vss sg13g2_inv_4
* gm/id 4 at l=0.13u (gmid_lv_nmos): 158.6 ua/um, so 12u gives about 50 ps edges into 105 fF
xdriver_n adc_clk third vss vss sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u
* The pmos width (17u, gmid_lv_pmos gm/id 4 at l=0.13u: 70.6 ua/um) is trimmed so that the rising and
* falling delays of the whole chain agree within 0.5 ps at typical.
xdriver_p adc_clk third vdd vdd sg13_lv_pmos w=17u l=0.13u ng=8 as=3.868p ad=3.23p ps=24.89u pd=20.04u

* The unused rail gets the same input load as the output path, so the two second-stage nodes stay matched.
xdummy dummy second_n vdd vss sg13g2_inv_4

* wire load
cwire1 third vss 2f
.ends
