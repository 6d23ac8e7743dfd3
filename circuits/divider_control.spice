.subckt divider_control s5 s4 s3 s2 s1 s0 load toggle mod_out3 mod_out2 p3 p2 p1 p0 mod_in2 mod_in1 vdd vss

* ratio word, open while load is high
xhold0 word0 s0 load vdd vss sg13g2_dlhq_1
xhold1 word1 s1 load vdd vss sg13g2_dlhq_1
xhold2 word2 s2 load vdd vss sg13g2_dlhq_1
xhold3 word3 s3 load vdd vss sg13g2_dlhq_1
xhold4 word4 s4 load vdd vss sg13g2_dlhq_1
xhold5 word5 s5 load vdd vss sg13g2_dlhq_1

* half adder chain, m + (s0 and toggle)
xcarry_in carry0 word0 toggle vdd vss sg13g2_and2_1
xsum0 p0 word1 carry0 vdd vss sg13g2_xor2_1
xcarry1 carry1 word1 carry0 vdd vss sg13g2_and2_1
xsum1 p1 word2 carry1 vdd vss sg13g2_xor2_1
xcarry2 carry2 word2 carry1 vdd vss sg13g2_and2_1
xsum2 p2 word3 carry2 vdd vss sg13g2_xor2_1
xcarry3 carry3 word3 carry2 vdd vss sg13g2_and2_1
xsum3 p3 word4 carry3 vdd vss sg13g2_xor2_1
xcarry4 carry4 word4 carry3 vdd vss sg13g2_and2_1
xsum4 p4 word5 carry4 vdd vss sg13g2_xor2_1

* range extension
xnot4 p4_b p4 vdd vss sg13g2_inv_1
xextend2 mod_in2 mod_out3 p4_b vdd vss sg13g2_or2_1
xupper upper_b p4 p3 vdd vss sg13g2_nor2_1
xextend1 mod_in1 mod_out2 upper_b vdd vss sg13g2_or2_1
.ends
