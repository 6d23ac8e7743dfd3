Filter logic through d_cosim in both gears over 100 reference cycles

.option method=trap

.param kp_wide=16 kp_narrow=12 ki_wide=5120 ki_narrow=1536 wide_cycles=40
.param coarse_start=37 integ_start=8386560 narrow_start=0 shift_cycles=0 shift_steps=0
.csparam kp_wide={kp_wide} kp_narrow={kp_narrow} ki_wide={ki_wide} ki_narrow={ki_narrow}
.csparam wide_cycles={wide_cycles} coarse_start={coarse_start} integ_start={integ_start}
.csparam narrow_start={narrow_start} vdd_level={vdd}

vsupply vdd 0 {vdd}

* reference clock, reset and decision
* reset is held across the first rising edge because Verilator sees no falling edge of rst_n at time zero
* early changes on the falling clock edge, as the retimed detector output does, and is
* asserted for 3 of every 7 updates from edge 7 on
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
vreset reset_source 0 pwl(0 0 7n 0 7.05n {vdd})
vearly early_source 0 pulse(0 {vdd} 67n 50p 50p 29.95n 70n)
rclock clock_source clock_in 50
rreset reset_source reset_in 50
rearly early_source early_in 50

* input buffers
xbuffer_clk clk_b clock_in vdd 0 sg13g2_buf_1
xbuffer_rst rst_b reset_in vdd 0 sg13g2_buf_1
xbuffer_early early_b early_in vdd 0 sg13g2_buf_1

* stand-ins for the logic input pins
xpin_clk clk_pin clk_b vdd 0 sg13g2_inv_1
xpin_rst rst_pin rst_b vdd 0 sg13g2_inv_1
xpin_early early_pin early_b vdd 0 sg13g2_inv_1

