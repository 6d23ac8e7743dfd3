.subckt divider_control s5 s4 s3 s2 s1 s0 load toggle toggle_n window pulse2 pulse3 mod_out3 mod_out2
+ p3 p2 p1 p0 mod_in2 mod_in1 out_p out_n vdd vss

* ratio word, open while load is high
xhold0 word0 s0 load vdd vss sg13g2_dlhq_1
xhold1 word1 s1 load vdd vss sg13g2_dlhq_1
xhold2 word2 s2 load vdd vss sg13g2_dlhq_1
xhold3 word3 s3 load vdd vss sg13g2_dlhq_1
xhold4 word4 s4 load vdd vss sg13g2_dlhq_1
xhold5 word5 s5 load vdd vss sg13g2_dlhq_1

* 2^r - 1 judgment
* between 8 and 32 only 15 and 31 have their four low bits set
xselect select word0 word1 word2 word3 vdd vss sg13g2_and4_1
xselect_b select_b select vdd vss sg13g2_inv_1

* half adder chain, m + (s0 and toggle), with the carry held off for 15 and 31
xcarry_in carry0 word0 toggle select_b vdd vss sg13g2_and3_1
xsum0 sum0 word1 carry0 vdd vss sg13g2_xor2_1
xcarry1 carry1 word1 carry0 vdd vss sg13g2_and2_1
xsum1 p1 word2 carry1 vdd vss sg13g2_xor2_1
xcarry2 carry2 word2 carry1 vdd vss sg13g2_and2_1
xsum2 p2 word3 carry2 vdd vss sg13g2_xor2_1
xcarry3 carry3 word3 carry2 vdd vss sg13g2_and2_1
xsum3 sum3 word4 carry3 vdd vss sg13g2_xor2_1
xcarry4 carry4 word4 carry3 vdd vss sg13g2_and2_1
xsum4 sum4 word5 carry4 vdd vss sg13g2_xor2_1

* word straight to the cells for 15 and 31
xdirect3 p3 sum3 select vdd vss sg13g2_or2_1
xdirect4 p4 select word4 sum4 vdd vss sg13g2_a21o_1

* p0 is held while window (modulus1) is high. The toggle flop is clocked by the rising edge of
* window, and the first cell samples p0 some 300 ps later inside the same window, so an open
* path let p0 change on that sampling edge at fast and slow.
xhold_p0 p0 sum0 window vdd vdd vss sg13g2_dllrq_1

* range extension
xnot4 p4_b p4 vdd vss sg13g2_inv_1
xextend2 mod_in2 mod_out3 p4_b vdd vss sg13g2_or2_1
xupper upper_b p4 p3 vdd vss sg13g2_nor2_1
xextend1 mod_in1 mod_out2 upper_b vdd vss sg13g2_or2_1

* output select, the last active cell's mod_out inverted for 15 and 31
* The clock rises as that mod_out falls, about four input periods after modulus1 rises at 15,
* so a load launched from that edge has about nine input periods to reach the next modulus1 edge.
* The pulse output and the fourth cell's pulse are shown one count after the chain takes the
* word and dropped at once, so each is shown only while its cell runs. The switches then fall
* at modulus1 edges, where every running mod_out is high and the held toggle is low.
xupper_before upper_before upper_before_n window word4 vdd vdd vss sg13g2_dfrbp_1
xupper_shown upper_shown word4 upper_before vdd vss sg13g2_and2_1
xpulse pulse pulse2 pulse3 upper_shown vdd vss sg13g2_mux2_1
xpulse_b pulse_b pulse vdd vss sg13g2_inv_1
xselect_before select_before select_before_n window select vdd vdd vss sg13g2_dfrbp_1
xshow show select select_before vdd vss sg13g2_and2_1
xout_p out_p toggle pulse_b show vdd vss sg13g2_mux2_1
xout_n out_n toggle_n pulse show vdd vss sg13g2_mux2_1

* toggle_n gets the same gate load as the carry input on toggle, to keep the two edges matched
xbalance balance vss toggle_n vss vdd vss sg13g2_and3_1
.ends
