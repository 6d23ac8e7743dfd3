.subckt ref_buffer
+ ref_in ref_clk vdd vss

* ac coupling, 6 pf
* The bottom plate (MINUS) faces the pin, whose 50 ohm source swamps its substrate parasitic.
xcouple gate ref_in cap_cmim w=63.2u l=63.2u

* About 200 kohm (rhigh, 1.36 kohm/sq) sets the gate at the trip point. Seen through the
* inverter's gain of about 26 it puts the high-pass corner near 3 MHz, far below the reference.
xfeedback stage1 gate vss rhigh w=0.5u l=68u

* supply of the input inverter
* The inverter draws its trip current from a reservoir capacitor fed through about 400 ohm of rppd,
* so a stage that would draw more drops its own supply. This holds the average current to 214 to
* 355 ua from slow to fast where the bare stage drew 249 to 640 ua. The RC of about 1 ns refills the
* reservoir between the two crossings of a cycle.
xrsupply vdd supply vss rppd w=2u l=2.8u
xreservoir supply vss cap_cmim w=40u l=40u

* self-biased input inverter
* The input stage is sized by noise. Its rms timing noise goes as 1/sqrt(gm), and it draws its
* full current only while the sine passes the trip point, so the average stays near a quarter of it.
* 1.5 times the bare stage's 48u, since the reservoir runs it about 0.1 V below vdd (gmid_lv_nmos, l=0.26u, gm/id 8: 26.8 ua/um)
xn1 stage1 gate vss vss sg13_lv_nmos w=72u l=0.26u ng=12 as=15.6p ad=13.68p ps=89.64u pd=76.56u
* three times xn1 for the same current (gmid_lv_pmos, l=0.26u, gm/id 8: 8.5 ua/um), gm/gds 43 keeps the gain
xp1 stage1 gate supply vdd sg13_lv_pmos w=216u l=0.26u ng=36 as=42.84p ad=41.04p ps=241.8u pd=229.68u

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