* output buffers
xbuffer_coarse0 coarse0 drv_coarse0 vdd 0 sg13g2_buf_1
xbuffer_coarse1 coarse1 drv_coarse1 vdd 0 sg13g2_buf_1
xbuffer_coarse2 coarse2 drv_coarse2 vdd 0 sg13g2_buf_1
xbuffer_coarse3 coarse3 drv_coarse3 vdd 0 sg13g2_buf_1
xbuffer_coarse4 coarse4 drv_coarse4 vdd 0 sg13g2_buf_1
xbuffer_coarse5 coarse5 drv_coarse5 vdd 0 sg13g2_buf_1
xbuffer_fine_bin0 fine_bin0 drv_fine_bin0 vdd 0 sg13g2_buf_1
xbuffer_fine_bin1 fine_bin1 drv_fine_bin1 vdd 0 sg13g2_buf_1
xbuffer_fine_bin2 fine_bin2 drv_fine_bin2 vdd 0 sg13g2_buf_1
xbuffer_fine_bin3 fine_bin3 drv_fine_bin3 vdd 0 sg13g2_buf_1
xbuffer_fine_bin4 fine_bin4 drv_fine_bin4 vdd 0 sg13g2_buf_1
xbuffer_fine_bin5 fine_bin5 drv_fine_bin5 vdd 0 sg13g2_buf_1
xbuffer_fine_therm0 fine_therm0 drv_fine_therm0 vdd 0 sg13g2_buf_1
xbuffer_fine_therm1 fine_therm1 drv_fine_therm1 vdd 0 sg13g2_buf_1
xbuffer_fine_therm2 fine_therm2 drv_fine_therm2 vdd 0 sg13g2_buf_1
xbuffer_fine_therm3 fine_therm3 drv_fine_therm3 vdd 0 sg13g2_buf_1
xbuffer_fine_therm4 fine_therm4 drv_fine_therm4 vdd 0 sg13g2_buf_1
xbuffer_fine_therm5 fine_therm5 drv_fine_therm5 vdd 0 sg13g2_buf_1
xbuffer_fine_therm6 fine_therm6 drv_fine_therm6 vdd 0 sg13g2_buf_1
xbuffer_fine_therm7 fine_therm7 drv_fine_therm7 vdd 0 sg13g2_buf_1
xbuffer_fine_therm8 fine_therm8 drv_fine_therm8 vdd 0 sg13g2_buf_1
xbuffer_fine_therm9 fine_therm9 drv_fine_therm9 vdd 0 sg13g2_buf_1
xbuffer_fine_therm10 fine_therm10 drv_fine_therm10 vdd 0 sg13g2_buf_1
xbuffer_fine_therm11 fine_therm11 drv_fine_therm11 vdd 0 sg13g2_buf_1
xbuffer_fine_therm12 fine_therm12 drv_fine_therm12 vdd 0 sg13g2_buf_1
xbuffer_fine_therm13 fine_therm13 drv_fine_therm13 vdd 0 sg13g2_buf_1
xbuffer_fine_therm14 fine_therm14 drv_fine_therm14 vdd 0 sg13g2_buf_1
xbuffer_frac0 frac0 drv_frac0 vdd 0 sg13g2_buf_1
xbuffer_frac1 frac1 drv_frac1 vdd 0 sg13g2_buf_1
xbuffer_frac2 frac2 drv_frac2 vdd 0 sg13g2_buf_1
xbuffer_frac3 frac3 drv_frac3 vdd 0 sg13g2_buf_1
xbuffer_frac4 frac4 drv_frac4 vdd 0 sg13g2_buf_1
xbuffer_frac5 frac5 drv_frac5 vdd 0 sg13g2_buf_1
xbuffer_frac6 frac6 drv_frac6 vdd 0 sg13g2_buf_1
xbuffer_frac7 frac7 drv_frac7 vdd 0 sg13g2_buf_1
xbuffer_frac8 frac8 drv_frac8 vdd 0 sg13g2_buf_1
xbuffer_frac9 frac9 drv_frac9 vdd 0 sg13g2_buf_1
xbuffer_frac10 frac10 drv_frac10 vdd 0 sg13g2_buf_1
xbuffer_frac11 frac11 drv_frac11 vdd 0 sg13g2_buf_1
xbuffer_frac12 frac12 drv_frac12 vdd 0 sg13g2_buf_1
xbuffer_frac13 frac13 drv_frac13 vdd 0 sg13g2_buf_1
xbuffer_frac14 frac14 drv_frac14 vdd 0 sg13g2_buf_1
xbuffer_prop0 prop0 drv_prop0 vdd 0 sg13g2_buf_1
xbuffer_prop1 prop1 drv_prop1 vdd 0 sg13g2_buf_1
xbuffer_prop2 prop2 drv_prop2 vdd 0 sg13g2_buf_1
xbuffer_prop3 prop3 drv_prop3 vdd 0 sg13g2_buf_1
xbuffer_prop4 prop4 drv_prop4 vdd 0 sg13g2_buf_1
xbuffer_prop5 prop5 drv_prop5 vdd 0 sg13g2_buf_1
xbuffer_prop6 prop6 drv_prop6 vdd 0 sg13g2_buf_1
xbuffer_prop7 prop7 drv_prop7 vdd 0 sg13g2_buf_1
xbuffer_prop8 prop8 drv_prop8 vdd 0 sg13g2_buf_1
xbuffer_prop9 prop9 drv_prop9 vdd 0 sg13g2_buf_1
xbuffer_prop10 prop10 drv_prop10 vdd 0 sg13g2_buf_1
xbuffer_prop11 prop11 drv_prop11 vdd 0 sg13g2_buf_1
xbuffer_prop12 prop12 drv_prop12 vdd 0 sg13g2_buf_1
xbuffer_prop13 prop13 drv_prop13 vdd 0 sg13g2_buf_1
xbuffer_prop14 prop14 drv_prop14 vdd 0 sg13g2_buf_1
xbuffer_prop15 prop15 drv_prop15 vdd 0 sg13g2_buf_1
xbuffer_prop16 prop16 drv_prop16 vdd 0 sg13g2_buf_1
xbuffer_prop17 prop17 drv_prop17 vdd 0 sg13g2_buf_1
xbuffer_prop18 prop18 drv_prop18 vdd 0 sg13g2_buf_1
xbuffer_prop19 prop19 drv_prop19 vdd 0 sg13g2_buf_1
xbuffer_prop20 prop20 drv_prop20 vdd 0 sg13g2_buf_1
xbuffer_prop21 prop21 drv_prop21 vdd 0 sg13g2_buf_1
xbuffer_prop22 prop22 drv_prop22 vdd 0 sg13g2_buf_1
xbuffer_prop23 prop23 drv_prop23 vdd 0 sg13g2_buf_1
xbuffer_prop24 prop24 drv_prop24 vdd 0 sg13g2_buf_1
xbuffer_prop25 prop25 drv_prop25 vdd 0 sg13g2_buf_1
xbuffer_prop26 prop26 drv_prop26 vdd 0 sg13g2_buf_1
xbuffer_prop27 prop27 drv_prop27 vdd 0 sg13g2_buf_1
xbuffer_prop28 prop28 drv_prop28 vdd 0 sg13g2_buf_1
xbuffer_prop29 prop29 drv_prop29 vdd 0 sg13g2_buf_1
xbuffer_prop30 prop30 drv_prop30 vdd 0 sg13g2_buf_1
xbuffer_prop31 prop31 drv_prop31 vdd 0 sg13g2_buf_1
xbuffer_prop32 prop32 drv_prop32 vdd 0 sg13g2_buf_1
xbuffer_prop33 prop33 drv_prop33 vdd 0 sg13g2_buf_1
xbuffer_prop34 prop34 drv_prop34 vdd 0 sg13g2_buf_1
xbuffer_prop35 prop35 drv_prop35 vdd 0 sg13g2_buf_1
xbuffer_prop36 prop36 drv_prop36 vdd 0 sg13g2_buf_1
xbuffer_prop37 prop37 drv_prop37 vdd 0 sg13g2_buf_1
xbuffer_prop38 prop38 drv_prop38 vdd 0 sg13g2_buf_1
xbuffer_prop39 prop39 drv_prop39 vdd 0 sg13g2_buf_1
xbuffer_prop40 prop40 drv_prop40 vdd 0 sg13g2_buf_1
xbuffer_prop41 prop41 drv_prop41 vdd 0 sg13g2_buf_1
xbuffer_prop42 prop42 drv_prop42 vdd 0 sg13g2_buf_1
xbuffer_prop43 prop43 drv_prop43 vdd 0 sg13g2_buf_1
xbuffer_prop44 prop44 drv_prop44 vdd 0 sg13g2_buf_1
xbuffer_prop45 prop45 drv_prop45 vdd 0 sg13g2_buf_1
xbuffer_prop46 prop46 drv_prop46 vdd 0 sg13g2_buf_1
xbuffer_prop47 prop47 drv_prop47 vdd 0 sg13g2_buf_1
xbuffer_prop48 prop48 drv_prop48 vdd 0 sg13g2_buf_1
xbuffer_prop49 prop49 drv_prop49 vdd 0 sg13g2_buf_1
xbuffer_prop50 prop50 drv_prop50 vdd 0 sg13g2_buf_1
xbuffer_prop51 prop51 drv_prop51 vdd 0 sg13g2_buf_1
xbuffer_prop52 prop52 drv_prop52 vdd 0 sg13g2_buf_1
xbuffer_prop53 prop53 drv_prop53 vdd 0 sg13g2_buf_1
xbuffer_prop54 prop54 drv_prop54 vdd 0 sg13g2_buf_1
xbuffer_prop55 prop55 drv_prop55 vdd 0 sg13g2_buf_1
xbuffer_prop56 prop56 drv_prop56 vdd 0 sg13g2_buf_1
xbuffer_prop57 prop57 drv_prop57 vdd 0 sg13g2_buf_1
xbuffer_prop58 prop58 drv_prop58 vdd 0 sg13g2_buf_1
xbuffer_prop59 prop59 drv_prop59 vdd 0 sg13g2_buf_1
xbuffer_prop60 prop60 drv_prop60 vdd 0 sg13g2_buf_1
xbuffer_prop61 prop61 drv_prop61 vdd 0 sg13g2_buf_1
xbuffer_prop62 prop62 drv_prop62 vdd 0 sg13g2_buf_1
xbuffer_prop63 prop63 drv_prop63 vdd 0 sg13g2_buf_1
xbuffer_prop64 prop64 drv_prop64 vdd 0 sg13g2_buf_1
xbuffer_prop65 prop65 drv_prop65 vdd 0 sg13g2_buf_1
xbuffer_prop66 prop66 drv_prop66 vdd 0 sg13g2_buf_1
xbuffer_prop67 prop67 drv_prop67 vdd 0 sg13g2_buf_1
xbuffer_prop68 prop68 drv_prop68 vdd 0 sg13g2_buf_1
xbuffer_prop69 prop69 drv_prop69 vdd 0 sg13g2_buf_1
xbuffer_prop70 prop70 drv_prop70 vdd 0 sg13g2_buf_1
xbuffer_prop71 prop71 drv_prop71 vdd 0 sg13g2_buf_1
xbuffer_prop72 prop72 drv_prop72 vdd 0 sg13g2_buf_1
xbuffer_prop73 prop73 drv_prop73 vdd 0 sg13g2_buf_1
xbuffer_prop74 prop74 drv_prop74 vdd 0 sg13g2_buf_1
xbuffer_prop75 prop75 drv_prop75 vdd 0 sg13g2_buf_1
xbuffer_prop76 prop76 drv_prop76 vdd 0 sg13g2_buf_1
xbuffer_prop77 prop77 drv_prop77 vdd 0 sg13g2_buf_1
xbuffer_prop78 prop78 drv_prop78 vdd 0 sg13g2_buf_1
xbuffer_prop79 prop79 drv_prop79 vdd 0 sg13g2_buf_1
xbuffer_prop80 prop80 drv_prop80 vdd 0 sg13g2_buf_1
xbuffer_prop81 prop81 drv_prop81 vdd 0 sg13g2_buf_1
xbuffer_prop82 prop82 drv_prop82 vdd 0 sg13g2_buf_1
xbuffer_prop83 prop83 drv_prop83 vdd 0 sg13g2_buf_1
xbuffer_prop84 prop84 drv_prop84 vdd 0 sg13g2_buf_1
xbuffer_prop85 prop85 drv_prop85 vdd 0 sg13g2_buf_1
xbuffer_prop86 prop86 drv_prop86 vdd 0 sg13g2_buf_1
xbuffer_prop87 prop87 drv_prop87 vdd 0 sg13g2_buf_1
xbuffer_prop88 prop88 drv_prop88 vdd 0 sg13g2_buf_1
xbuffer_prop89 prop89 drv_prop89 vdd 0 sg13g2_buf_1
xbuffer_prop90 prop90 drv_prop90 vdd 0 sg13g2_buf_1
xbuffer_prop91 prop91 drv_prop91 vdd 0 sg13g2_buf_1
xbuffer_prop92 prop92 drv_prop92 vdd 0 sg13g2_buf_1
xbuffer_prop93 prop93 drv_prop93 vdd 0 sg13g2_buf_1
xbuffer_prop94 prop94 drv_prop94 vdd 0 sg13g2_buf_1
xbuffer_prop95 prop95 drv_prop95 vdd 0 sg13g2_buf_1
xbuffer_narrow narrow drv_narrow vdd 0 sg13g2_buf_1

