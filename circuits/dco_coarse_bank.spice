.subckt dco_coarse_bank tank_p tank_n coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 vdd vss

* bit 0
* the switch closes while the bit is low, so a set bit raises the frequency
xinv0 gate0 coarse0 vdd vss sg13g2_inv_1
* the bias resistors are 180 kohm because shorter ones made the open branch lossy
xcp0 tank_p p0 cap_cmim w=4.995u l=4.995u
xrp0 p0 coarse0 vss rhigh w=0.5u l=60u
xcn0 tank_n n0 cap_cmim w=4.995u l=4.995u
xrn0 n0 coarse0 vss rhigh w=0.5u l=60u
* gm/id 4 at l=0.13u (gmid_lv_nmos): 634 us/um, so 16u a unit switches well under 100 ohm
* and holds the branch q near 60 with two 38 ff plates in series
xsw0 p0 gate0 n0 vss sg13_lv_nmos w=16u l=0.13u ng=5 as=3.52p ad=3.52p ps=21.4u pd=21.4u

* bit 1
xinv1 gate1 coarse1 vdd vss sg13g2_inv_1
xcp1 tank_p p1 cap_cmim w=7.075u l=7.075u
xrp1 p1 coarse1 vss rhigh w=0.5u l=60u
xcn1 tank_n n1 cap_cmim w=7.075u l=7.075u
xrn1 n1 coarse1 vss rhigh w=0.5u l=60u
* 2 times xsw0 (gmid_lv_nmos, l=0.13u, gm/id 4)
xsw1 p1 gate1 n1 vss sg13_lv_nmos w=32u l=0.13u ng=11 as=6.5164p ad=6.5164p ps=39.3891u pd=39.3891u

* bit 2
xinv2 gate2 coarse2 vdd vss sg13g2_inv_1
xcp2 tank_p p2 cap_cmim w=10.015u l=10.015u
xrp2 p2 coarse2 vss rhigh w=0.5u l=60u
xcn2 tank_n n2 cap_cmim w=10.015u l=10.015u
xrn2 n2 coarse2 vss rhigh w=0.5u l=60u
* 4 times xsw0 (gmid_lv_nmos, l=0.13u, gm/id 4)
xsw2 p2 gate2 n2 vss sg13_lv_nmos w=64u l=0.13u ng=21 as=12.6171p ad=12.6171p ps=75.3276u pd=75.3276u

* bit 3
xinv3 gate3 coarse3 vdd vss sg13g2_inv_1
xcp3 tank_p p3 cap_cmim w=14.17u l=14.17u
xrp3 p3 coarse3 vss rhigh w=0.5u l=60u
xcn3 tank_n n3 cap_cmim w=14.17u l=14.17u
xrn3 n3 coarse3 vss rhigh w=0.5u l=60u
* 8 times xsw0 (gmid_lv_nmos, l=0.13u, gm/id 4)
xsw3 p3 gate3 n3 vss sg13_lv_nmos w=128u l=0.13u ng=43 as=24.7665p ad=24.7665p ps=147.6167u pd=147.6167u

* bit 4
xinv4 gate4 coarse4 vdd vss sg13g2_inv_1
xcp4 tank_p p4 cap_cmim w=20.055u l=20.055u
xrp4 p4 coarse4 vss rhigh w=0.5u l=60u
xcn4 tank_n n4 cap_cmim w=20.055u l=20.055u
xrn4 n4 coarse4 vss rhigh w=0.5u l=60u
* 16 times xsw0 (gmid_lv_nmos, l=0.13u, gm/id 4)
xsw4 p4 gate4 n4 vss sg13_lv_nmos w=256u l=0.13u ng=85 as=49.0918p ad=49.0918p ps=291.6118u pd=291.6118u

* bit 5
xinv5 gate5 coarse5 vdd vss sg13g2_inv_1
xcp5 tank_p p5 cap_cmim w=28.37u l=28.37u
xrp5 p5 coarse5 vss rhigh w=0.5u l=60u
xcn5 tank_n n5 cap_cmim w=28.37u l=28.37u
xrn5 n5 coarse5 vss rhigh w=0.5u l=60u
* 32 times xsw0 (gmid_lv_nmos, l=0.13u, gm/id 4)
xsw5 p5 gate5 n5 vss sg13_lv_nmos w=512u l=0.13u ng=171 as=97.7291p ad=97.7291p ps=580.2742u pd=580.2742u

* fixed part, sets band 63 near 3.55 ghz
xcfix tank_p tank_n cap_cmim w=20.465u l=20.465u
.ends
