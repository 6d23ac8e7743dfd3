.subckt divider clk_p clk_n s5 s4 s3 s2 s1 s0 load out_p out_n ibias vdd vss

* first cell in cml
xfirst clk_p clk_n modulus1 p0 first_p first_n modulus0 ibias vdd vss cml_cell23
xshift first_p first_n clock1 vdd vss cml_to_cmos

* tspc cells
xsecond clock1 mod_in1 p1 clock2 modulus1 vss vdd vss tspc_cell23
xthird clock2 mod_in2 p2 clock3 modulus2 vss vdd vss tspc_cell23
xfourth clock3 high p3 clock4 modulus3 vss vdd vss tspc_cell23
xhigh high vdd vss sg13g2_tiehi

* ratio control and range extension
* The output select is left unconnected so that out_p and out_n come straight from the toggle
* flop, which keeps its 80 ps out of the loop. It still loads the toggle flop as in adc_divider.
xcontrol s5 s4 s3 s2 s1 s0 load out_p out_n modulus1 modulus2 modulus3 modulus3 modulus2
+ p3 p2 p1 p0 mod_in2 mod_in1 select_p select_n vdd vss divider_control

* output divide by 2
xtoggle modulus1 out_p out_n vdd vss toggle_flop

.ends

.subckt adc_divider clk_p clk_n s5 s4 s3 s2 s1 s0 load out_p out_n ibias vdd vss

* first cell in cml
xfirst clk_p clk_n modulus1 p0 first_p first_n modulus0 ibias vdd vss cml_cell23
xshift first_p first_n clock1 vdd vss cml_to_cmos

* tspc cells
xsecond clock1 mod_in1 p1 clock2 modulus1 vss vdd vss tspc_cell23
xthird clock_third mod_in2 p2 clock3 modulus2 stop_third vdd vss tspc_cell23
xfourth clock_fourth high p3 clock4 modulus3 stop_fourth vdd vss tspc_cell23
xhigh high vdd vss sg13g2_tiehi