* filter logic as written by tobalo.cosim.instance_lines
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=3e-11 t_fall=3e-11
.model ctrl_one d_pullup
.model ctrl_zero d_pulldown
.model ctrl_logic d_cosim simulation="$ROOT/build/cosim/pll_ctrl_cosim.so" delay=2e-10
actrl_clk [clk_b] [ctrl_d_clk] ctrl_in
actrl_rst_n [rst_b] [ctrl_d_rst_n] ctrl_in
actrl_early [early_b] [ctrl_d_early] ctrl_in
actrl_narrow_start ctrl_d_narrow_start ctrl_zero
actrl_kp_wide0 ctrl_d_kp_wide0 ctrl_zero
actrl_kp_wide1 ctrl_d_kp_wide1 ctrl_zero
actrl_kp_wide2 ctrl_d_kp_wide2 ctrl_zero
actrl_kp_wide3 ctrl_d_kp_wide3 ctrl_zero
actrl_kp_wide4 ctrl_d_kp_wide4 ctrl_one
actrl_kp_wide5 ctrl_d_kp_wide5 ctrl_zero
actrl_kp_wide6 ctrl_d_kp_wide6 ctrl_zero
actrl_kp_narrow0 ctrl_d_kp_narrow0 ctrl_zero
actrl_kp_narrow1 ctrl_d_kp_narrow1 ctrl_zero
actrl_kp_narrow2 ctrl_d_kp_narrow2 ctrl_one
actrl_kp_narrow3 ctrl_d_kp_narrow3 ctrl_one
actrl_kp_narrow4 ctrl_d_kp_narrow4 ctrl_zero
actrl_kp_narrow5 ctrl_d_kp_narrow5 ctrl_zero
actrl_coarse_start0 ctrl_d_coarse_start0 ctrl_one
actrl_coarse_start1 ctrl_d_coarse_start1 ctrl_zero
actrl_coarse_start2 ctrl_d_coarse_start2 ctrl_one
actrl_coarse_start3 ctrl_d_coarse_start3 ctrl_zero
actrl_coarse_start4 ctrl_d_coarse_start4 ctrl_zero
actrl_coarse_start5 ctrl_d_coarse_start5 ctrl_one
actrl_ki_wide0 ctrl_d_ki_wide0 ctrl_zero
actrl_ki_wide1 ctrl_d_ki_wide1 ctrl_zero
actrl_ki_wide2 ctrl_d_ki_wide2 ctrl_zero
actrl_ki_wide3 ctrl_d_ki_wide3 ctrl_zero
actrl_ki_wide4 ctrl_d_ki_wide4 ctrl_zero
actrl_ki_wide5 ctrl_d_ki_wide5 ctrl_zero
actrl_ki_wide6 ctrl_d_ki_wide6 ctrl_zero
actrl_ki_wide7 ctrl_d_ki_wide7 ctrl_zero
actrl_ki_wide8 ctrl_d_ki_wide8 ctrl_zero
actrl_ki_wide9 ctrl_d_ki_wide9 ctrl_zero
actrl_ki_wide10 ctrl_d_ki_wide10 ctrl_one
actrl_ki_wide11 ctrl_d_ki_wide11 ctrl_zero
actrl_ki_wide12 ctrl_d_ki_wide12 ctrl_one
actrl_ki_wide13 ctrl_d_ki_wide13 ctrl_zero
actrl_ki_wide14 ctrl_d_ki_wide14 ctrl_zero
actrl_ki_wide15 ctrl_d_ki_wide15 ctrl_zero
actrl_ki_narrow0 ctrl_d_ki_narrow0 ctrl_zero
actrl_ki_narrow1 ctrl_d_ki_narrow1 ctrl_zero
actrl_ki_narrow2 ctrl_d_ki_narrow2 ctrl_zero
actrl_ki_narrow3 ctrl_d_ki_narrow3 ctrl_zero
actrl_ki_narrow4 ctrl_d_ki_narrow4 ctrl_zero
actrl_ki_narrow5 ctrl_d_ki_narrow5 ctrl_zero
actrl_ki_narrow6 ctrl_d_ki_narrow6 ctrl_zero
actrl_ki_narrow7 ctrl_d_ki_narrow7 ctrl_zero
actrl_ki_narrow8 ctrl_d_ki_narrow8 ctrl_zero
actrl_ki_narrow9 ctrl_d_ki_narrow9 ctrl_one
actrl_ki_narrow10 ctrl_d_ki_narrow10 ctrl_one
actrl_ki_narrow11 ctrl_d_ki_narrow11 ctrl_zero
actrl_ki_narrow12 ctrl_d_ki_narrow12 ctrl_zero
actrl_ki_narrow13 ctrl_d_ki_narrow13 ctrl_zero
actrl_ki_narrow14 ctrl_d_ki_narrow14 ctrl_zero
actrl_ki_narrow15 ctrl_d_ki_narrow15 ctrl_zero
actrl_wide_cycles0 ctrl_d_wide_cycles0 ctrl_zero
actrl_wide_cycles1 ctrl_d_wide_cycles1 ctrl_zero
actrl_wide_cycles2 ctrl_d_wide_cycles2 ctrl_zero
actrl_wide_cycles3 ctrl_d_wide_cycles3 ctrl_one
actrl_wide_cycles4 ctrl_d_wide_cycles4 ctrl_zero
actrl_wide_cycles5 ctrl_d_wide_cycles5 ctrl_one
actrl_wide_cycles6 ctrl_d_wide_cycles6 ctrl_zero
actrl_wide_cycles7 ctrl_d_wide_cycles7 ctrl_zero
actrl_wide_cycles8 ctrl_d_wide_cycles8 ctrl_zero
actrl_wide_cycles9 ctrl_d_wide_cycles9 ctrl_zero
actrl_wide_cycles10 ctrl_d_wide_cycles10 ctrl_zero
actrl_wide_cycles11 ctrl_d_wide_cycles11 ctrl_zero
actrl_wide_cycles12 ctrl_d_wide_cycles12 ctrl_zero
actrl_wide_cycles13 ctrl_d_wide_cycles13 ctrl_zero
actrl_wide_cycles14 ctrl_d_wide_cycles14 ctrl_zero
actrl_wide_cycles15 ctrl_d_wide_cycles15 ctrl_zero
actrl_integ_start0 ctrl_d_integ_start0 ctrl_zero
actrl_integ_start1 ctrl_d_integ_start1 ctrl_zero
actrl_integ_start2 ctrl_d_integ_start2 ctrl_zero
actrl_integ_start3 ctrl_d_integ_start3 ctrl_zero
actrl_integ_start4 ctrl_d_integ_start4 ctrl_zero
actrl_integ_start5 ctrl_d_integ_start5 ctrl_zero
actrl_integ_start6 ctrl_d_integ_start6 ctrl_zero
actrl_integ_start7 ctrl_d_integ_start7 ctrl_zero
actrl_integ_start8 ctrl_d_integ_start8 ctrl_zero
actrl_integ_start9 ctrl_d_integ_start9 ctrl_zero
actrl_integ_start10 ctrl_d_integ_start10 ctrl_zero
actrl_integ_start11 ctrl_d_integ_start11 ctrl_one
actrl_integ_start12 ctrl_d_integ_start12 ctrl_one
actrl_integ_start13 ctrl_d_integ_start13 ctrl_one
actrl_integ_start14 ctrl_d_integ_start14 ctrl_one
actrl_integ_start15 ctrl_d_integ_start15 ctrl_one
actrl_integ_start16 ctrl_d_integ_start16 ctrl_one
actrl_integ_start17 ctrl_d_integ_start17 ctrl_one
actrl_integ_start18 ctrl_d_integ_start18 ctrl_one
actrl_integ_start19 ctrl_d_integ_start19 ctrl_one
actrl_integ_start20 ctrl_d_integ_start20 ctrl_one
actrl_integ_start21 ctrl_d_integ_start21 ctrl_one
actrl_integ_start22 ctrl_d_integ_start22 ctrl_one
actrl_integ_start23 ctrl_d_integ_start23 ctrl_zero
actrl_shift_cycles0 ctrl_d_shift_cycles0 ctrl_zero
actrl_shift_cycles1 ctrl_d_shift_cycles1 ctrl_zero
actrl_shift_cycles2 ctrl_d_shift_cycles2 ctrl_zero
actrl_shift_cycles3 ctrl_d_shift_cycles3 ctrl_zero
actrl_shift_cycles4 ctrl_d_shift_cycles4 ctrl_zero
actrl_shift_cycles5 ctrl_d_shift_cycles5 ctrl_zero
actrl_shift_cycles6 ctrl_d_shift_cycles6 ctrl_zero
actrl_shift_cycles7 ctrl_d_shift_cycles7 ctrl_zero
actrl_shift_cycles8 ctrl_d_shift_cycles8 ctrl_zero
actrl_shift_cycles9 ctrl_d_shift_cycles9 ctrl_zero
actrl_shift_cycles10 ctrl_d_shift_cycles10 ctrl_zero
actrl_shift_cycles11 ctrl_d_shift_cycles11 ctrl_zero
actrl_shift_steps0 ctrl_d_shift_steps0 ctrl_zero
actrl_shift_steps1 ctrl_d_shift_steps1 ctrl_zero
actrl_shift_steps2 ctrl_d_shift_steps2 ctrl_zero
actrl_spare_in110 ctrl_d_spare_in110 ctrl_zero
actrl_spare_in111 ctrl_d_spare_in111 ctrl_zero
actrl_spare_in112 ctrl_d_spare_in112 ctrl_zero
actrl_spare_in113 ctrl_d_spare_in113 ctrl_zero
actrl_spare_in114 ctrl_d_spare_in114 ctrl_zero
actrl_spare_in115 ctrl_d_spare_in115 ctrl_zero
actrl_spare_in116 ctrl_d_spare_in116 ctrl_zero
actrl_spare_in117 ctrl_d_spare_in117 ctrl_zero
actrl_spare_in118 ctrl_d_spare_in118 ctrl_zero
actrl_spare_in119 ctrl_d_spare_in119 ctrl_zero
actrl_spare_in120 ctrl_d_spare_in120 ctrl_zero
actrl_spare_in121 ctrl_d_spare_in121 ctrl_zero
actrl_spare_in122 ctrl_d_spare_in122 ctrl_zero
actrl_spare_in123 ctrl_d_spare_in123 ctrl_zero
actrl_spare_in124 ctrl_d_spare_in124 ctrl_zero
actrl_spare_in125 ctrl_d_spare_in125 ctrl_zero
actrl_spare_in126 ctrl_d_spare_in126 ctrl_zero
actrl_spare_in127 ctrl_d_spare_in127 ctrl_zero
actrl [ctrl_d_spare_in127 ctrl_d_spare_in126 ctrl_d_spare_in125 ctrl_d_spare_in124 ctrl_d_spare_in123 ctrl_d_spare_in122 ctrl_d_spare_in121 ctrl_d_spare_in120
+ ctrl_d_spare_in119 ctrl_d_spare_in118 ctrl_d_spare_in117 ctrl_d_spare_in116 ctrl_d_spare_in115 ctrl_d_spare_in114 ctrl_d_spare_in113 ctrl_d_spare_in112
+ ctrl_d_spare_in111 ctrl_d_spare_in110 ctrl_d_shift_steps2 ctrl_d_shift_steps1 ctrl_d_shift_steps0 ctrl_d_shift_cycles11 ctrl_d_shift_cycles10 ctrl_d_shift_cycles9
+ ctrl_d_shift_cycles8 ctrl_d_shift_cycles7 ctrl_d_shift_cycles6 ctrl_d_shift_cycles5 ctrl_d_shift_cycles4 ctrl_d_shift_cycles3 ctrl_d_shift_cycles2 ctrl_d_shift_cycles1
+ ctrl_d_shift_cycles0 ctrl_d_integ_start23 ctrl_d_integ_start22 ctrl_d_integ_start21 ctrl_d_integ_start20 ctrl_d_integ_start19 ctrl_d_integ_start18 ctrl_d_integ_start17
+ ctrl_d_integ_start16 ctrl_d_integ_start15 ctrl_d_integ_start14 ctrl_d_integ_start13 ctrl_d_integ_start12 ctrl_d_integ_start11 ctrl_d_integ_start10 ctrl_d_integ_start9
+ ctrl_d_integ_start8 ctrl_d_integ_start7 ctrl_d_integ_start6 ctrl_d_integ_start5 ctrl_d_integ_start4 ctrl_d_integ_start3 ctrl_d_integ_start2 ctrl_d_integ_start1
+ ctrl_d_integ_start0 ctrl_d_wide_cycles15 ctrl_d_wide_cycles14 ctrl_d_wide_cycles13 ctrl_d_wide_cycles12 ctrl_d_wide_cycles11 ctrl_d_wide_cycles10 ctrl_d_wide_cycles9
+ ctrl_d_wide_cycles8 ctrl_d_wide_cycles7 ctrl_d_wide_cycles6 ctrl_d_wide_cycles5 ctrl_d_wide_cycles4 ctrl_d_wide_cycles3 ctrl_d_wide_cycles2 ctrl_d_wide_cycles1
+ ctrl_d_wide_cycles0 ctrl_d_ki_narrow15 ctrl_d_ki_narrow14 ctrl_d_ki_narrow13 ctrl_d_ki_narrow12 ctrl_d_ki_narrow11 ctrl_d_ki_narrow10 ctrl_d_ki_narrow9
+ ctrl_d_ki_narrow8 ctrl_d_ki_narrow7 ctrl_d_ki_narrow6 ctrl_d_ki_narrow5 ctrl_d_ki_narrow4 ctrl_d_ki_narrow3 ctrl_d_ki_narrow2 ctrl_d_ki_narrow1
+ ctrl_d_ki_narrow0 ctrl_d_ki_wide15 ctrl_d_ki_wide14 ctrl_d_ki_wide13 ctrl_d_ki_wide12 ctrl_d_ki_wide11 ctrl_d_ki_wide10 ctrl_d_ki_wide9
+ ctrl_d_ki_wide8 ctrl_d_ki_wide7 ctrl_d_ki_wide6 ctrl_d_ki_wide5 ctrl_d_ki_wide4 ctrl_d_ki_wide3 ctrl_d_ki_wide2 ctrl_d_ki_wide1
+ ctrl_d_ki_wide0 ctrl_d_coarse_start5 ctrl_d_coarse_start4 ctrl_d_coarse_start3 ctrl_d_coarse_start2 ctrl_d_coarse_start1 ctrl_d_coarse_start0 ctrl_d_kp_narrow5
+ ctrl_d_kp_narrow4 ctrl_d_kp_narrow3 ctrl_d_kp_narrow2 ctrl_d_kp_narrow1 ctrl_d_kp_narrow0 ctrl_d_kp_wide6 ctrl_d_kp_wide5 ctrl_d_kp_wide4
+ ctrl_d_kp_wide3 ctrl_d_kp_wide2 ctrl_d_kp_wide1 ctrl_d_kp_wide0 ctrl_d_narrow_start ctrl_d_early ctrl_d_rst_n ctrl_d_clk]
+ [ctrl_d_spare_out159 ctrl_d_spare_out158 ctrl_d_spare_out157 ctrl_d_spare_out156 ctrl_d_spare_out155 ctrl_d_spare_out154 ctrl_d_spare_out153 ctrl_d_spare_out152
+ ctrl_d_spare_out151 ctrl_d_spare_out150 ctrl_d_spare_out149 ctrl_d_spare_out148 ctrl_d_spare_out147 ctrl_d_spare_out146 ctrl_d_spare_out145 ctrl_d_spare_out144
+ ctrl_d_spare_out143 ctrl_d_spare_out142 ctrl_d_spare_out141 ctrl_d_spare_out140 ctrl_d_spare_out139 ctrl_d_narrow ctrl_d_prop95 ctrl_d_prop94
+ ctrl_d_prop93 ctrl_d_prop92 ctrl_d_prop91 ctrl_d_prop90 ctrl_d_prop89 ctrl_d_prop88 ctrl_d_prop87 ctrl_d_prop86
+ ctrl_d_prop85 ctrl_d_prop84 ctrl_d_prop83 ctrl_d_prop82 ctrl_d_prop81 ctrl_d_prop80 ctrl_d_prop79 ctrl_d_prop78
+ ctrl_d_prop77 ctrl_d_prop76 ctrl_d_prop75 ctrl_d_prop74 ctrl_d_prop73 ctrl_d_prop72 ctrl_d_prop71 ctrl_d_prop70
+ ctrl_d_prop69 ctrl_d_prop68 ctrl_d_prop67 ctrl_d_prop66 ctrl_d_prop65 ctrl_d_prop64 ctrl_d_prop63 ctrl_d_prop62
+ ctrl_d_prop61 ctrl_d_prop60 ctrl_d_prop59 ctrl_d_prop58 ctrl_d_prop57 ctrl_d_prop56 ctrl_d_prop55 ctrl_d_prop54
+ ctrl_d_prop53 ctrl_d_prop52 ctrl_d_prop51 ctrl_d_prop50 ctrl_d_prop49 ctrl_d_prop48 ctrl_d_prop47 ctrl_d_prop46
+ ctrl_d_prop45 ctrl_d_prop44 ctrl_d_prop43 ctrl_d_prop42 ctrl_d_prop41 ctrl_d_prop40 ctrl_d_prop39 ctrl_d_prop38
+ ctrl_d_prop37 ctrl_d_prop36 ctrl_d_prop35 ctrl_d_prop34 ctrl_d_prop33 ctrl_d_prop32 ctrl_d_prop31 ctrl_d_prop30
+ ctrl_d_prop29 ctrl_d_prop28 ctrl_d_prop27 ctrl_d_prop26 ctrl_d_prop25 ctrl_d_prop24 ctrl_d_prop23 ctrl_d_prop22
+ ctrl_d_prop21 ctrl_d_prop20 ctrl_d_prop19 ctrl_d_prop18 ctrl_d_prop17 ctrl_d_prop16 ctrl_d_prop15 ctrl_d_prop14
+ ctrl_d_prop13 ctrl_d_prop12 ctrl_d_prop11 ctrl_d_prop10 ctrl_d_prop9 ctrl_d_prop8 ctrl_d_prop7 ctrl_d_prop6
+ ctrl_d_prop5 ctrl_d_prop4 ctrl_d_prop3 ctrl_d_prop2 ctrl_d_prop1 ctrl_d_prop0 ctrl_d_frac14 ctrl_d_frac13
+ ctrl_d_frac12 ctrl_d_frac11 ctrl_d_frac10 ctrl_d_frac9 ctrl_d_frac8 ctrl_d_frac7 ctrl_d_frac6 ctrl_d_frac5
+ ctrl_d_frac4 ctrl_d_frac3 ctrl_d_frac2 ctrl_d_frac1 ctrl_d_frac0 ctrl_d_fine_therm14 ctrl_d_fine_therm13 ctrl_d_fine_therm12
+ ctrl_d_fine_therm11 ctrl_d_fine_therm10 ctrl_d_fine_therm9 ctrl_d_fine_therm8 ctrl_d_fine_therm7 ctrl_d_fine_therm6 ctrl_d_fine_therm5 ctrl_d_fine_therm4
+ ctrl_d_fine_therm3 ctrl_d_fine_therm2 ctrl_d_fine_therm1 ctrl_d_fine_therm0 ctrl_d_fine_bin5 ctrl_d_fine_bin4 ctrl_d_fine_bin3 ctrl_d_fine_bin2
+ ctrl_d_fine_bin1 ctrl_d_fine_bin0 ctrl_d_coarse5 ctrl_d_coarse4 ctrl_d_coarse3 ctrl_d_coarse2 ctrl_d_coarse1 ctrl_d_coarse0] ctrl_logic
actrl_coarse0 [ctrl_d_coarse0] [drv_coarse0] ctrl_out
actrl_coarse1 [ctrl_d_coarse1] [drv_coarse1] ctrl_out
actrl_coarse2 [ctrl_d_coarse2] [drv_coarse2] ctrl_out
actrl_coarse3 [ctrl_d_coarse3] [drv_coarse3] ctrl_out
actrl_coarse4 [ctrl_d_coarse4] [drv_coarse4] ctrl_out
actrl_coarse5 [ctrl_d_coarse5] [drv_coarse5] ctrl_out
actrl_fine_bin0 [ctrl_d_fine_bin0] [drv_fine_bin0] ctrl_out
actrl_fine_bin1 [ctrl_d_fine_bin1] [drv_fine_bin1] ctrl_out
actrl_fine_bin2 [ctrl_d_fine_bin2] [drv_fine_bin2] ctrl_out
actrl_fine_bin3 [ctrl_d_fine_bin3] [drv_fine_bin3] ctrl_out
actrl_fine_bin4 [ctrl_d_fine_bin4] [drv_fine_bin4] ctrl_out
actrl_fine_bin5 [ctrl_d_fine_bin5] [drv_fine_bin5] ctrl_out
actrl_fine_therm0 [ctrl_d_fine_therm0] [drv_fine_therm0] ctrl_out
actrl_fine_therm1 [ctrl_d_fine_therm1] [drv_fine_therm1] ctrl_out
actrl_fine_therm2 [ctrl_d_fine_therm2] [drv_fine_therm2] ctrl_out
actrl_fine_therm3 [ctrl_d_fine_therm3] [drv_fine_therm3] ctrl_out
actrl_fine_therm4 [ctrl_d_fine_therm4] [drv_fine_therm4] ctrl_out
actrl_fine_therm5 [ctrl_d_fine_therm5] [drv_fine_therm5] ctrl_out
actrl_fine_therm6 [ctrl_d_fine_therm6] [drv_fine_therm6] ctrl_out
actrl_fine_therm7 [ctrl_d_fine_therm7] [drv_fine_therm7] ctrl_out
actrl_fine_therm8 [ctrl_d_fine_therm8] [drv_fine_therm8] ctrl_out
actrl_fine_therm9 [ctrl_d_fine_therm9] [drv_fine_therm9] ctrl_out
actrl_fine_therm10 [ctrl_d_fine_therm10] [drv_fine_therm10] ctrl_out
actrl_fine_therm11 [ctrl_d_fine_therm11] [drv_fine_therm11] ctrl_out
actrl_fine_therm12 [ctrl_d_fine_therm12] [drv_fine_therm12] ctrl_out
actrl_fine_therm13 [ctrl_d_fine_therm13] [drv_fine_therm13] ctrl_out
actrl_fine_therm14 [ctrl_d_fine_therm14] [drv_fine_therm14] ctrl_out
actrl_frac0 [ctrl_d_frac0] [drv_frac0] ctrl_out
actrl_frac1 [ctrl_d_frac1] [drv_frac1] ctrl_out
actrl_frac2 [ctrl_d_frac2] [drv_frac2] ctrl_out
actrl_frac3 [ctrl_d_frac3] [drv_frac3] ctrl_out
actrl_frac4 [ctrl_d_frac4] [drv_frac4] ctrl_out
actrl_frac5 [ctrl_d_frac5] [drv_frac5] ctrl_out
actrl_frac6 [ctrl_d_frac6] [drv_frac6] ctrl_out
actrl_frac7 [ctrl_d_frac7] [drv_frac7] ctrl_out
actrl_frac8 [ctrl_d_frac8] [drv_frac8] ctrl_out
actrl_frac9 [ctrl_d_frac9] [drv_frac9] ctrl_out
actrl_frac10 [ctrl_d_frac10] [drv_frac10] ctrl_out
actrl_frac11 [ctrl_d_frac11] [drv_frac11] ctrl_out
actrl_frac12 [ctrl_d_frac12] [drv_frac12] ctrl_out
actrl_frac13 [ctrl_d_frac13] [drv_frac13] ctrl_out
actrl_frac14 [ctrl_d_frac14] [drv_frac14] ctrl_out
actrl_prop0 [ctrl_d_prop0] [drv_prop0] ctrl_out
actrl_prop1 [ctrl_d_prop1] [drv_prop1] ctrl_out
actrl_prop2 [ctrl_d_prop2] [drv_prop2] ctrl_out
actrl_prop3 [ctrl_d_prop3] [drv_prop3] ctrl_out
actrl_prop4 [ctrl_d_prop4] [drv_prop4] ctrl_out
actrl_prop5 [ctrl_d_prop5] [drv_prop5] ctrl_out
actrl_prop6 [ctrl_d_prop6] [drv_prop6] ctrl_out
actrl_prop7 [ctrl_d_prop7] [drv_prop7] ctrl_out
actrl_prop8 [ctrl_d_prop8] [drv_prop8] ctrl_out
actrl_prop9 [ctrl_d_prop9] [drv_prop9] ctrl_out
actrl_prop10 [ctrl_d_prop10] [drv_prop10] ctrl_out
actrl_prop11 [ctrl_d_prop11] [drv_prop11] ctrl_out
actrl_prop12 [ctrl_d_prop12] [drv_prop12] ctrl_out
actrl_prop13 [ctrl_d_prop13] [drv_prop13] ctrl_out
actrl_prop14 [ctrl_d_prop14] [drv_prop14] ctrl_out
actrl_prop15 [ctrl_d_prop15] [drv_prop15] ctrl_out
actrl_prop16 [ctrl_d_prop16] [drv_prop16] ctrl_out
actrl_prop17 [ctrl_d_prop17] [drv_prop17] ctrl_out
actrl_prop18 [ctrl_d_prop18] [drv_prop18] ctrl_out
actrl_prop19 [ctrl_d_prop19] [drv_prop19] ctrl_out
actrl_prop20 [ctrl_d_prop20] [drv_prop20] ctrl_out
actrl_prop21 [ctrl_d_prop21] [drv_prop21] ctrl_out
actrl_prop22 [ctrl_d_prop22] [drv_prop22] ctrl_out
actrl_prop23 [ctrl_d_prop23] [drv_prop23] ctrl_out
actrl_prop24 [ctrl_d_prop24] [drv_prop24] ctrl_out
actrl_prop25 [ctrl_d_prop25] [drv_prop25] ctrl_out
actrl_prop26 [ctrl_d_prop26] [drv_prop26] ctrl_out
actrl_prop27 [ctrl_d_prop27] [drv_prop27] ctrl_out
actrl_prop28 [ctrl_d_prop28] [drv_prop28] ctrl_out
actrl_prop29 [ctrl_d_prop29] [drv_prop29] ctrl_out
actrl_prop30 [ctrl_d_prop30] [drv_prop30] ctrl_out
actrl_prop31 [ctrl_d_prop31] [drv_prop31] ctrl_out
actrl_prop32 [ctrl_d_prop32] [drv_prop32] ctrl_out
actrl_prop33 [ctrl_d_prop33] [drv_prop33] ctrl_out
actrl_prop34 [ctrl_d_prop34] [drv_prop34] ctrl_out
actrl_prop35 [ctrl_d_prop35] [drv_prop35] ctrl_out
actrl_prop36 [ctrl_d_prop36] [drv_prop36] ctrl_out
actrl_prop37 [ctrl_d_prop37] [drv_prop37] ctrl_out
actrl_prop38 [ctrl_d_prop38] [drv_prop38] ctrl_out
actrl_prop39 [ctrl_d_prop39] [drv_prop39] ctrl_out
actrl_prop40 [ctrl_d_prop40] [drv_prop40] ctrl_out
actrl_prop41 [ctrl_d_prop41] [drv_prop41] ctrl_out
actrl_prop42 [ctrl_d_prop42] [drv_prop42] ctrl_out
actrl_prop43 [ctrl_d_prop43] [drv_prop43] ctrl_out
actrl_prop44 [ctrl_d_prop44] [drv_prop44] ctrl_out
actrl_prop45 [ctrl_d_prop45] [drv_prop45] ctrl_out
actrl_prop46 [ctrl_d_prop46] [drv_prop46] ctrl_out
actrl_prop47 [ctrl_d_prop47] [drv_prop47] ctrl_out
actrl_prop48 [ctrl_d_prop48] [drv_prop48] ctrl_out
actrl_prop49 [ctrl_d_prop49] [drv_prop49] ctrl_out
actrl_prop50 [ctrl_d_prop50] [drv_prop50] ctrl_out
actrl_prop51 [ctrl_d_prop51] [drv_prop51] ctrl_out
actrl_prop52 [ctrl_d_prop52] [drv_prop52] ctrl_out
actrl_prop53 [ctrl_d_prop53] [drv_prop53] ctrl_out
actrl_prop54 [ctrl_d_prop54] [drv_prop54] ctrl_out
actrl_prop55 [ctrl_d_prop55] [drv_prop55] ctrl_out
actrl_prop56 [ctrl_d_prop56] [drv_prop56] ctrl_out
actrl_prop57 [ctrl_d_prop57] [drv_prop57] ctrl_out
actrl_prop58 [ctrl_d_prop58] [drv_prop58] ctrl_out
actrl_prop59 [ctrl_d_prop59] [drv_prop59] ctrl_out
actrl_prop60 [ctrl_d_prop60] [drv_prop60] ctrl_out
actrl_prop61 [ctrl_d_prop61] [drv_prop61] ctrl_out
actrl_prop62 [ctrl_d_prop62] [drv_prop62] ctrl_out
actrl_prop63 [ctrl_d_prop63] [drv_prop63] ctrl_out
actrl_prop64 [ctrl_d_prop64] [drv_prop64] ctrl_out
actrl_prop65 [ctrl_d_prop65] [drv_prop65] ctrl_out
actrl_prop66 [ctrl_d_prop66] [drv_prop66] ctrl_out
actrl_prop67 [ctrl_d_prop67] [drv_prop67] ctrl_out
actrl_prop68 [ctrl_d_prop68] [drv_prop68] ctrl_out
actrl_prop69 [ctrl_d_prop69] [drv_prop69] ctrl_out
actrl_prop70 [ctrl_d_prop70] [drv_prop70] ctrl_out
actrl_prop71 [ctrl_d_prop71] [drv_prop71] ctrl_out
actrl_prop72 [ctrl_d_prop72] [drv_prop72] ctrl_out
actrl_prop73 [ctrl_d_prop73] [drv_prop73] ctrl_out
actrl_prop74 [ctrl_d_prop74] [drv_prop74] ctrl_out
actrl_prop75 [ctrl_d_prop75] [drv_prop75] ctrl_out
actrl_prop76 [ctrl_d_prop76] [drv_prop76] ctrl_out
actrl_prop77 [ctrl_d_prop77] [drv_prop77] ctrl_out
actrl_prop78 [ctrl_d_prop78] [drv_prop78] ctrl_out
actrl_prop79 [ctrl_d_prop79] [drv_prop79] ctrl_out
actrl_prop80 [ctrl_d_prop80] [drv_prop80] ctrl_out
actrl_prop81 [ctrl_d_prop81] [drv_prop81] ctrl_out
actrl_prop82 [ctrl_d_prop82] [drv_prop82] ctrl_out
actrl_prop83 [ctrl_d_prop83] [drv_prop83] ctrl_out
actrl_prop84 [ctrl_d_prop84] [drv_prop84] ctrl_out
actrl_prop85 [ctrl_d_prop85] [drv_prop85] ctrl_out
actrl_prop86 [ctrl_d_prop86] [drv_prop86] ctrl_out
actrl_prop87 [ctrl_d_prop87] [drv_prop87] ctrl_out
actrl_prop88 [ctrl_d_prop88] [drv_prop88] ctrl_out
actrl_prop89 [ctrl_d_prop89] [drv_prop89] ctrl_out
actrl_prop90 [ctrl_d_prop90] [drv_prop90] ctrl_out
actrl_prop91 [ctrl_d_prop91] [drv_prop91] ctrl_out
actrl_prop92 [ctrl_d_prop92] [drv_prop92] ctrl_out
actrl_prop93 [ctrl_d_prop93] [drv_prop93] ctrl_out
actrl_prop94 [ctrl_d_prop94] [drv_prop94] ctrl_out
actrl_prop95 [ctrl_d_prop95] [drv_prop95] ctrl_out
actrl_narrow [ctrl_d_narrow] [drv_narrow] ctrl_out

