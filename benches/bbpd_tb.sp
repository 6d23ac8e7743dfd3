bbpd decision against the data-to-clock offset

.param off=0
.param tm=1.02n half=37.5p
.param ta={tm+200p} tb={tm+10n+off*1p} tc={tm+20n-200p} td={tm+30n+off*1p}
.option method=trap

* The 0.1 ohm supply resistance keeps the source current's time step from collapsing at pwl corners.
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 0.1

* reference clock with 40 ps edges through 100 ohm
vclk clk_source 0 pulse(0 {vdd} 1n 40p 40p 4.96n 10n)
rclk clk_source clk 100

* Each test edge (b, d) follows an edge 200 ps late (a) or early (c), so a detector that remembers
* its last decision shows it as a disagreement between b and d.
vdp data_p_source 0 pwl(0 0
+ {ta-half} 0 {ta+half} {vdd} {ta+5n-half} {vdd} {ta+5n+half} 0
+ {tb-half} 0 {tb+half} {vdd} {tb+5n-half} {vdd} {tb+5n+half} 0
+ {tc-half} 0 {tc+half} {vdd} {tc+5n-half} {vdd} {tc+5n+half} 0
+ {td-half} 0 {td+half} {vdd} {td+5n-half} {vdd} {td+5n+half} 0)
vdn data_n_source 0 pwl(0 {vdd}
+ {ta-half} {vdd} {ta+half} 0 {ta+5n-half} 0 {ta+5n+half} {vdd}
+ {tb-half} {vdd} {tb+half} 0 {tb+5n-half} 0 {tb+5n+half} {vdd}
+ {tc-half} {vdd} {tc+half} 0 {tc+5n-half} 0 {tc+5n+half} {vdd}
+ {td-half} {vdd} {td+half} 0 {td+5n-half} 0 {td+5n+half} {vdd})
rdp data_p_source data_p 150
rdn data_n_source data_n 150

xdut clk data_p data_n early vdd 0 bbpd
xload early_buffered early vdd 0 sg13g2_buf_1

.control
set num_threads=1

* ngspice 45 can crash on a vector set before the circuit's first analysis, so an operating
* point comes first and the vectors of the search go back into the const plot as before
op
setplot const

* coarse search for the flip, early below lo and late above hi
* It runs at a 5 ps maximum step because the finer sweep that follows spans its last bracket.
set lo = -50
set hi = 150
let step = 0
while step < 8
  let middle = ($lo + $hi) / 2
  set mid = "$&middle"
  alterparam off = $mid
  reset
  tran 10p 37n 0 5p
  meas tran early_b find v(early) at=20.5n
  if early_b gt v(vdd)[0] / 2
    set lo = $mid
  else
    set hi = $mid
  end
  let step = step + 1
end
let middle = ($lo + $hi) / 2
set center = "$&middle"

* sweep around the flip
set names = ( m20ps m2ps m0p5ps m0p4ps m0p3ps m0p2ps m0p1ps p0ps p0p1ps p0p2ps p0p3ps p0p4ps p0p5ps p2ps p20ps )
set count = 1
set disagree = 0
set found = 0
set found_after_early = 0
set lo_after_early = $lo
set hi_after_early = $hi
foreach relative -20 -2 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 2 20
  let value = $center + $relative
  set off = "$&value"
  alterparam off = $off
  reset
  tran 10p 37n 0 2p
  let hv = v(vdd)[0] / 2
  meas tran early_b find v(early) at=20.5n
  meas tran early_d find v(early) at=36.5n
  let decision = early_b gt hv
  let repeat = early_d gt hv
  echo "early_$names[$count] = $&decision"
  if decision ne repeat
    let k = $disagree + 1
    set disagree = "$&k"
  end
  if decision gt 0.5
    set lo = $off
  else
    if $found eq 0
      set hi = $off
      set found = 1
    end
  end
  if repeat gt 0.5
    set lo_after_early = $off
  else
    if $found_after_early eq 0
      set hi_after_early = $off
      set found_after_early = 1
    end
  end
  if $relative eq 20
    meas tran t_early_rise trig v(clk) val=$&hv fall=3 targ v(early) val=$&hv rise=1 td=25n
    meas tran t_early_fall trig v(clk) val=$&hv fall=4 targ v(early) val=$&hv fall=1 td=35n
    meas tran i_avg avg i(vsup) from=1.02n to=31.02n
    let delay = 0.5e12 * (t_early_rise + t_early_fall)
    let current = -1e6 * i_avg
  end
  let k = $count + 1
  set count = "$&k"
end
echo "hysteresis_count = $disagree"
echo "clk_to_early_ps = $&delay"
echo "i_supply_ua = $&current"

* fine search inside each bracket, after a late and after an early decision
let step = 0
while step < 5
  let middle = ($lo_after_early + $hi_after_early) / 2
  set mid = "$&middle"
  alterparam off = $mid
  reset
  tran 10p 37n 0 2p
  meas tran early_d find v(early) at=36.5n
  if early_d gt v(vdd)[0] / 2
    set lo_after_early = $mid
  else
    set hi_after_early = $mid
  end
  let step = step + 1
end
set flip_after_early = $mid
let step = 0
while step < 5
  let middle = ($lo + $hi) / 2
  set mid = "$&middle"
  alterparam off = $mid
  reset
  tran 10p 37n 0 2p
  meas tran early_b find v(early) at=20.5n
  if early_b gt v(vdd)[0] / 2
    set lo = $mid
  else
    set hi = $mid
  end
  let step = step + 1
end
let hv = v(vdd)[0] / 2
meas tran t_clock when v(clk)=$&hv rise=2
meas tran t_cross when v(data_p)=v(data_n) cross=3
let offset = 1e12 * (t_cross - t_clock)
let memory = $flip_after_early - $mid
echo "offset_source_ps = $mid"
echo "offset_ps = $&offset"
echo "hysteresis_ps = $&memory"
.endc

.end
