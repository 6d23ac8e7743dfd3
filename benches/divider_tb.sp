divider_tb dco_buffer into the divider at ratios 32, 8 and 9, fed by the bias block

.param freq=3.2g
.param bit5=1 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.include circuits/divider.spice

* tank-like drive through 50 ohm
vtank_p src_p 0 sin(0.55 0.45 {freq} 0 0 0)
vtank_n src_n 0 sin(0.55 0.45 {freq} 0 0 180)
rsource_p src_p tank_p 50
rsource_n src_n tank_n 50

* supplies ramp up from zero, because the operating point of the whole divider does not
* converge at the slow corner
vsupply_buffer vdd_buffer 0 pwl(0 0 1n {vdd})
vsupply_divider vdd_divider 0 pwl(0 0 1n {vdd})
vsupply_logic vdd_logic 0 pwl(0 0 1n {vdd})
xhigh high vdd_logic 0 sg13g2_tiehi
rhalf_top vdd_logic half 10k
rhalf_bottom half 0 10k

* bias block on a supply of its own, with the dco core's diode and the adc path's mirror diodes
* on the outputs that this bench does not use
vsupply_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 vdd_bias ibias_dco ibias_buffer ibias_adc_buffer ibias_divider ibias_adc_divider bias
xdco_diode ibias_dco ibias_dco vdd_bias vdd_bias sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xadc_buffer_diode ibias_adc_buffer ibias_adc_buffer 0 0 sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xadc_divider_diode ibias_adc_divider ibias_adc_divider 0 0 sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ratio word through kit buffers, load held high
vword5 word5 0 {bit5*vdd}
vword4 word4 0 {bit4*vdd}
vword3 word3 0 {bit3*vdd}
vword2 word2 0 {bit2*vdd}
vword1 word1 0 {bit1*vdd}
vword0 word0 0 {bit0*vdd}
xdrive5 s5 word5 vdd_logic 0 sg13g2_buf_1
xdrive4 s4 word4 vdd_logic 0 sg13g2_buf_1
xdrive3 s3 word3 vdd_logic 0 sg13g2_buf_1
xdrive2 s2 word2 vdd_logic 0 sg13g2_buf_1
xdrive1 s1 word1 vdd_logic 0 sg13g2_buf_1
xdrive0 s0 word0 vdd_logic 0 sg13g2_buf_1

xbuffer tank_p tank_n clk_p clk_n ibias_buffer vdd_buffer 0 dco_buffer
xdivider clk_p clk_n s5 s4 s3 s2 s1 s0 high out_p out_n ibias_divider vdd_divider 0 divider

* detector inputs
xload_p detector_p out_p vdd_logic 0 sg13g2_inv_1
xload_n detector_n out_n vdd_logic 0 sg13g2_inv_1

.option method=trap
.control
set num_threads=1

* ratio 32
tran 6p 44n 0 6p
let period_in = 1/3.2e9
meas tran a1 when v(out_p)=v(half) rise=1 td=12n
meas tran a2 when v(out_p)=v(half) rise=2 td=12n
meas tran a3 when v(out_p)=v(half) rise=3 td=12n
let count_32 = (a3-a1)/(2*period_in)
let count_32_first = (a2-a1)/period_in
let count_32_second = (a3-a2)/period_in
meas tran f2 when v(out_p)=v(half) fall=1 td=$&a2
let duty_32_pct = 100*(f2-a2)/(a3-a2)
print count_32 count_32_first count_32_second duty_32_pct

* delay, traced back from the toggle clock through each stage to the tank edge
let window = a3 - 1.5n
meas tran m1 when v(xdivider.modulus1)=v(half) rise=1 td=$&window
let window = m1 - 500p
meas tran c1 when v(xdivider.clock1)=v(half) rise=1 td=$&window
let window = c1 - 500p
meas tran q1 when v(xdivider.first_p)=v(xdivider.first_n) rise=1 td=$&window
let window = q1 - 250p
meas tran e1 when v(tank_p)=v(tank_n) fall=1 td=$&window
meas tran o1 when v(out_p)=v(half) cross=1 td=$&m1
let delay_ps = (o1-e1)*1e12
print delay_ps

meas tran i_buffer avg i(vsupply_buffer) from=$&a1 to=$&a3
meas tran i_divider avg i(vsupply_divider) from=$&a1 to=$&a3
let current_buffer_ma = -1000*i_buffer
let current_divider_32_ma = -1000*i_divider
print current_buffer_ma current_divider_32_ma

* ratio 8
alterparam bit5=0
alterparam bit3=1
reset
tran 6p 24n 0 6p
let period_in = 1/3.2e9
meas tran b1 when v(out_p)=v(half) rise=1 td=10n
meas tran b2 when v(out_p)=v(half) rise=2 td=10n
meas tran b3 when v(out_p)=v(half) rise=3 td=10n
meas tran b4 when v(out_p)=v(half) rise=4 td=10n
let count_8 = (b4-b1)/(3*period_in)
let count_8_first = (b2-b1)/period_in
let count_8_second = (b3-b2)/period_in
let count_8_third = (b4-b3)/period_in
meas tran g2 when v(out_p)=v(half) fall=1 td=$&b2
let duty_8_pct = 100*(g2-b2)/(b3-b2)
meas tran k1 when v(out_p)=v(out_n) rise=1 td=$&b1
meas tran k2 when v(out_p)=v(out_n) fall=1 td=$&k1
meas tran k3 when v(out_p)=v(out_n) rise=1 td=$&k2
let duty_diff_8_pct = 100*(k2-k1)/(k3-k1)
meas tran i_divider avg i(vsupply_divider) from=$&b1 to=$&b4
let current_divider_8_ma = -1000*i_divider
print count_8 count_8_first count_8_second count_8_third duty_8_pct duty_diff_8_pct current_divider_8_ma

* ratio 9
alterparam bit0=1
reset
tran 6p 24n 0 6p
let period_in = 1/3.2e9
meas tran n1 when v(out_p)=v(half) rise=1 td=10n
meas tran n2 when v(out_p)=v(half) rise=2 td=10n
meas tran n3 when v(out_p)=v(half) rise=3 td=10n
meas tran n4 when v(out_p)=v(half) rise=4 td=10n
let count_9 = (n4-n1)/(3*period_in)
let count_9_first = (n2-n1)/period_in
let count_9_second = (n3-n2)/period_in
let count_9_third = (n4-n3)/period_in
meas tran h2 when v(out_p)=v(half) fall=1 td=$&n2
let duty_9_pct = 100*(h2-n2)/(n3-n2)
print count_9 count_9_first count_9_second count_9_third duty_9_pct
.endc
.end
