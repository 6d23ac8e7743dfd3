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
xthird clock2 mod_in2 p2 clock3 modulus2 pulse2 vdd vss tspc_cell23
xfourth clock3 high p3 clock4 modulus3 pulse3 vdd vss tspc_cell23
xhigh high vdd vss sg13g2_tiehi

* ratio control, range extension and output select
xcontrol s5 s4 s3 s2 s1 s0 load toggle toggle_n modulus1 pulse2 pulse3 modulus3 modulus2
+ p3 p2 p1 p0 mod_in2 mod_in1 out_p out_n vdd vss divider_control

* output divide by 2
xtoggle modulus1 toggle toggle_n vdd vss toggle_flop

.ends
