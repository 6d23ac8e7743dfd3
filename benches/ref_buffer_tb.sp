ref_buffer from a 100 MHz sine into the detector's clock

.option method=trap

vsup vdd_source 0 {vdd}
rsup vdd_source vdd 0.1

* 0.8 vpp sine from a 50 ohm source
vref ref_source 0 sin(0 0.4 100meg) ac 1
rref ref_source ref_in 50

xdut ref_in ref_clk vdd 0 ref_buffer

* loads: the detector and one logic buffer
vdp data_p 0 {vdd}
vdn data_n 0 0
xdetector ref_clk data_p data_n early vdd 0 bbpd
xearly early_buffered early vdd 0 sg13g2_buf_1
xlogic ref_clk_buffered ref_clk vdd 0 sg13g2_buf_1

.control
set num_threads=1
tran 10p 100n 0 4p
let hv = v(vdd)[0] / 2
let trip = v(xdut.gate)[0]
meas tran t_pin when v(ref_in)=0 rise=6
meas tran t_clock when v(ref_clk)=$&hv rise=6
meas tran t_clock_fall when v(ref_clk)=$&hv fall=7
meas tran t_clock_next when v(ref_clk)=$&hv rise=7
let slope_stage1 = deriv(v(xdut.stage1))
let slope_input = deriv(v(xdut.gate))
meas tran slope_at_trip find slope_stage1 when v(xdut.stage1)=$&trip fall=6
meas tran slope_in find slope_input when v(xdut.gate)=$&trip rise=6
let lo = 0.1 * v(vdd)[0]
let hi = 0.9 * v(vdd)[0]
meas tran t_rise trig v(ref_clk) val=$&lo rise=6 targ v(ref_clk) val=$&hi rise=6
meas tran t_fall trig v(ref_clk) val=$&hi fall=6 targ v(ref_clk) val=$&lo fall=6
meas tran i_avg avg i(vsup) from=50n to=90n
let delay = 1e12 * (t_clock - t_pin)
let duty = 100 * (t_clock_fall - t_clock) / (t_clock_next - t_clock)
let slope = -1e-12 * slope_at_trip
let slope_gate = 1e-12 * slope_in
let rise = 1e12 * t_rise
let fall = 1e12 * t_fall
let current = -1e6 * i_avg
echo "trip_v = $&trip"
echo "delay_ps = $&delay"
echo "duty_pct = $&duty"
echo "slope_v_per_ps = $&slope"
echo "slope_gate_v_per_ps = $&slope_gate"
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "i_supply_ua = $&current"

* Added jitter estimate. The operating point is the self-biased trip point, so the noise at stage1
* there, divided by the slope at stage1, estimates the rms timing noise of one edge.
set slope_text = "$&slope"
noise v(xdut.stage1) vref dec 20 10k 20g
setplot noise2
let jitter = 1e3 * onoise_total / $slope_text
let noise_uv = 1e6 * onoise_total
echo "noise_stage1_uv = $&noise_uv"
echo "jitter_est_fs = $&jitter"
.endc

.end
