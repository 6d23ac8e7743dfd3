adc_clock_driver from complementary 400 MHz flop outputs into the ADC clock input

.param late=0 skew=0 t0=0.5n half=1.25n
.option method=trap

vsup vdd_source 0 {vdd}
rsup vdd_source vdd 0.1

* q and q_n with 50 ps edges through 500 ohm; late delays every rising edge, skew delays all of q_n
vq q_source 0 pulse(0 {vdd} {t0+late} 50p 50p {half-50p-late} {2*half})
vqn qn_source 0 pulse({vdd} 0 {t0+skew} 50p 50p {half-50p+late} {2*half})
rq q_source in_p 500
rqn qn_source in_n 500

xdut in_p in_n adc_clk vdd 0 adc_clock_driver

* adc clock input and its wire
xadc adc_internal adc_clk vdd 0 sg13g2_buf_8
cwire adc_clk 0 100f

.control
set num_threads=1
set names = ( nominal flop_mismatch input_skew ratio32 )
set count = 1
foreach case 0 1 2 3
  if $case eq 1
    alterparam late = 10p
  end
  if $case eq 2
    alterparam late = 0
    alterparam skew = 20p
  end
  set stop = 25n
  if $case eq 3
    alterparam skew = 0
    alterparam half = 5n
    set stop = 80n
  end
  reset
  tran 10p $stop 0 5p
  let hv = v(vdd)[0] / 2
  meas tran t_rise when v(adc_clk)=$&hv rise=6
  meas tran t_fall when v(adc_clk)=$&hv fall=6
  meas tran t_next when v(adc_clk)=$&hv rise=7
  meas tran t_in_rise when v(in_p)=$&hv rise=6
  meas tran t_in_fall when v(in_p)=$&hv fall=6
  meas tran t_in_next when v(in_p)=$&hv rise=7
  let duty = 100 * (t_fall - t_rise) / (t_next - t_rise)
  let duty_in = 100 * (t_in_fall - t_in_rise) / (t_in_next - t_in_rise)
  if $case eq 0
    echo "duty_pct = $&duty"
    meas tran i_avg avg i(vsup) from=5.5n to=20.5n
    let current = -1e6 * i_avg
    let delay_rise = 1e12 * (t_rise - t_in_rise)
    let delay_fall = 1e12 * (t_fall - t_in_fall)
    let lo = 0.1 * v(vdd)[0]
    let hi = 0.9 * v(vdd)[0]
    meas tran t_10_90 trig v(adc_clk) val=$&lo rise=6 targ v(adc_clk) val=$&hi rise=6
    meas tran t_90_10 trig v(adc_clk) val=$&hi fall=6 targ v(adc_clk) val=$&lo fall=6
    let rise = 1e12 * t_10_90
    let fall = 1e12 * t_90_10
    echo "delay_rise_ps = $&delay_rise"
    echo "delay_fall_ps = $&delay_fall"
    echo "rise_ps = $&rise"
    echo "fall_ps = $&fall"
    echo "i_supply_ua = $&current"
  else
    echo "duty_pct_$names[$count] = $&duty"
    echo "duty_in_pct_$names[$count] = $&duty_in"
  end
  let k = $count + 1
  set count = "$&k"
end
.endc

.end
