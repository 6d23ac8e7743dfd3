.subckt dco_fine_bank tank_p tank_n fine_bin5 fine_bin4 fine_bin3 fine_bin2 fine_bin1 fine_bin0
+ fine_therm14 fine_therm13 fine_therm12 fine_therm11 fine_therm10 fine_therm9 fine_therm8
+ fine_therm7 fine_therm6 fine_therm5 fine_therm4 fine_therm3 fine_therm2 fine_therm1
+ fine_therm0 vdd vss

* Each unit couples its varactor to the tank through a cap_cmim divider, because a minimum
* rf device straight on the tank steps about 146 khz a code. The divider node sits at vdd, so the
* varactor sees 0 or -vdd and switches between inversion and depletion whatever the swing.
* Bits 0 and 1 have a larger lower plate because the kit's rf model adds charge length to
* devices of fewer than three fingers.

* binary bit 0
xc1p_bin0 tank_p xp_bin0 cap_cmim w=1.315u l=1.315u
xc2p_bin0 xp_bin0 vss cap_cmim w=1.59u l=1.59u
* one 0.15u finger a code, the smallest rf device; cgg 0.536 ff/um at l=0.13u, gm/id 4 (gmid_lv_nmos)
xvp_bin0 fine_bin0 xp_bin0 fine_bin0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* on pull-up of about 170 kohm a finger holds the node at vdd against gate leakage;
* cgg 8.17 ff/um at l=1.0u, gm/id 4 (gmid_lv_pmos) puts about 1.2 ff a finger on it
xbp_bin0 xp_bin0 vss vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1n_bin0 tank_n xn_bin0 cap_cmim w=1.315u l=1.315u
xc2n_bin0 xn_bin0 vss cap_cmim w=1.59u l=1.59u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_bin0 fine_bin0 xn_bin0 fine_bin0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_bin0 xn_bin0 vss vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* binary bit 1
xc1p_bin1 tank_p xp_bin1 cap_cmim w=1.87u l=1.87u
xc2p_bin1 xp_bin1 vss cap_cmim w=2.265u l=2.265u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_bin1 fine_bin1 xp_bin1 fine_bin1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 rfmode=1 as=0.102p ad=0.057p ps=1.96u pd=1.06u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_bin1 xp_bin1 vss vdd vdd sg13_lv_pmos w=0.3u l=1u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
xc1n_bin1 tank_n xn_bin1 cap_cmim w=1.87u l=1.87u
xc2n_bin1 xn_bin1 vss cap_cmim w=2.265u l=2.265u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_bin1 fine_bin1 xn_bin1 fine_bin1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 rfmode=1 as=0.102p ad=0.057p ps=1.96u pd=1.06u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_bin1 xn_bin1 vss vdd vdd sg13_lv_pmos w=0.3u l=1u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u

* binary bit 2
xc1p_bin2 tank_p xp_bin2 cap_cmim w=2.655u l=2.655u
xc2p_bin2 xp_bin2 vss cap_cmim w=2.235u l=2.235u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_bin2 fine_bin2 xp_bin2 fine_bin2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 rfmode=1 as=0.159p ad=0.114p ps=3.02u pd=2.12u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_bin2 xp_bin2 vss vdd vdd sg13_lv_pmos w=0.6u l=1u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xc1n_bin2 tank_n xn_bin2 cap_cmim w=2.655u l=2.655u
xc2n_bin2 xn_bin2 vss cap_cmim w=2.235u l=2.235u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_bin2 fine_bin2 xn_bin2 fine_bin2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 rfmode=1 as=0.159p ad=0.114p ps=3.02u pd=2.12u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_bin2 xn_bin2 vss vdd vdd sg13_lv_pmos w=0.6u l=1u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u

* binary bit 3
xc1p_bin3 tank_p xp_bin3 cap_cmim w=3.77u l=3.77u
xc2p_bin3 xp_bin3 vss cap_cmim w=3.18u l=3.18u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_bin3 fine_bin3 xp_bin3 fine_bin3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 rfmode=1 as=0.273p ad=0.228p ps=5.14u pd=4.24u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_bin3 xp_bin3 vss vdd vdd sg13_lv_pmos w=1.2u l=1u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
xc1n_bin3 tank_n xn_bin3 cap_cmim w=3.77u l=3.77u
xc2n_bin3 xn_bin3 vss cap_cmim w=3.18u l=3.18u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_bin3 fine_bin3 xn_bin3 fine_bin3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 rfmode=1 as=0.273p ad=0.228p ps=5.14u pd=4.24u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_bin3 xn_bin3 vss vdd vdd sg13_lv_pmos w=1.2u l=1u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u

