tspc_hold_tb stopped tspc_cell23 behind its clock gate, supply current while stopped and first counts after restart

.param clock_period=800p
.param restart=20n
.csparam restart={restart}
.csparam clock_period={clock_period}

* cell clock from a 1.25 GHz source through 50 ohm and a kit buffer, as clock2 is in adc_divider
vclock clock_source 0 pulse(0 {vdd} 0.2n 40p 40p {clock_period/2-40p} {clock_period})
rclock clock_source clock_in 50
xclock_buffer clock clock_in vdd 0 sg13g2_buf_4

vsupply vdd 0 {vdd}
vcell vdd_cell 0 {vdd}
xhigh high vdd 0 sg13g2_tiehi

* stage enable, low until restart, then through a kit buffer
vrun run_source 0 pwl(0 0 {restart} 0 {restart+50p} {vdd})
xrun_buffer run run_source vdd 0 sg13g2_buf_1
xidle idle run vdd 0 sg13g2_inv_1

* gate, clock driver and stop latch as in adc_divider
xgate gated clock run vdd 0 sg13g2_lgcp_1
xdrive cell_clock gated vdd 0 sg13g2_buf_8
xstop stop idle clock high vdd 0 sg13g2_dllrq_1

* divide by 3, mod_in and p high
xcell cell_clock high high out mod_out stop vdd_cell 0 tspc_cell23

* next stage loads: a clock gate, an extension gate and the output select
xnext_gate next_gate out high vdd 0 sg13g2_lgcp_1
xextension extension mod_out 0 vdd 0 sg13g2_or2_1
xselect selected 0 mod_out high vdd 0 sg13g2_mux2_1
cwire_clock cell_clock 0 5f

* The floating nodes start at half the supply, where a long stop would leave them undriven, so the
* run shows whether the stop holds them.
.ic v(xcell.q)={vdd/2} v(xcell.retimed_b)={vdd/2} v(xcell.modulus_b)={vdd/2}
+ v(xcell.toggle_x)={vdd/2} v(xcell.toggle_y)={vdd/2} v(xcell.retime_x)={vdd/2}
+ v(xcell.retime_y)={vdd/2} v(xcell.modulus_x)={vdd/2} v(xcell.modulus_y)={vdd/2}
.option method=trap
.tran 5p {restart+12*clock_period} 0 5p

.control
set num_threads=1
run
let half = v(vdd)[0]/2

* stopped
meas tran stopped_current avg i(vcell) from=15n to=19n
let stopped_current_na = -1e9 * stopped_current
meas tran q_stopped find v(xcell.q) at=19n
meas tran retimed_b_stopped find v(xcell.retimed_b) at=19n
meas tran modulus_b_stopped find v(xcell.modulus_b) at=19n
meas tran out_stopped find v(out) at=19n
print stopped_current_na q_stopped retimed_b_stopped modulus_b_stopped out_stopped

* restart
meas tran first_clock when v(cell_clock)=$&half rise=1 td=$&restart
meas tran out1 when v(out)=$&half rise=1 td=$&restart
meas tran out2 when v(out)=$&half rise=2 td=$&restart
meas tran out3 when v(out)=$&half rise=3 td=$&restart
let first_edge_clocks = (out1 - first_clock) / clock_period
let first_count = (out2 - out1) / clock_period
let second_count = (out3 - out2) / clock_period
print first_edge_clocks first_count second_count
.endc
.end
