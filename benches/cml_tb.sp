cml_tb dco_buffer into cml_cell23 dividing by 2 and 3, fed by the bias block

.param freq=3.2g

* tank-like drive through 50 ohm
vtank_p src_p 0 sin(0.55 0.45 {freq} 0 0 0)
vtank_n src_n 0 sin(0.55 0.45 {freq} 0 0 180)
rsource_p src_p tank_p 50
rsource_n src_n tank_n 50

vsupply_buffer vdd_buffer 0 {vdd}
vsupply_cell vdd_cell 0 {vdd}
vsupply_logic vdd_logic 0 {vdd}

* bias block on a supply of its own, with the dco core's diode on its dco output
vsupply_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 vdd_bias ibias_dco ibias_buffer2 ibias_buffer3 ibias_two ibias_three bias
xdco_diode ibias_dco ibias_dco vdd_bias vdd_bias sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xhigh high vdd_logic 0 sg13g2_tiehi
xlow low vdd_logic 0 sg13g2_tielo
rhalf_top vdd_logic half 10k
rhalf_bottom half 0 10k

* one chain dividing by 2 (p low) and one by 3 (p high)
xbuffer_two tank_p tank_n clk2_p clk2_n ibias_buffer2 vdd_buffer 0 dco_buffer
xtwo clk2_p clk2_n high low out2_p out2_n mod2 ibias_two vdd_cell 0 cml_cell23
xshift_two out2_p out2_n cmos2 vdd_logic 0 cml_to_cmos
xbuffer_three tank_p tank_n clk3_p clk3_n ibias_buffer3 vdd_buffer 0 dco_buffer
xthree clk3_p clk3_n high high out3_p out3_n mod3 ibias_three vdd_cell 0 cml_cell23
xshift_three out3_p out3_n cmos3 vdd_logic 0 cml_to_cmos

* tspc clock load of the second cell
xclock2 next2 cmos2 vdd_logic 0 sg13g2_inv_4
xclock3 next3 cmos3 vdd_logic 0 sg13g2_inv_4

.option method=trap
.control
set num_threads=1
* ngspice 45 can crash on a vector set before the circuit's first analysis, so an operating
* point comes first and the vectors of the sweep go back into the const plot as before
op
setplot const
let fmax = 0
let found = 1
foreach fghz 3.2 3.6 4.0 4.4 4.8 5.2 5.6 6.0
  let fhz = $fghz*1e9
  alterparam freq = $&fhz
  reset
  let period_in = 1e-9/$fghz
  let stop = 46*period_in
  let step = period_in/50
  tran $&step $&stop 0 $&step
  let start = 20*period_in
  meas tran out2_high max v(out2_p) from=$&start to=$&stop
  meas tran out2_low min v(out2_p) from=$&start to=$&stop
  meas tran out3_high max v(out3_p) from=$&start to=$&stop
  meas tran out3_low min v(out3_p) from=$&start to=$&stop
  meas tran cmos2_high max v(cmos2) from=$&start to=$&stop
  meas tran cmos2_low min v(cmos2) from=$&start to=$&stop
  meas tran cmos3_high max v(cmos3) from=$&start to=$&stop
  meas tran cmos3_low min v(cmos3) from=$&start to=$&stop
  let count_2 = 0
  let count_3 = 0
  let count_cmos_2 = 0
  let count_cmos_3 = 0
  * A stage that stopped switching is scored as a miss, because a crossing search on it would fail.
  * Both level shifters are checked, since a small divide-by-2 swing can still cross its mean.
  if out2_high-out2_low > 0.1 & out3_high-out3_low > 0.1 & cmos2_high-cmos2_low > 0.8 & cmos3_high-cmos3_low > 0.8
    * A stage that drops out inside the window has fewer than five edges, and a failed measure keeps
    * the value it had, so every edge time starts at zero and such a count scores as a miss.
    let ta1 = 0
    let ta2 = 0
    let tb1 = 0
    let tb2 = 0
    let tc1 = 0
    let tc2 = 0
    let td1 = 0
    let td2 = 0
    meas tran ta1 when v(out2_p)=v(out2_n) rise=1 td=$&start
    meas tran ta2 when v(out2_p)=v(out2_n) rise=5 td=$&start
    meas tran tb1 when v(out3_p)=v(out3_n) rise=1 td=$&start
    meas tran tb2 when v(out3_p)=v(out3_n) rise=5 td=$&start
    meas tran td1 when v(cmos2)=v(half) rise=1 td=$&start
    meas tran td2 when v(cmos2)=v(half) rise=5 td=$&start
    meas tran tc1 when v(cmos3)=v(half) rise=1 td=$&start
    meas tran tc2 when v(cmos3)=v(half) rise=5 td=$&start
    let count_2 = (ta2-ta1)/(4*period_in)
    let count_3 = (tb2-tb1)/(4*period_in)
    let count_cmos_2 = (td2-td1)/(4*period_in)
    let count_cmos_3 = (tc2-tc1)/(4*period_in)
  end
  if abs(count_2-2) < 0.02 & abs(count_3-3) < 0.02 & abs(count_cmos_2-2) < 0.02 & abs(count_cmos_3-3) < 0.02 & found = 1
    let fmax = $fghz
  else
    let found = 0
  end
  if $fghz = 3.2
    echo "count_2 = $&count_2"
    echo "count_3 = $&count_3"
    echo "count_cmos_2 = $&count_cmos_2"
    echo "count_cmos_3 = $&count_cmos_3"
    meas tran swing_high max v(out2_p) from=$&start to=$&stop
    meas tran swing_low min v(out2_p) from=$&start to=$&stop
    let swing_mv = 1000*(swing_high-swing_low)
    meas tran clock_high max v(clk2_p) from=$&start to=$&stop
    meas tran clock_low min v(clk2_p) from=$&start to=$&stop
    let clock_swing_mv = 1000*(clock_high-clock_low)
    meas tran i_buffer avg i(vsupply_buffer) from=$&start to=$&stop
    meas tran i_cell avg i(vsupply_cell) from=$&start to=$&stop
    meas tran i_shift avg i(vsupply_logic) from=$&start to=$&stop
    let buffer_ma = -500*i_buffer
    let cell_ma = -500*i_cell
    echo "swing_mv = $&swing_mv"
    echo "clock_swing_mv = $&clock_swing_mv"
    echo "buffer_ma = $&buffer_ma"
    echo "cell_ma = $&cell_ma"
  end
  if $fghz = 3.6
    echo "count_2_3g6 = $&count_2"
    echo "count_3_3g6 = $&count_3"
  end
end
echo "fmax_ghz = $&fmax"
.endc
.end