* binary bit 4
xc1p_bin4 tank_p xp_bin4 cap_cmim w=5.34u l=5.34u
xc2p_bin4 xp_bin4 vss cap_cmim w=4.525u l=4.525u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_bin4 fine_bin4 xp_bin4 fine_bin4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 rfmode=1 as=0.501p ad=0.456p ps=9.38u pd=8.48u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_bin4 xp_bin4 vss vdd vdd sg13_lv_pmos w=2.4u l=1u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
xc1n_bin4 tank_n xn_bin4 cap_cmim w=5.34u l=5.34u
xc2n_bin4 xn_bin4 vss cap_cmim w=4.525u l=4.525u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_bin4 fine_bin4 xn_bin4 fine_bin4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 rfmode=1 as=0.501p ad=0.456p ps=9.38u pd=8.48u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_bin4 xn_bin4 vss vdd vdd sg13_lv_pmos w=2.4u l=1u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u

* binary bit 5
xc1p_bin5 tank_p xp_bin5 cap_cmim w=7.565u l=7.565u
xc2p_bin5 xp_bin5 vss cap_cmim w=6.475u l=6.475u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_bin5 fine_bin5 xp_bin5 fine_bin5 vss sg13_lv_nmos w=4.8u l=0.13u ng=32 rfmode=1 as=0.957p ad=0.912p ps=17.86u pd=16.96u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_bin5 xp_bin5 vss vdd vdd sg13_lv_pmos w=4.8u l=1u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u
xc1n_bin5 tank_n xn_bin5 cap_cmim w=7.565u l=7.565u
xc2n_bin5 xn_bin5 vss cap_cmim w=6.475u l=6.475u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_bin5 fine_bin5 xn_bin5 fine_bin5 vss sg13_lv_nmos w=4.8u l=0.13u ng=32 rfmode=1 as=0.957p ad=0.912p ps=17.86u pd=16.96u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_bin5 xn_bin5 vss vdd vdd sg13_lv_pmos w=4.8u l=1u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u

* segment 0
xc1p_therm0 tank_p xp_therm0 cap_cmim w=10.705u l=10.705u
xc2p_therm0 xp_therm0 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_therm0 fine_therm0 xp_therm0 fine_therm0 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_therm0 xp_therm0 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
xc1n_therm0 tank_n xn_therm0 cap_cmim w=10.705u l=10.705u
xc2n_therm0 xn_therm0 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_therm0 fine_therm0 xn_therm0 fine_therm0 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_therm0 xn_therm0 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u

* segment 1
xc1p_therm1 tank_p xp_therm1 cap_cmim w=10.705u l=10.705u
xc2p_therm1 xp_therm1 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_therm1 fine_therm1 xp_therm1 fine_therm1 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_therm1 xp_therm1 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
xc1n_therm1 tank_n xn_therm1 cap_cmim w=10.705u l=10.705u
xc2n_therm1 xn_therm1 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_therm1 fine_therm1 xn_therm1 fine_therm1 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_therm1 xn_therm1 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u

* segment 2
xc1p_therm2 tank_p xp_therm2 cap_cmim w=10.705u l=10.705u
xc2p_therm2 xp_therm2 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_therm2 fine_therm2 xp_therm2 fine_therm2 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_therm2 xp_therm2 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
xc1n_therm2 tank_n xn_therm2 cap_cmim w=10.705u l=10.705u
xc2n_therm2 xn_therm2 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_therm2 fine_therm2 xn_therm2 fine_therm2 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_therm2 xn_therm2 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u

* segment 3
xc1p_therm3 tank_p xp_therm3 cap_cmim w=10.705u l=10.705u
xc2p_therm3 xp_therm3 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_therm3 fine_therm3 xp_therm3 fine_therm3 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_therm3 xp_therm3 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
xc1n_therm3 tank_n xn_therm3 cap_cmim w=10.705u l=10.705u
xc2n_therm3 xn_therm3 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_therm3 fine_therm3 xn_therm3 fine_therm3 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_therm3 xn_therm3 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u

* segment 4
xc1p_therm4 tank_p xp_therm4 cap_cmim w=10.705u l=10.705u
xc2p_therm4 xp_therm4 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_therm4 fine_therm4 xp_therm4 fine_therm4 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_therm4 xp_therm4 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
xc1n_therm4 tank_n xn_therm4 cap_cmim w=10.705u l=10.705u
xc2n_therm4 xn_therm4 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_therm4 fine_therm4 xn_therm4 fine_therm4 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_therm4 xn_therm4 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u

* segment 5
xc1p_therm5 tank_p xp_therm5 cap_cmim w=10.705u l=10.705u
xc2p_therm5 xp_therm5 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_therm5 fine_therm5 xp_therm5 fine_therm5 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_therm5 xp_therm5 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
xc1n_therm5 tank_n xn_therm5 cap_cmim w=10.705u l=10.705u
xc2n_therm5 xn_therm5 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_therm5 fine_therm5 xn_therm5 fine_therm5 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_therm5 xn_therm5 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u

