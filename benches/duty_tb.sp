duty_tb ADC clock duty through dco_buffer, the ADC divider and adc_clock_driver at the ratio given

.param bit0={ratio-2*floor(ratio/2)}
.param bit1={floor(ratio/2)-2*floor(ratio/4)}
.param bit2={floor(ratio/4)-2*floor(ratio/8)}
.param bit3={floor(ratio/8)-2*floor(ratio/16)}
.param bit4={floor(ratio/16)-2*floor(ratio/32)}
.param bit5={floor(ratio/32)-2*floor(ratio/64)}
.param period={ratio/3.2g}
.param settle=4n
.csparam start={settle}
.csparam first_check={settle+period/2+1n}
.csparam span={period}
.csparam programmed={ratio}
.csparam target_pct={(ratio == 15 || ratio == 31) ? 50*(ratio+1)/ratio : 100*floor(ratio/2)/ratio}

* tank swing and bias block, written by the bench's command
.include adc_drive.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* ratio word through kit buffers, load held open
vword0 word0 0 {bit0*vdd}
vword1 word1 0 {bit1*vdd}
vword2 word2 0 {bit2*vdd}
vword3 word3 0 {bit3*vdd}
vword4 word4 0 {bit4*vdd}
vword5 word5 0 {bit5*vdd}
xdrive0 s0 word0 vdd 0 sg13g2_buf_1
xdrive1 s1 word1 vdd 0 sg13g2_buf_1
xdrive2 s2 word2 vdd 0 sg13g2_buf_1
xdrive3 s3 word3 vdd 0 sg13g2_buf_1
xdrive4 s4 word4 vdd 0 sg13g2_buf_1
xdrive5 s5 word5 vdd 0 sg13g2_buf_1
xhigh load vdd 0 sg13g2_tiehi

xbuffer tank_p tank_n clk_p clk_n ibias_buffer vdd 0 dco_buffer
xdivider clk_p clk_n s5 s4 s3 s2 s1 s0 load q q_n ibias_divider vdd 0 adc_divider
xdriver q q_n adc_clk vdd 0 adc_clock_driver

* adc clock input and its wire
xadc adc_in adc_clk vdd 0 sg13g2_buf_8
cwire adc_clk 0 100f

* The toggle flop is set to one state, since its operating point is the balanced one and takes
* some nanoseconds to resolve. Gmin stepping fails on nearly every sample and costs 30 to 60 s
* before source stepping finds the operating point, so it is skipped, and the bench runs a deck
* whose operating point fails once more with it (sample 2 at fast). The shunts (1 nA a node)
* let source stepping converge at slow.
.ic v(xdivider.xtoggle.master)={vdd} v(xdivider.xtoggle.master_b)=0
+ v(xdivider.xtoggle.slave)={vdd} v(xdivider.xtoggle.slave_b)=0
* KLU is left out: at fast and ratio 31 it lost the control section's vectors on the resume
* after a stop that did not converge, so the run gave no duty.
.option method=trap gminsteps=0 rshunt=1e9
* The run is held to this step nearly everywhere. Against 10 ps it moved the duty at typical by
* 0.02% at ratio 8, 0.04% at ratio 9 and under 0.001% at 32, and it halves the runs at 8 and 9.
.param maxstep=20e-12
.tran {maxstep} {settle+10*period} 0 {maxstep}

.control
set num_threads=1
let half = 0

* The first divided edge ends a count from the operating point's arbitrary state, which can
* take most of a period, so the run goes on in half periods until a second one is seen. Edges
* before 4 ns are not used, because at slow the swallow cycles of ratio 9 still move by up to
* 20 ps until about 5 ns.
stop when time > $&first_check
run
let half = v(vdd)[0]/2
* A failed operating point leaves half at 0. A resume would start the analysis again from a
* broken state and run for minutes, so the deck stops and leaves the failure in its log.
if half eq 0
  echo "no operating point: the run stops"
  quit
end
let t_check = first_check
let t_counted = 0
let tries = 0
while t_counted eq 0
  meas tran t_counted when v(xdivider.modulus1)=$&half rise=2 td=$&start
  if t_counted eq 0
    if tries ge 8
      break
    end
    let t_check = t_check + span/2
    let tries = tries + 1
    delete all
    stop when time > $&t_check
    resume
  end
end
* a run with no second divided edge has no duty to report
if t_counted eq 0
  echo "no duty: no second divided edge after the start"
else
* Three periods are read, because a stage running out of step with the output gives a pattern
* of two or three periods. The one farthest from the ratio's own duty is reported: 50% at even
* ratios, (N + 1)/(2N) at 15 and 31, where the clock is the on-edge cell's inverted mod_out, and
* (N - 1)/(2N) at the other odd ratios.
* The clock's first edge comes up to a period after the count's, 1.8 ns at ratio 8 and 0.6 ns
* at 32 at typical, so the run goes on in half periods until the fourth edge is seen.
  let t_stop = t_counted + 3*span + 1n
  let rise4 = 0
  let tries = 0
  while rise4 eq 0
    if tries ge 3
      break
    end
    delete all
    stop when time > $&t_stop
    resume
    meas tran rise4 when v(adc_clk)=$&half rise=4 td=$&t_counted
    let t_stop = t_stop + span/2
    let tries = tries + 1
  end

  meas tran rise1 when v(adc_clk)=$&half rise=1 td=$&t_counted
  meas tran rise2 when v(adc_clk)=$&half rise=2 td=$&t_counted
  meas tran rise3 when v(adc_clk)=$&half rise=3 td=$&t_counted
  meas tran rise4 when v(adc_clk)=$&half rise=4 td=$&t_counted
  meas tran fall1 when v(adc_clk)=$&half fall=1 td=$&rise1
  meas tran fall2 when v(adc_clk)=$&half fall=1 td=$&rise2
  meas tran fall3 when v(adc_clk)=$&half fall=1 td=$&rise3
  let first_cycles = 3.2e9 * (rise2 - rise1)
  let second_cycles = 3.2e9 * (rise3 - rise2)
  let third_cycles = 3.2e9 * (rise4 - rise3)
  print first_cycles second_cycles third_cycles

* a period that is not the programmed ratio has no duty to report
  let miscount = abs(first_cycles - programmed)
  if abs(second_cycles - programmed) gt miscount
    let miscount = abs(second_cycles - programmed)
  end
  if abs(third_cycles - programmed) gt miscount
    let miscount = abs(third_cycles - programmed)
  end
  if miscount lt 0.05
    let duty_first_pct = 100 * (fall1 - rise1) / (rise2 - rise1)
    let duty_second_pct = 100 * (fall2 - rise2) / (rise3 - rise2)
    let duty_third_pct = 100 * (fall3 - rise3) / (rise4 - rise3)
    print duty_first_pct duty_second_pct duty_third_pct
    let duty_pct = duty_first_pct
    if abs(duty_second_pct - target_pct) gt abs(duty_pct - target_pct)
      let duty_pct = duty_second_pct
    end
    if abs(duty_third_pct - target_pct) gt abs(duty_pct - target_pct)
      let duty_pct = duty_third_pct
    end
    print duty_pct
  else
    echo "no duty: a measured period is not the programmed ratio"
  end
end
.endc
.end