* load sampling
* One flop on the word clock samples load, and the count after its first high sample is the
* taking count. The word flops take s at the end of that count and the toggle flop skips the
* edge after, so a load seen at one edge is taken whole and one seen at none is not taken at
* all. The logic holds s from the rise of load until the next load, long after the taking edge.
xopen open vdd vss sg13g2_tiehi
* The word flops take their clock through a buffer, since seven clock inputs on modulus1
* slowed its edge into the first cell enough to miscount at slow (26 counted 28).
xword_clock word_clock modulus1 vdd vss sg13g2_buf_1
* A set-reset latch holds load from its rise until the taken flop has seen it, so that a load
* pulse while modulus1 stands still (the supply ramp, the bias block's start) is taken once
* the chain runs. It samples nothing, and the sampled flop stays the only capture.
xclear clear taken_n load vdd vss sg13g2_nor2_1
xpending pending clear pending_n vdd vss sg13g2_nor2_1
xpending_n pending_n load pending vdd vss sg13g2_nor2_1
xsampled sampled sampled_n word_clock pending open vdd vss sg13g2_dfrbp_1
xtaken taken taken_n word_clock sampled open vdd vss sg13g2_dfrbp_1
xafter after after_n word_clock taken open vdd vss sg13g2_dfrbp_1
* The new word reaches p0 some 1.3 ns after the taking edge at slow (word clock buffer, flop,
* half adder, p0 latch into the first cell's switch), later than the first cell's sample one
* count on at 8 to 10. The count after the taking edge can then still swallow by the old p0, so
* the skipped edge is the one that ends it and that count falls inside the irregular period.
xskip skip taken after_n vdd vss sg13g2_and2_1

* ratio word
* The word flops take s at every edge that follows a high sample, and the first of those is the
* taking edge. A load held high from power-up is then taken whatever state the taken flop
* starts in, and a word taken again is the same word.
xword_select0 word_next0 word0 s0 sampled vdd vss sg13g2_mux2_1
xword_select1 word_next1 word1 s1 sampled vdd vss sg13g2_mux2_1
xword_select2 word_next2 word2 s2 sampled vdd vss sg13g2_mux2_1
xword_select3 word_next3 word3 s3 sampled vdd vss sg13g2_mux2_1
xword_select4 word_next4 word4 s4 sampled vdd vss sg13g2_mux2_1
xword_select5 word_next5 word5 s5 sampled vdd vss sg13g2_mux2_1
xword0 word0 word0_n word_clock word_next0 open vdd vss sg13g2_dfrbp_1
xword1 word1 word1_n word_clock word_next1 open vdd vss sg13g2_dfrbp_1
xword2 word2 word2_n word_clock word_next2 open vdd vss sg13g2_dfrbp_1
xword3 word3 word3_n word_clock word_next3 open vdd vss sg13g2_dfrbp_1
xword4 word4 word4_n word_clock word_next4 open vdd vss sg13g2_dfrbp_1
xword5 word5 word5_n word_clock word_next5 open vdd vss sg13g2_dfrbp_1

* ratio control, range extension and output select
xcontrol word5 word4 word3 word2 word1 word0 open toggle toggle_n modulus1 modulus2 modulus3 modulus3 modulus2
+ p3 p2 p1 p0 mod_in2 mod_in1 out_p out_n vdd vss divider_control

* output divide by 2
xtoggle clock_toggle toggle toggle_n vdd vss toggle_flop

* Every stage that is not on the selected path has its clock held low: the cells past the
* chain, and the toggle flop at 15 and 31. Left running, an idle cell divides out of step with
* adc_clk and moves its edges by up to 9 ps in a pattern of two or three periods.
* stage enables
xselect select word0 word1 word2 word3 vdd vss sg13g2_and4_1
xupper upper word4 word5 vdd vss sg13g2_or2_1
xidle_third idle_third upper select vdd vss sg13g2_nor2_1
xrun_third run_third idle_third vdd vss sg13g2_inv_1
xrun_fourth run_fourth select word4 word5 vdd vss sg13g2_a21o_1
xidle_fourth idle_fourth run_fourth vdd vss sg13g2_inv_1

* The toggle flop skips the modulus1 edge one count after a new word arrives, so the counts that
* the word changes fall inside the period that holds them and cannot make it short.
* At 15 and 31 the toggle flop runs until it is low and then stops, so that the output select
* always switches between two low levels.
xhold_toggle hold_toggle select toggle_n skip vdd vss sg13g2_a21o_1
xrun_toggle run_toggle hold_toggle vdd vss sg13g2_inv_1
* toggle gets the same gate load as toggle_n
xbalance_run balance_run vss toggle vss vdd vss sg13g2_a21o_1

* clock gates
* The kit's gate latches its enable while the clock is low, so no enable change can cut a pulse.
* A stopped cell's stop comes from a latch open in the same phase.
xgate_third gate_third clock2 run_third vdd vss sg13g2_lgcp_1
* 26u of tspc clock gates, about five buf_8 inputs (gate_delay sg13g2_buf_8, typical, fan-out 4)
xdrive_third clock_third gate_third vdd vss sg13g2_buf_8
xstop_third stop_third idle_third clock2 open vdd vss sg13g2_dllrq_1
* as xgate_third
xgate_fourth gate_fourth clock3 run_fourth vdd vss sg13g2_lgcp_1
* as xdrive_third (gate_delay sg13g2_buf_8, typical, fan-out 4)
xdrive_fourth clock_fourth gate_fourth vdd vss sg13g2_buf_8
xstop_fourth stop_fourth idle_fourth clock3 open vdd vss sg13g2_dllrq_1
* lgcp_1 output stage into the flop's 3u clock inverter (gate_delay sg13g2_inv_1, typical, fan-out 2)
xgate_toggle clock_toggle modulus1 run_toggle vdd vss sg13g2_lgcp_1

.ends