.control
set num_threads=1
tran 0.5n 1010n 0 200p
* half is set in the analysis plot, so it is set again in the plot that linearize makes
let half = vdd_level / 2

* clock to buffered code at the gear shift (edge 41)
meas tran code_delay trig v(clk_b) val=$&half rise=42 targ v(narrow) val=$&half rise=1
let code_delay_ps = code_delay * 1e12
echo code_delay_ps = $&code_delay_ps

linearize
let half = vdd_level / 2
let cycles = 100

* decode the buffered codes
let fine_code = 0 * time
let weight = 1
let k = 0
repeat 6
  let fine_code = fine_code + weight * (v(fine_bin$&k) gt half)
  let weight = 2 * weight
  let k = k + 1
end
let bubbles = 0 * time
let below = 1 + 0 * time
let k = 0
repeat 15
  let unit = v(fine_therm$&k) gt half
  let fine_code = fine_code + 64 * unit
  let bubbles = bubbles + unit * (1 - below)
  let below = unit
  let k = k + 1
end
let frac_count = 0 * time
let below = 1 + 0 * time
let k = 0
repeat 15
  let unit = v(frac$&k) gt half
  let frac_count = frac_count + unit
  let bubbles = bubbles + unit * (1 - below)
  let below = unit
  let k = k + 1
