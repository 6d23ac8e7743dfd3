.subckt divider clk_p clk_n s5 s4 s3 s2 s1 s0 load out_p out_n ibias vdd vss

* first cell in cml
xfirst clk_p clk_n modulus1 p0 first_p first_n modulus0 ibias vdd vss cml_cell23
xshift first_p first_n clock1 vdd vss cml_to_cmos

* tspc cells
xsecond clock1 mod_in1 p1 clock2 modulus1 pulse1 vdd vss tspc_cell23
xthird clock2 mod_in2 p2 clock3 modulus2 pulse2 vdd vss tspc_cell23
xfourth clock3 high p3 clock4 modulus3 pulse3 vdd vss tspc_cell23
xhigh high vdd vss sg13g2_tiehi

* ratio control and range extension
* The output select is left unconnected so that out_p and out_n come straight from the toggle
* flop, which keeps its 80 ps out of the loop. It still loads the toggle flop as in adc_divider.
xcontrol s5 s4 s3 s2 s1 s0 load out_p out_n modulus1 pulse2 pulse3 modulus3 modulus2
+ p3 p2 p1 p0 mod_in2 mod_in1 select_p select_n vdd vss divider_control

* output divide by 2
xtoggle modulus1 out_p out_n vdd vss toggle_flop

.ends

.subckt adc_divider clk_p clk_n s5 s4 s3 s2 s1 s0 load out_p out_n ibias vdd vss

* first cell in cml
xfirst clk_p clk_n modulus1 p0 first_p first_n modulus0 ibias vdd vss cml_cell23
xshift first_p first_n clock1 vdd vss cml_to_cmos

* tspc cells
xsecond clock1 mod_in1 p1 clock2 modulus1 pulse1 vdd vss tspc_cell23
xthird clock_third mod_in2 p2 clock3 modulus2 pulse2 vdd vss tspc_cell23
xfourth clock_fourth high p3 clock4 modulus3 pulse3 vdd vss tspc_cell23
xhigh high vdd vss sg13g2_tiehi

* ratio control, range extension and output select
xcontrol s5 s4 s3 s2 s1 s0 load toggle toggle_n modulus1 pulse2 pulse3 modulus3 modulus2
+ p3 p2 p1 p0 mod_in2 mod_in1 out_p out_n vdd vss divider_control

* output divide by 2
xtoggle clock_toggle toggle toggle_n vdd vss toggle_flop

* Every stage that is not on the selected path has its clock held low: the cells past the
* chain, and the toggle flop at 15 and 31. Left running, an idle cell divides out of step with
* adc_clk and moves its edges by up to 9 ps in a pattern of two or three periods.
* stage enables, held with the word
* static between loads, so unit kit cells
xselect select_in s0 s1 s2 s3 vdd vss sg13g2_and4_1
xhold_select select select_in load vdd vss sg13g2_dlhq_1
xhold4 word4 s4 load vdd vss sg13g2_dlhq_1
xhold5 word5 s5 load vdd vss sg13g2_dlhq_1
xupper upper word4 word5 vdd vss sg13g2_or2_1
xrun_third run_third upper select vdd vss sg13g2_or2_1
xrun_fourth run_fourth select word4 word5 vdd vss sg13g2_a21o_1
xrun_toggle run_toggle select vdd vss sg13g2_inv_1

* clock gates
* A stopped tspc cell holds q and its flop outputs only as charge, which drifts to about half
* the supply over hundreds of us and then draws current in the cell's own inverters.
* and2_1 output stage is an inv_1 into one buf_8 input, three inv_1 loads (gate_delay sg13g2_inv_1, typical, fan-out 4)
xgate_third gate_third clock2 run_third vdd vss sg13g2_and2_1
* 26u of tspc clock gates, about five buf_8 inputs (gate_delay sg13g2_buf_8, typical, fan-out 4)
xdrive_third clock_third gate_third vdd vss sg13g2_buf_8
* as xgate_third (gate_delay sg13g2_inv_1, typical, fan-out 4)
xgate_fourth gate_fourth clock3 run_fourth vdd vss sg13g2_and2_1
* as xdrive_third (gate_delay sg13g2_buf_8, typical, fan-out 4)
xdrive_fourth clock_fourth gate_fourth vdd vss sg13g2_buf_8
* inv_1 output stage into the flop's 3u clock inverter (gate_delay sg13g2_inv_1, typical, fan-out 2)
xgate_toggle clock_toggle modulus1 run_toggle vdd vss sg13g2_and2_1

.ends
