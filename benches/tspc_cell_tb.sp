tspc_cell_tb highest clock at which tspc_cell23 divides by 2 and by 3 into a copy of itself, clocked through cml_to_cmos at the first cell's CML levels

.param freq=1.2g
.param reference=1
.param level_high=1.2 level_low=0.8 edge=30p

* reference: tank-like drive through 50 ohm, dco_buffer and cml_cell23 dividing by 2, fed by the
* bias block as in the divider, to take the first cell's output levels and edges at this corner
vtank_p src_p 0 sin(0.55 {0.45*reference} 3.2g 0 0 0)
vtank_n src_n 0 sin(0.55 {0.45*reference} 3.2g 0 0 180)
rsource_p src_p tank_p 50
rsource_n src_n tank_n 50
vsupply_reference vdd_reference 0 {vdd*reference}
xhigh_reference high_reference vdd_reference 0 sg13g2_tiehi
xlow_reference low_reference vdd_reference 0 sg13g2_tielo
xbias vdd_reference 0 vdd_reference ibias_dco ibias_buffer ibias_adc_buffer ibias_cml ibias_adc_cml bias
xdco_diode ibias_dco ibias_dco vdd_reference vdd_reference sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xadc_buffer_diode ibias_adc_buffer ibias_adc_buffer 0 0 sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xadc_cml_diode ibias_adc_cml ibias_adc_cml 0 0 sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbuffer tank_p tank_n clk_p clk_n ibias_buffer vdd_reference 0 dco_buffer
xfirst clk_p clk_n high_reference low_reference first_p first_n first_mod ibias_cml vdd_reference 0 cml_cell23
xshift_reference first_p first_n clock_reference vdd_reference 0 cml_to_cmos
xclock_reference next_reference clock_reference vdd_reference 0 sg13g2_inv_4