end
let prop_count = 0 * time
let below = 1 + 0 * time
let k = 0
repeat 96
  let unit = v(prop$&k) gt half
  let prop_count = prop_count + unit
  let bubbles = bubbles + unit * (1 - below)
  let below = unit
  let k = k + 1
end
let coarse_code = 0 * time
let weight = 1
let k = 0
repeat 6
  let coarse_code = coarse_code + weight * (v(coarse$&k) gt half)
  let weight = 2 * weight
  let k = k + 1
end
let gear_flag = v(narrow) gt half
let decision = v(early_b) gt half

* reference model, one update per rising edge
* edge n is at 2 + 10n ns, early is read 2 ns before it and the codes 5 ns after
* .csparam values carry rounding errors of about 1e-9, so every setting is rounded first
let integ = floor(integ_start + 0.5)
let kp_wide = floor(kp_wide + 0.5)
let kp_narrow = floor(kp_narrow + 0.5)
let ki_wide = floor(ki_wide + 0.5)
let ki_narrow = floor(ki_narrow + 0.5)
let wide_cycles = floor(wide_cycles + 0.5)
let coarse_start = floor(coarse_start + 0.5)
let narrow_start = floor(narrow_start + 0.5)
let kp_prop = kp_narrow
if kp_prop gt 48
  let kp_prop = 48
