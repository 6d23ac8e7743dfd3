.subckt ref_buffer
+ ref_in ref_clk vdd vss

* ac coupling, 6 pf
* The bottom plate (MINUS) faces the pin, whose 50 ohm source swamps its substrate parasitic.
xcouple gate ref_in cap_cmim w=63.2u l=63.2u

* About 200 kohm (rhigh, 1.36 kohm/sq) sets the gate at the trip point. Seen through the
* inverter's gain of about 26 it puts the high-pass corner near 3 MHz, far below the reference.
xfeedback stage1 gate vss rhigh w=0.5u l=68u

* self-biased input inverter
* The input stage is sized by noise. Its rms timing noise goes as 1/sqrt(gm), and it draws its
* full current only while the sine passes the trip point, so the average stays near a quarter of it.
* trip point near 0.56 V, gm/id 8 at l=0.26u (gmid_lv_nmos): 0.57 V and 26.8 ua/um, so 48u for about 1.3 ma there
xn1 stage1 gate vss vss sg13_lv_nmos w=48u l=0.26u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
* gm/id 8 at l=0.26u (gmid_lv_pmos): 0.61 V and 8.5 ua/um, so 144u carries the same current and gm/gds 43 keeps the gain
xp1 stage1 gate vdd vdd sg13_lv_pmos w=144u l=0.26u ng=24 as=29.16p ad=27.36p ps=165.72u pd=153.12u

* second stage
* two unit inverters (gate_delay inv_unit_wn1_wp2, typical): small enough that its crowbar current stays low on the slow stage1 edge
xn2 stage2 stage1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* two unit inverters (gate_delay inv_unit_wn1_wp2, typical)
xp2 stage2 stage1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output drivers
xinverter3 stage3 stage2 vdd vss sg13g2_inv_1
xinverter4 ref_clk stage3 vdd vss sg13g2_inv_4

* wire load
cwire1 ref_clk vss 5f
.ends