* cell under test: a differential source at the reference's levels and edges, one level shifter
* and cell for each modulus, each cell clocking a copy of itself as in the divider
vsupply vdd 0 {vdd}
vclock_p in_p 0 pulse({level_low} {level_high} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
vclock_n in_n 0 pulse({level_high} {level_low} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
vlow low 0 0
vhigh high 0 {vdd}

xshift_two in_p in_n clock_two vdd 0 cml_to_cmos
xtwo clock_two high low out_two mod_two low vdd 0 tspc_cell23
xtwo_load out_two low low next_two next_mod_two low vdd 0 tspc_cell23
xshift_three in_p in_n clock_three vdd 0 cml_to_cmos
xthree clock_three high high out_three mod_three low vdd 0 tspc_cell23
xthree_load out_three low low next_three next_mod_three low vdd 0 tspc_cell23

* mod_out goes to the first cell's 20u mod_in switch in the divider
xmod_load_two 0 mod_two 0 0 sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xmod_load_three 0 mod_three 0 0 sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u

.option method=trap
.control
set num_threads=1
let half = 0.5

* reference levels, over 16 output periods after 8 ns
tran 5p 20n 0 5p
meas tran first_high max v(first_p) from=8n to=20n
meas tran first_low min v(first_p) from=8n to=20n
let first_swing = first_high - first_low
let first_20 = first_low + 0.2*first_swing
let first_80 = first_low + 0.8*first_swing
meas tran rise_20 when v(first_p)=$&first_20 rise=1 td=10n
meas tran rise_80 when v(first_p)=$&first_80 rise=1 td=10n
meas tran fall_80 when v(first_p)=$&first_80 fall=1 td=10n
meas tran fall_20 when v(first_p)=$&first_20 fall=1 td=10n
let edge_ps = 1e12*((rise_80-rise_20) + (fall_20-fall_80))/2/0.6
let middle = v(vdd_reference)[0]/2
meas tran reference_rise1 when v(clock_reference)=$&middle rise=1 td=10n
meas tran reference_fall1 when v(clock_reference)=$&middle fall=1 td=$&reference_rise1
meas tran reference_rise2 when v(clock_reference)=$&middle rise=1 td=$&reference_fall1
meas tran reference_rise5 when v(clock_reference)=$&middle rise=4 td=$&reference_fall1
let reference_count = (reference_rise5-reference_rise1)/(4*2/3.2e9)*2
let reference_duty_pct = 100*(reference_fall1-reference_rise1)/(reference_rise2-reference_rise1)
let first_high_mv = 1000*first_high
let first_low_mv = 1000*first_low
print first_high_mv first_low_mv edge_ps reference_count reference_duty_pct
let edge_s = edge_ps*1e-12
alterparam level_high = $&first_high
alterparam level_low = $&first_low
alterparam edge = $&edge_s
alterparam reference = 0

* search: a coarse grid of 200 MHz from 1.2 GHz to the first failure, then 25 MHz steps above
* the last pass; every grid point below f_max has passed
echo "f_max search: 200 MHz grid from 1.2 to 4.4 GHz, then 25 MHz (resolution 25 MHz)"
setplot const
let f_pass = 0
let f_fail = 0
let fine = 0
let fghz = 1.2
let points = 0
let duty_at_pass = 0
let gap_at_pass = 0
let duty_at_bound = 0
let gap_at_bound = 0
while points < 24
  let fhz = fghz*1e9
  alterparam freq = $&fhz
  reset
  let period = 1/fhz
  let stop = 40*period
  let step = period/50
  tran $&step $&stop 0 $&step
  let start = 16*period
  let vhalf = v(vdd)[0]/2
  let two_first = 0
  let two_last = 0
  let three_first = 0
  let three_last = 0
  let clock_rise = 0
  let clock_fall = 0
  let clock_next = 0
  meas tran two_first when v(out_two)=$&vhalf rise=1 td=$&start
  meas tran two_last when v(out_two)=$&vhalf rise=5 td=$&start
  meas tran three_first when v(out_three)=$&vhalf rise=1 td=$&start
  meas tran three_last when v(out_three)=$&vhalf rise=3 td=$&start
  meas tran clock_rise when v(clock_three)=$&vhalf rise=1 td=$&start
  meas tran clock_fall when v(clock_three)=$&vhalf fall=1 td=$&clock_rise
  meas tran clock_next when v(clock_three)=$&vhalf rise=1 td=$&clock_fall
  let count_two = (two_last-two_first)/(4*period)
  let count_three = (three_last-three_first)/(2*period)
  let duty = 100*(clock_fall-clock_rise)/(clock_next-clock_rise)
  let gap = 1e12*abs((clock_next-clock_fall)-(clock_fall-clock_rise))
  let ok = abs(count_two-2) lt 0.02 and abs(count_three-3) lt 0.02
  echo "point $&fghz GHz: count $&count_two by 2, $&count_three by 3, clock duty $&duty %, phases differ by $&gap ps, pass $&ok"
  let points = points + 1
  if abs(fghz - 1.8) < 0.001
    let duty_at_bound = duty
    let gap_at_bound = gap
  end
  if ok
    let f_pass = fghz
    let duty_at_pass = duty
    let gap_at_pass = gap
  else
    let f_fail = fghz
  end
  if fine = 0
    if ok
      let fghz = fghz + 0.2
      if fghz > 4.41
        break
      end
    else
      if f_pass = 0
        break
      end
      let fine = 1
      let fghz = f_pass + 0.025
    end
  else
    if ok = 0
      break
    end
    let fghz = fghz + 0.025
    if fghz > f_fail - 0.001
      break
    end
  end
end
echo "f_max_ghz = $&f_pass"
echo "clock_duty_pct = $&duty_at_pass"
echo "clock_phase_gap_ps = $&gap_at_pass"
echo "clock at 1.8 GHz, the row's bound:"
echo "bound_clock_duty_pct = $&duty_at_bound"
echo "bound_clock_phase_gap_ps = $&gap_at_bound"
echo "search_points = $&points"
.endc
.end