* segment 6
xc1p_therm6 tank_p xp_therm6 cap_cmim w=10.705u l=10.705u
xc2p_therm6 xp_therm6 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_therm6 fine_therm6 xp_therm6 fine_therm6 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_therm6 xp_therm6 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
xc1n_therm6 tank_n xn_therm6 cap_cmim w=10.705u l=10.705u
xc2n_therm6 xn_therm6 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_therm6 fine_therm6 xn_therm6 fine_therm6 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_therm6 xn_therm6 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u

* segment 7
xc1p_therm7 tank_p xp_therm7 cap_cmim w=10.705u l=10.705u
xc2p_therm7 xp_therm7 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_therm7 fine_therm7 xp_therm7 fine_therm7 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_therm7 xp_therm7 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
xc1n_therm7 tank_n xn_therm7 cap_cmim w=10.705u l=10.705u
xc2n_therm7 xn_therm7 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_therm7 fine_therm7 xn_therm7 fine_therm7 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_therm7 xn_therm7 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u

* segment 8
xc1p_therm8 tank_p xp_therm8 cap_cmim w=10.705u l=10.705u
xc2p_therm8 xp_therm8 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_therm8 fine_therm8 xp_therm8 fine_therm8 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_therm8 xp_therm8 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
xc1n_therm8 tank_n xn_therm8 cap_cmim w=10.705u l=10.705u
xc2n_therm8 xn_therm8 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_therm8 fine_therm8 xn_therm8 fine_therm8 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_therm8 xn_therm8 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u

* segment 9
xc1p_therm9 tank_p xp_therm9 cap_cmim w=10.705u l=10.705u
xc2p_therm9 xp_therm9 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_therm9 fine_therm9 xp_therm9 fine_therm9 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_therm9 xp_therm9 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
xc1n_therm9 tank_n xn_therm9 cap_cmim w=10.705u l=10.705u
xc2n_therm9 xn_therm9 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_therm9 fine_therm9 xn_therm9 fine_therm9 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_therm9 xn_therm9 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u

* segment 10
xc1p_therm10 tank_p xp_therm10 cap_cmim w=10.705u l=10.705u
xc2p_therm10 xp_therm10 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_therm10 fine_therm10 xp_therm10 fine_therm10 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_therm10 xp_therm10 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
xc1n_therm10 tank_n xn_therm10 cap_cmim w=10.705u l=10.705u
xc2n_therm10 xn_therm10 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_therm10 fine_therm10 xn_therm10 fine_therm10 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_therm10 xn_therm10 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u

* segment 11
xc1p_therm11 tank_p xp_therm11 cap_cmim w=10.705u l=10.705u
xc2p_therm11 xp_therm11 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_therm11 fine_therm11 xp_therm11 fine_therm11 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_therm11 xp_therm11 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
xc1n_therm11 tank_n xn_therm11 cap_cmim w=10.705u l=10.705u
xc2n_therm11 xn_therm11 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_therm11 fine_therm11 xn_therm11 fine_therm11 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_therm11 xn_therm11 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u

* segment 12
xc1p_therm12 tank_p xp_therm12 cap_cmim w=10.705u l=10.705u
xc2p_therm12 xp_therm12 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_therm12 fine_therm12 xp_therm12 fine_therm12 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_therm12 xp_therm12 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
xc1n_therm12 tank_n xn_therm12 cap_cmim w=10.705u l=10.705u
xc2n_therm12 xn_therm12 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_therm12 fine_therm12 xn_therm12 fine_therm12 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_therm12 xn_therm12 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u

* segment 13
xc1p_therm13 tank_p xp_therm13 cap_cmim w=10.705u l=10.705u
xc2p_therm13 xp_therm13 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_therm13 fine_therm13 xp_therm13 fine_therm13 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_therm13 xp_therm13 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
xc1n_therm13 tank_n xn_therm13 cap_cmim w=10.705u l=10.705u
xc2n_therm13 xn_therm13 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_therm13 fine_therm13 xn_therm13 fine_therm13 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_therm13 xn_therm13 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u

* segment 14
xc1p_therm14 tank_p xp_therm14 cap_cmim w=10.705u l=10.705u
xc2p_therm14 xp_therm14 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvp_therm14 fine_therm14 xp_therm14 fine_therm14 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbp_therm14 xp_therm14 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
xc1n_therm14 tank_n xn_therm14 cap_cmim w=10.705u l=10.705u
xc2n_therm14 xn_therm14 vss cap_cmim w=9.305u l=9.305u
* as xvp_bin0 (gmid_lv_nmos, l=0.13u)
xvn_therm14 fine_therm14 xn_therm14 fine_therm14 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 rfmode=1 as=1.869p ad=1.824p ps=34.82u pd=33.92u
* as xbp_bin0 (gmid_lv_pmos, l=1.0u)
xbn_therm14 xn_therm14 vss vdd vdd sg13_lv_pmos w=9.6u l=1u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
.ends
