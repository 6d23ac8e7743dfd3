bias outputs into diode loads, started from en and from a supply ramp

.param vstart={vdd} tramp=1n ten=200n tren=1n
.option method=trap

vsup vdd_source 0 pwl(0 {vstart} 1u {vstart} {1u+tramp} {vdd})
rsup vdd_source vdd 0.1
ven en_source 0 pwl(0 0 {ten} 0 {ten+tren} {vdd})
ren en_source en 1k

xdut vdd 0 en ibias_dco ibias_buf0 ibias_buf1 ibias_cml0 ibias_cml1 bias

* dco core diode, 200 ua near vdd - 0.6 v
vdco ibias_dco dco_load 0
xdco dco_load dco_load vdd vdd sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* local mirror diodes, 115 ua near 0.55 v
vbuf0 ibias_buf0 buf0_load 0
xbuf0 buf0_load buf0_load 0 0 sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vbuf1 ibias_buf1 buf1_load 0
xbuf1 buf1_load buf1_load 0 0 sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vcml0 ibias_cml0 cml0_load 0
xcml0 cml0_load cml0_load 0 0 sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vcml1 ibias_cml1 cml1_load 0
xcml1 cml1_load cml1_load 0 0 sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1

* start from en
tran 1n 3u 0 1n
meas tran dco_off avg i(vdco) from=100n to=190n
meas tran buf_off avg i(vbuf0) from=100n to=190n
meas tran dco_final avg i(vdco) from=2.5u to=3u
meas tran buf0 avg i(vbuf0) from=2.5u to=3u
meas tran buf1 avg i(vbuf1) from=2.5u to=3u
meas tran cml0 avg i(vcml0) from=2.5u to=3u
meas tran cml1 avg i(vcml1) from=2.5u to=3u
meas tran supply avg i(vsup) from=2.5u to=3u
meas tran supply_off avg i(vsup) from=100n to=190n
let target = 0.9 * dco_final
let hv = v(vdd)[0] / 2
meas tran t_start trig v(en) val=$&hv rise=1 targ i(vdco) val=$&target fall=1
let target_cml = 0.9 * buf0
meas tran t_start_cml trig v(en) val=$&hv rise=1 targ i(vbuf0) val=$&target_cml rise=1
let i_dco_ua = -1e6 * dco_final
let i_buf0_ua = 1e6 * buf0
let i_buf1_ua = 1e6 * buf1
let i_cml0_ua = 1e6 * cml0
let i_cml1_ua = 1e6 * cml1
let i_off_ua = 1e6 * max(abs(dco_off), abs(buf_off))
let i_supply_ua = -1e6 * (supply - dco_final)
let i_supply_off_ua = -1e6 * supply_off
let t_start_en_ns = 1e9 * t_start
let t_start_cml_en_ns = 1e9 * t_start_cml
let v_dco = v(ibias_dco)[length(v(ibias_dco)) - 1]
let v_buf0 = v(ibias_buf0)[length(v(ibias_buf0)) - 1]
echo "i_dco_ua = $&i_dco_ua"
echo "i_buf0_ua = $&i_buf0_ua"
echo "i_buf1_ua = $&i_buf1_ua"
echo "i_cml0_ua = $&i_cml0_ua"
echo "i_cml1_ua = $&i_cml1_ua"
echo "v_dco_pin = $&v_dco"
echo "v_buf0_pin = $&v_buf0"
echo "i_supply_ua = $&i_supply_ua"
echo "i_off_ua = $&i_off_ua"
echo "i_supply_off_ua = $&i_supply_off_ua"
echo "t_start_en_ns = $&t_start_en_ns"
echo "t_start_cml_en_ns = $&t_start_cml_en_ns"

* start from a 50 us supply ramp with en tied to the supply
alterparam vstart = 0
alterparam tramp = 50u
alterparam ten = 1u
alterparam tren = 50u
reset
tran 10n 60u 0 20n
meas tran dco_ramp avg i(vdco) from=58u to=60u
let target = 0.9 * dco_ramp
let supply90 = 0.9 * v(vdd)[length(v(vdd)) - 1]
meas tran t_supply when v(vdd)=$&supply90 rise=1
meas tran t_current when i(vdco)=$&target fall=1
meas tran buf_ramp avg i(vbuf0) from=58u to=60u
let target_cml = 0.9 * buf_ramp
meas tran t_current_cml when i(vbuf0)=$&target_cml rise=1
let i_dco_ramp_ua = -1e6 * dco_ramp
let i_buf0_ramp_ua = 1e6 * buf_ramp
let t_start_ramp_us = 1e6 * (t_current - t_supply)
let t_start_cml_ramp_us = 1e6 * (t_current_cml - t_supply)
echo "i_dco_ramp_ua = $&i_dco_ramp_ua"
echo "i_buf0_ramp_ua = $&i_buf0_ramp_ua"
echo "t_start_ramp_us = $&t_start_ramp_us"
echo "t_start_cml_ramp_us = $&t_start_cml_ramp_us"
.endc

.end