end
let elapsed = 0
let gear = narrow_start
let fine_ref = floor(integ / 16384)
let frac_ref = floor(integ / 1024) - 16 * fine_ref
let prop_ref = 48
let errors = 0
let sign_errors = 0
let wide_updates = 0
let narrow_updates = 0
let early_decisions = 0
let wide_flip_step = 0
let prop_high = 0
let prop_low = 96
let bubble_count = 0
let n = 0
while n le cycles
  if n gt 0
    let early_now = decision[20 * n]
    let early_decisions = early_decisions + early_now
    let narrow_now = gear
    if elapsed ge wide_cycles
      let narrow_now = 1
    end
    let ki = ki_wide
    if narrow_now
      let ki = ki_narrow
    end
    if early_now
      let integ = integ - ki
      if integ lt 0
        let integ = 0
      end
    else
      let integ = integ + ki
      if integ gt 16777215
        let integ = 16777215
      end
    end
    let level = floor(integ / 16384)
    let frac_ref = floor(integ / 1024) - 16 * level
    if narrow_now
      let fine_ref = level
      let prop_ref = 48 + kp_prop
      if early_now
        let prop_ref = 48 - kp_prop
      end
      let narrow_updates = narrow_updates + 1
    else
      let fine_ref = level + kp_wide
      if fine_ref gt 1023
        let fine_ref = 1023
      end
      if early_now
        let fine_ref = level - kp_wide
        if fine_ref lt 0
          let fine_ref = 0
        end
      end
      let prop_ref = 48
      let elapsed = elapsed + 1
      let wide_updates = wide_updates + 1
    end
    let shift_cycle = narrow_now * (1 - gear)
    let gear = narrow_now
  end

  let index = 14 + 20 * n
  let fine_now = fine_code[index]
  let frac_now = frac_count[index]
  let prop_now = prop_count[index]
  let errors = errors + (fine_now ne fine_ref) + (frac_now ne frac_ref) + (prop_now ne prop_ref)
  let errors = errors + (gear_flag[index] ne gear) + (coarse_code[index] ne coarse_start)
  let bubble_count = bubble_count + bubbles[index]

  * sign of each move, independent of the reference model
  if n gt 0
    let step = fine_now - fine_code[index - 20]
    if gear
      * the proportional part leaves the fine bank at the gear shift, so that move is not checked
      let position = 16 * (fine_now - fine_code[index - 20]) + frac_now - frac_count[index - 20]
      if shift_cycle
        let position = 0
      end
      if prop_now gt prop_high
        let prop_high = prop_now
      end
      if prop_now lt prop_low
        let prop_low = prop_now
      end
      if early_now
        let sign_errors = sign_errors + (prop_now ge 48) + (position gt 0)
      else
        let sign_errors = sign_errors + (prop_now le 48) + (position lt 0)
      end
    else
      if abs(step) gt wide_flip_step
        let wide_flip_step = abs(step)
      end
      if early_now
        let sign_errors = sign_errors + (step gt 0)
      else
        let sign_errors = sign_errors + (step lt 0)
      end
    end
  end
  let n = n + 1
end

let errors = errors + bubble_count
echo errors = $&errors
echo sign_errors = $&sign_errors
echo bubbles = $&bubble_count
echo wide_updates = $&wide_updates
echo narrow_updates = $&narrow_updates
echo early_decisions = $&early_decisions
echo wide_flip_step = $&wide_flip_step
echo prop_high = $&prop_high
echo prop_low = $&prop_low
.endc
.end
