Design notes
============

Each entry is a design failure met while the first loop was built, with its cause and its fix.
Every figure comes from the schematic, run with ``signoff sim`` or ``make`` at the corner named.

Loop
----

Settling run far too slow with the bank drivers and a fixed step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first settling deck put the 138 kit buffers between the logic and the phase model and ran
with a 10 ps print step, which ngspice also takes as its largest step. Thirty reference cycles
took 484 s, about 16 s a cycle, so the run would have taken four hours. The phase model reads
only the control levels, so in the settling run the bridges drive it directly and carry the
buffers' delay (60 ps, sg13g2_buf_1 at light fan-out in the gate-delay table). The largest step
is 50 ps and the step control refines it at the edges. Thirty cycles then took 37 s. The ten
transistor cycles keep every buffer.

Phase error read from the waveform carried the time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With steps of up to 200 ps the divided edge, read by interpolating the model's output waveform,
scattered by about 1.5 ps from cycle to cycle where the true edge moved by 0.06 ps. The error is
now read from the phase model's own state, which gives the instant at which the edge is due.
The reference edge still comes from the transistor waveform of ``ref_clk``.

Lock point about 50 ps after the reference edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first settling run locked with its decisions split evenly at a phase error of about +50 ps,
and the criterion, centred on zero, reported an unsettled run with every late decision counted
as early. The sense amplifier resolves the data crossing some tens of picoseconds after
``ref_clk`` passes mid-swing (46 ps in the detector bench). This is a static phase offset of
the loop. The settling criterion now takes the lock point as the median error over the last 200
cycles and judges the spread about it.

Narrow gear too slow to take up the wide gear's residue
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the gear change the integrator still carries up to about 1 LSB of the wide gear's dither,
which is more than the narrow proportional step of about 0.5 LSB. With Ki/Kp of 1/256 the phase
drifted by 20 ps over 300 cycles before the integrator caught up, and the run ended unsettled.
Ki/Kp is 1/128 in the settling run, inside the plan's range of 1/128 to 1/512, and the run lasts
850 cycles.

Wide gear could not acquire at the real fine LSB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wide-gear gains were first chosen for a 35 kHz LSB and scaled to the measured one. At the
typical corner the LSB is 22.6 kHz, the scaled proportional gain of 87 codes was clipped to the
6-bit field's 63, and the settling run swung by about 600 ps and never settled. In a cycle
model the single wide gear also left the integrator up to 10 LSB off when it held phase,
because a proportional step of 60 to 100 codes covers such an offset by its duty alone, and the
narrow gear's 0.7 LSB could not take it up. Two changes fixed it. ``kp_wide`` has 7 bits, and
the gear change is a ladder: after ``wide_cycles`` the proportional gain halves every
``shift_cycles`` for ``shift_steps`` steps with ``ki_wide`` kept, so the integrator's time
constant halves at each step before the narrow gear takes over. The settling run then locked
from cycle 403 of 850 at typical.

Transistor run too long with a separate alignment run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ten transistor cycles first needed a 40 ns run with the logic in reset to find the divided
clock's phase, then the real run with the reference delayed to match. The whole deck takes
about 60 ms a time point (about 10 000 equations, with the device load taking four fifths of
it), so the first run alone took over 11 minutes. The deck now stops at 14 ns, reads the phase
of the divided edge against the detector's lock point, shifts the reference's phase with
``alter`` and resumes, so one run serves both.

Transistor DCO drifting after its start-up kick
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first in-lock runs on transistors started at the locked codes, but the DCO ran 30 MHz low
and rose by 24 MHz over the ten cycles, so every decision was late and no correction could be
seen. d_cosim drives every output at 0 until the model's first event, so the operating point
was taken in band 0. When the start codes arrived the open coarse branches had to charge to
vdd through their bias resistors, 180 kohm against up to 1.2 pF, which takes hundreds of
nanoseconds. The co-simulation wrapper now forms the reset state of the outputs from the start
inputs while reset is low, and the deck starts the coarse branch nodes at the start band's
levels with ``.ic``. The DCO then starts within 0.4 MHz of the fitted frequency. It still rises
by about 30 kHz a ns while its amplitude settles after the kick, as it does in the DCO bench's
own deck over 50 ns. The narrow gear's 16 kHz step cannot hold that drift, so the ten
transistor cycles run in the wide gear, whose step of about 2 MHz holds it. The oscillator core
also has its own supply pin (``vdd_dco`` on ``pll``), as in the DCO bench.

No operating point for the transistor deck at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the slow corner the whole transistor deck first stopped with "Transient op failed, timestep
too small", as the divider bench did alone at slow. An operating-point run of the same deck
with ``.option rshunt=1e9`` converged in 36 s. Once the coarse branch nodes started from their
``.ic`` levels (see above) the deck converged at slow without that option, and the ten cycles
ran.

Ten transistor cycles with no correction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the sign-off run every divided period held 32 DCO periods and no correction had the wrong
sign, but every decision was early at all three corners, so the run showed no correction and
``lock_faults`` was 1. The reference is aligned to the settling run's lock point, which the
phase model's edges set, and the real divider's edges put the detector's zero some picoseconds
later. The wide gear's step then had to slew the phase while the DCO's start-up drift raised
the frequency by about 0.3 MHz a cycle, and by the fifth cycle the two balanced with the phase
still on the early side. The next attempt must start the DCO settled (or fit the kick to the
running amplitude) and align to the detector's zero as the transistor divider presents it.

Reference buffer drifting after its start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ten transistor cycles started the 100 MHz sine at phase 0 from the operating point. The
buffer's 6 pF coupling capacitor and its 200 kohm feedback resistor then settle with about a
microsecond, so every ``ref_clk`` rising edge came 1.08 ps earlier than the one before it at
typical (``ref_buffer`` with the detector's clock load, 150 ns). That is twenty times the narrow
gear's step a cycle, and it alone kept the decisions on one side. A phase step of the source
in mid-run does the same, in proportion to the step. The reference is now held at its first
value and started as a sine from the phase at which the buffer's own operating point is the
settled one. Two short runs of the buffer at phases 0 and -0.05 rad give the drift of each, a
secant gives the start phase (-0.0500 rad at typical), and a third run confirms a drift under
0.001 ps a cycle. The start time then sets the reference's alignment, with no phase step.

Detector zero as the transistor divider presents it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling run locks where the detector's aperture meets the phase model's edge (50.7 ps
after ``ref_clk`` at typical), but the transistor divider's edge has another shape and load.
A deck of the feedback dco_buffer and divider, clocked by a 3.2 GHz tank swing, with the
reference buffer and detector, now finds the zero by halving steps on the reference's start,
eight cycles from 8 ps. At typical the zero lies 55.39 ps after ``ref_clk`` (bracket 0.37 ps).
The same deck showed that the divided edge moves 4.9 ps earlier once the detector is clocked,
because the detector's input load changes, so the alignment carries that shift too.

Phase model's frequency against the transistor deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The phase model is fitted to the DCO alone with resistive code lines, so at the settling run's
codes the whole transistor deck runs some kHz to hundreds of kHz off 3.2 GHz, more than the
narrow gear's 16 kHz step can hold for ten cycles. The reference is now held until 14 ns
while the logic is held in reset at the start codes, and the control section reads the DCO's
frequency over 30 cycles, moves the integrator's start word by the error in frac units of
1/16 LSB, and then starts the reference. The start word reaches ``pll_ctrl`` through input
bridges from sources that the control section alters, and a spare input bit wakes d_cosim at
1 ps so that the start codes arrive at once instead of at the first clock edge.

Phase walking late over the ten cycles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first narrow-gear run at typical the phase error went from -0.09 ps at the aligned
edge to +0.76 ps ten cycles later, although the DCO ran about 5 kHz above 3.2 GHz and the
late decisions raised it further, which should have moved the divided edge early. The fast
corner showed the same late walk of about 0.07 ps a cycle. Its source, the reference edge or
the divider's delay, is not found yet. Since it exceeds the proportional step's 0.05 ps a
cycle, whether any decision changes hung on the sign of the first error, which the detector
zero (found to about 0.1 ps) cannot fix. The first aligned edge is therefore placed 0.25 ps
early of the zero, about five proportional steps, which stays inside the narrow gear's own
dither.

Coarse branches disturbed by the codes arriving after the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the DCO started settled, the whole transistor deck still rose by about 4.3 kHz a ns over
the ten cycles at typical, and every decision stayed early. A 60 ns run with the DCO's slow
nodes probed showed the cause. d_cosim drives every code at 0 at the operating point, so each
set coarse bit's switch was closed there, and when the start codes arrived at 0.25 ns its gate
fell by 1.2 V and pulled both branch nodes down by about 150 mV through the switch's overlap
capacitance. They then recovered through their 180 kohm bias resistors over tens of
nanoseconds (bit 1 at band 34 went from 1.054 V at 2 ns to 1.195 V at 58 ns) and moved the
frequency with them. The logic's outputs are now held at the reset state until 0.5 ns, when
the woken model drives the same levels, so the operating point already has every code at its
start level and nothing switches at the start.

No operating point at slow with the codes held from the start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every code at its start level and the DCO's slow nodes set, the transient operating point
of the whole deck failed at slow (gmin and source stepping both failed, singular matrix at a
fine-bank varactor), with KLU and with the default solver. With ``rshunt=1e9`` it converges in
75 s with KLU (104 s without), and the shunts draw about 1 nA a node, so every corner's deck
now carries them.


No divided rising edge before the alignment stop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the sign-off run at typical the transistor deck stopped at 14 ns to read the last rising
divided edge and found none. The divider's operating point had left its output high, its first
edge was the falling one at 9.13 ns, and the next rising edge was due at about 14.1 ns. Where
the first edge comes after the operating point is not known in advance, so the control
section of both the transistor deck and the detector-zero deck now goes on in 2 ns steps, at
most six of them, until a rising edge has been seen, and every time that follows (the new start
word, the reference start, the held-frequency window) is counted from where it stopped. A run
that finds no edge within the search stops with an error.

Fine-bank move missing the target after a start-word correction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the edge search in place, the loop bench at typical (run by hand with ``signoff sim``)
read 3.201990 GHz at the start codes and moved the start word by -1431 frac units, about 89
fine codes. The DCO then held 3.199933 GHz, 67 kHz low, because the fine bank's segments and
binary bits do not add up exactly over such a move. The phase walked late by 0.25 ps a cycle,
five times the narrow proportional step, and three of the ten corrections read the wrong sign
(``lock_faults`` 3). The deck now reads the frequency again over 26 DCO cycles, 1 ns after the
first move has arrived, and corrects the word once more.

Reference placed by counting cycles through two code moves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the second correction the DCO held 3.200036 GHz, but the first aligned edge came 1.39 ps
early of the detector zero against the 0.25 ps aimed for. The reference had been placed by
counting DCO cycles from the last divided edge through both code moves, at the frequencies read
before each move, and the moves take effect over a fraction of a nanosecond that the count does
not know. The phase then closed only to 1.24 ps in ten cycles with every decision early, and two
cycle-to-cycle frequency changes of the repeated decisions (15.8 and 13.0 kHz) exceeded the
tolerance with the wrong sign, so ``lock_faults`` was 3. The deck now reads the frequency once
more at the corrected codes and waits for a divided edge after them, and places the reference
from that edge and that frequency, a little over two divided periods ahead. The first edge then
came 0.23 ps early of the zero against 0.25 ps aimed for, and no correction read the wrong sign.
The phase closed only to 0.05 ps in ten cycles, walking late by 0.018 ps a cycle with every
decision early, so the decisions did not change and ``lock_faults`` was 1. With the first edge
aimed 0.5 ps early it was 4 (three wrong signs), and aimed at the zero or 0.1 ps early the
decisions changed three and two times but two and one repeated decisions read the wrong sign,
from cycle-to-cycle frequency changes of up to 11 kHz against the 8 kHz tolerance. This is open
(design review W2).

False divided edge from a balanced toggle flop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a detector-zero run with a reworked divider netlist (not part of this tree) the operating
point left both outputs of the toggle flop at 1.056 V. The flop settled at about 6 ns, so
``fb_d`` rose through zero at 6.018 ns with no division behind it, and the first real rising
edge came at 14.268 ns. The edge search took the false edge and placed the reference 1.7 ns
late of every real edge, and all seven decisions were early. The search now takes a rising edge
only when it comes at least 2.5 ns after the last falling one. With the landed divider the
zero deck gives the same zero as before (55.33 ps at typical), and with the reworked one it
finds 64.9 ps.

Crash before the operating point of the transistor deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the second correction added, ngspice 45 stopped on a segmentation fault about 4 s into the
transistor deck, before the operating point, with nothing in its log. Whether it crashed
depended on the deck's text: one comment line more or less in the netlist, or a few control
lines fewer, let it run. A breakpoint at the faulting read showed ngspice looking up the
name ``vdd_level`` in a list whose count was garbage: the control section set that vector
with ``let`` before its first ``run``, while the circuit was loaded and not yet run. With the
``let`` moved after the first run, the deck and six variants of it that had crashed all ran
on past 20 s, five times the point where they had stopped.
A pytest case now holds that no vector is set before the transient deck's first run. The block
benches in ``benches/`` still set vectors before their first run; none has crashed, and they
are not part of the sign-off run.

Settling tail read against an interpolated reference edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The last 200 cycles of the settling run spanned 1.19 ps at typical, 4.66 ps at slow and
1.70 ps at fast, with alternating steps of up to 2 ps that the narrow proportional step
(0.05 ps a cycle) cannot make. Read again from the sign-off run's waveforms, the ref_clk edges
interpolated from steps of up to 50 ps scattered by 0.97 ps (standard deviation, slow) about the
source's own edges, and that scatter was all of the pattern. Read at the source's rising
crossings plus ref_clk's mean delay over the tail, the same runs span 0.30, 1.63 and 0.43 ps
with standard deviations of 0.06, 0.47 and 0.08 ps. At slow the integrator was still moving
(fraction 13 to fine carry and fraction 1 over the tail), and the error wandered by about
0.8 ps either side with it, each fraction unit of 1.39 kHz moving the edge by 0.004 ps a
cycle. The settling run now reads its errors that way and prints the interpolated edge's
scatter beside them.

DCO
---

Failures met while the DCO was designed, with their causes and fixes. Figures are from the
schematic.

DCO read before its tail bias settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Started from the operating point and a kick, the oscillation pulls the centre tap from about
0.588 V to its oscillating mean of about 0.470 V (typical, band 10), and through the Cgd of the
840 um tail device this steps the tail gate down by several mV. The gate then recovers through
its rhigh filter over about 80 ns, so the bench read each frequency while it still rose by 10 to
27 kHz a ns. The coarse branch nodes also drop by about 2 mV as the swing builds up and recover
over 10 to 300 ns through their 180 kohm bias. Every DCO transient now starts from a settled
state of these 14 nodes, found in the same bench run: a probe from the operating point gives
the centre tap's mean, a second probe started there gives the coarse nodes' coupling, and a
secant of two probes on the gate's slope fixes the gate, whose settled value lies within a few
uV of its operating point. The other bands take one probe each with what the first setting
taught. A 100 ns run from the settled state at band 10 drifts by about 60 Hz in all. Window
means must span whole cycles: fixed 4 ns windows cut cycles and showed a false 16 ns wobble of
the centre tap. The bench's own 3 ns window still shows the amplitude settling after the kick
(0.5 to 1.6 kHz a ns at the low bands at typical, 4 to 13 kHz a ns at slow), which the
``drift_hz_per_ns`` line prints.

Start-up spike from .ic on the tank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first transients set the tank nodes 0.8 V apart with ``.ic``. The operating point then holds
that difference across the coil, so the coil started with hundreds of milliamps in it and the tank
rang to 5 V in the first cycle. The benches now start from a balanced operating point and a 2 pC
differential kick (20 mA for 100 ps), which leaves the tank near its final amplitude.

Fine step of a varactor straight on the tank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A minimum ``sg13_lv_nmos`` with ``rfmode=1`` changes by about 0.45 fF between its states at the
tank common mode, which gives about 146 kHz a code at 3.2 GHz, three times the limit. Each unit now
couples its varactor through a cap_cmim divider (2.7 fF from the tank, 2.04 fF to vss a unit), and
the divider node is held at vdd. The varactor then sees 0 or -vdd, so it moves between inversion and
depletion whatever the tank swing.

Divider node drooping under gate leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divider node was first held at vdd by an off PMOS. Gate leakage of the on varactors pulled
large segments down to 0.61 V at typical and 0.48 V at fast, while at slow the hot PMOS leaked
enough to hold 1.1 V. The step per unit then depended on the segment size and the corner, and the
step from fine code 63 to 64 reached 6.6 LSB at slow. The pull-up is now an on PMOS (gate at vss,
l=1u, 0.15u a unit and scaled with the segment), about 170 kohm a unit. The 63 to 64 step is then
0.92, 1.03 and 1.21 LSB at slow, typical and fast in the small-signal bank deck.

Bits 0 and 1 of the rf model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``rfmode=1`` the kit adds 40 nm to the charge length of devices with fewer than three fingers.
Bits 0 and 1 (one and two fingers) stepped twice as much a unit as the segments. Their lower plates
are larger to bring them back to one and two units at typical. At fast they read 1.035 units a
finger, which is what leaves the 1.2 LSB step at fast.

rhigh pull-ups stopping the transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With an rhigh pull-up (l=13.5u, about 40 kohm) on each of the 222 small-bank nodes, every transient
of the whole DCO stopped at 1.1 ps with "Timestep too small" on tank_p, with or without the kick.
The cause was not found. The same deck with PMOS pull-ups runs, so the small bank uses PMOS
pull-ups like the fine bank.

Small units drifting against the fine LSB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the plain divider, the frac and prop units read 0.93 and 1.10 of their share of the fine LSB
at slow and fast. Their divider nodes hold mostly mim capacitance, while a fine unit's node is
about a third MOS, so the two moved apart as mim and MOS capacitance moved over the corners. The
small-unit pull-ups are now wider than needed (0.39u and 0.525u), which adds MOS capacitance to those
nodes. The units then hold within 1.6% of 1/16 and 1/32 LSB at all three corners.

Bank capacitance lost in print precision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bank deck first echoed the capacitance of each whole bank (about 1.5 pF) and took differences
in Python. Six printed digits leave about 1.5 aF of resolution against a frac unit of 2 aF, and frac
read 4% low at slow. The deck now takes the differences in ngspice and prints those.

Coarse branch losses
~~~~~~~~~~~~~~~~~~~~

The first coarse bank held its switch nodes with 18 kohm rhigh resistors and 12u a unit of switch.
The closed branch had a Q of 49 to 51 and the open branch of bit 0 only 3.3, because the bias
resistor loaded the floating plate. The switch is now 16u a unit and the resistors 180 kohm, which
gives a closed Q of 60 to 65 and an open Q above 50 in a small-signal deck of bits 0 and 5.

Core unpowered at the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In ``dco_tb`` the DCO first shared the vdd node with the two dco_buffer instances and the code
buffers. The operating point then converged with the core unpowered (tank at -0.79 V, ibias at
-1.41 V, no core current). The same netlists with the DCO on a supply source of its own converge to
the right point (tank at 0.584 V, 7.2 mA), and both benches now use one. The cause was not found.
Any deck that puts the DCO on a shared vdd should check the tank common mode after the operating
point.

Simulation time of the whole DCO
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first transient (11 ns, 4 ps step) took 241 s. Most of it was the ``rfmode=1`` model, whose
NQS network adds 44 equations a device, and the 222 small-bank varactors alone gave about 10 000
of the 13 268 equations. The small bank uses the standard model, and its ratio to the fine LSB is
checked at each corner. The sign-off deck ties the code lines to their rail through 2 kohm in place
of 138 buffer cells, and runs 5.5 ns at a 6 ps step. One transient then takes about 25 s.

CPU time at typical
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU time
   * - ``dco`` (``signoff sim signoff/tobalo.toml dco --corner typical``)
     - 18 transients and one bank deck
     - 408 s in ngspice
   * - ``dco_tb``
     - one 6 ns transient with buffer cells on the code lines
     - 52 s

The ``dco`` bench took 425 s at slow and 364 s at fast, inside the plan's 8 minutes a corner, and
runs in about 3 minutes on three processes.

Divider and DCO buffer
----------------------

The feedback and ADC dividers are the modular 2/3-cell chain of *A Programmable
Frequency Divider Having a Wide Division Ratio Range, and Close-to-50% Output
Duty-Cycle* (Zhang, 2007, sections 3.1 to 3.3). Each divider is fed by its own
``dco_buffer``. The first cell is CML (``cml_cell23``), ``cml_to_cmos`` converts
its output, and three TSPC cells (``tspc_cell23``) follow. ``divider_control``
holds the ratio word, adds S0 AND toggle into S[5:1] and gates the range
extension, and ``toggle_flop`` gives the final divide-by-2.

Signal levels
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - net
     - level
   * - ``dco_buffer`` out_p, out_n
     - CML, about 0.73 to 1.05 V at typical
   * - ``cml_cell23`` out_p, out_n, mod_out
     - CML, about 0.86 to 1.18 V at typical
   * - ``cml_cell23`` mod_in, p
     - CMOS
   * - every other divider net
     - CMOS

Every cell samples ``mod_in`` on the second clock edge after its output rises,
through a flop that holds the output delayed by one input period (``mod_out``
of the CML cell, ``retimed`` in the TSPC cells). The swallow and the next
``mod_out`` both use that sample. The second edge sits in the middle of the
window in which the next cell holds ``mod_in``, so the path from one cell's
clock through the next cell and the extension gates may take up to two input
periods less the setup time. ``mod_out`` of the CML cell is not gated by
``mod_in`` and is not used by the chain, because the first cell has no previous
stage. A cycle model of this chain counts every ratio from 8 to 32 except 15
and 31, which give 11 and 23 and need the output of section 3.4 (``pulse_out``).

Bench CPU time
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - CPU time
   * - ``cml_tb``
     - typical
     - 56 s
   * - ``divider_tb``
     - typical
     - 3 min 1 s

Design failures
~~~~~~~~~~~~~~~

Wide single-finger devices
^^^^^^^^^^^^^^^^^^^^^^^^^^

A 96 um tail drawn as one finger, mirrored from a 4 um diode at 100 uA, carried
4.4 mA where 2.4 mA was planned. The gm/ID tables are for 1 um single-finger
devices and do not scale to one very wide finger in this model. Every wide device
is now split into fingers of about 4 um, and each mirror uses the finger width
of its diode, which gave 2.4 mA.

Clock-coupled tails in the CML cell
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A version of ``cml_cell23`` that coupled the clock onto the tail gates through
cap_cmim, to save one stacked device, got only 0.18 V peak to peak of clock on
the tails because of the divider formed with the tail gate capacitance. The
latches swung about 0.1 V and did not divide. The cell went back to a current
source, a clock pair and a data pair. The buffer output is lowered by a resistor
shared by both loads, so the clock pair keeps its drain-source voltage.

Latch gain
^^^^^^^^^^

With 10 um data and hold pairs at 0.4 mA the loop gain of the hold pair was
below one, and the latch outputs followed the clock with about 0.15 V of swing.
Data and hold pairs of 20 um at 0.5 mA a side (gm/ID near 10) give a gain of
about two on a 0.31 V swing, and the cell divides up to 5.2 GHz at typical.

Modulus timing of the first cell
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In ``divider_tb`` at typical the second cell's ``mod_out`` reached the CML cell
330 ps after its ``out`` rose, against an input period of 312 ps, so a cell that
samples ``mod_in`` one edge after ``out`` rises would miss it at odd ratios. The
swallow condition now uses ``out`` delayed by one clock (the ``mod_out`` flop)
and the CMOS AND of ``mod_in`` and ``p``, which moves the sample to the second
edge.

Modulus timing of the TSPC cells
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the sampling of section 3.1 in the TSPC cells, ``divider_tb`` counted 16 at
ratio 32 at the slow corner. The third cell's ``mod_out`` reached the second cell
about 550 ps after the clock edge that launched it, against a 625 ps period, and
its window then covered two sampling edges, so the second cell sent two modulus
pulses a period. The TSPC cells now use the same two-edge sampling as the CML
cell.

Start-up period
^^^^^^^^^^^^^^^

After the supply ramp the first output period is longer than the ratio (12 input
periods at ratio 8), and an average over the first three periods read 9.3. The
bench now prints every period on its own and starts its windows after 10 ns.

Level shifter edges
^^^^^^^^^^^^^^^^^^^

With the input on the diode side of the PMOS mirror, the output of
``cml_to_cmos`` pulled up through the mirror, and in divide-by-3 at 3.6 GHz at
the slow corner its short high pulse no longer reached the rails (1.09 V high,
0.61 V low at 4 GHz). The pair now pulls the amplifier node down on the rising
input, which is the fast edge of a mirror load, and three inverters restore the
polarity. It switches rail to rail up to 4 GHz at the slow corner.

Operating point at the slow corner
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At the slow corner ngspice found no operating point for ``divider_tb`` once the
bench held more than one divider, and later not even for one divider fed by kit
buffers. Gmin stepping, source stepping, a larger iteration limit and a 1 TOhm
shunt on every node all failed. The bench now ramps its supplies from zero over
1 ns, so the operating point is the trivial one and the divider starts as it
would at power-up. The three ratios are run one after another on one divider.
Note that a deck built around the divider needs the same ramp, or a
``.ic`` on its flops, at the slow corner.

Measures against a vector
^^^^^^^^^^^^^^^^^^^^^^^^^

A ``meas ... when v(out)=half`` with ``half`` a control-language vector fails in
ngspice ("Cannot evaluate half"). The benches compare against a resistor
divider node (``v(half)``) and pass times to ``td`` and ``from`` with ``$&``.

Ratio 9 at the slow and fast corners
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At ratio 9 ``divider_tb`` counts 9 at typical but 8 at the slow and fast
corners, while 8 and 32 count right at all three. The first cell never swallows
there, so p0 (S0 AND toggle through the half adder) is not high at the edge on
which the first cell samples ``mod_in``. The toggle flop is clocked by the same
``mod_out`` that opens that window, so p0 changes inside it, and its delay
against the sampling edge moves with the corner. This is open. Retiming the
carry input on the falling edge of the toggle clock, which is well away from the
sampling edge, is the next step.

Reference buffer, detector, bias and ADC clock driver
-----------------------------------------------------

The detector (``bbpd``) is a StrongARM sense amplifier clocked by ``ref_clk``. Each sense node
drives its own inverter into a NOR latch, and a kit flip-flop clocked by the inverted clock retimes
the latch output as ``early``. The reference buffer AC-couples the pin into a self-biased inverter
with rhigh feedback, followed by three inverters. The bias block is a constant-gm reference on rppd
with a start-up branch and enable switches on both gate lines. The ADC clock driver buffers q and
q_n in two matched chains whose first two stages are tied across by keepers, so each output edge
falls midway between the two input edges, and a trimmed inverter drives the ADC clock input.

Results
~~~~~~~

Every figure comes from the schematic (kit devices with junction areas and estimated wire loads),
run with ``signoff sim`` on the bench named, without mismatch unless stated.

.. list-table:: ``bbpd_tb``
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - ``offset_ps`` (data crossing after the clock's 50% point at the flip)
     - 47.6
     - 57.5
     - 40.3
   * - ``hysteresis_ps`` (flip after an early decision less flip after a late one)
     - -0.019
     - -0.025
     - -0.012
   * - ``clk_to_early_ps`` (falling clock edge to ``early``)
     - 180
     - 249
     - 132
   * - ``i_supply_ua``
     - 9.8
     - 10.2
     - 11.3

The sweep of ``early_m20ps`` to ``early_p20ps`` is centred on a coarse estimate of the flip. At
each corner its decisions change from 1 to 0 exactly once, and ``offset_ps`` comes from a finer
bisection inside that step.

.. list-table:: ``ref_buffer_tb``
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - ``delay_ps`` (pin zero crossing to ``ref_clk`` rising)
     - 216
     - 302
     - 149
   * - ``duty_pct``
     - 50.33
     - 50.25
     - 50.37
   * - ``rise_ps`` and ``fall_ps`` (10% to 90%)
     - 64 and 52
     - 85 and 71
     - 47 and 39
   * - ``slope_v_per_ps`` at stage1's trip point
     - 0.0033
     - 0.0030
     - 0.0034
   * - ``jitter_est_fs`` (estimate, from .noise at the trip point)
     - 279
     - 345
     - 236
   * - ``i_supply_ua``
     - 352
     - 249
     - 640

The jitter figure is an estimate from device noise and the simulated slope, since the transient
runs are noiseless. It misses the 300 fs budget at slow, and the current misses 0.5 mA at fast.

.. list-table:: ``bias_tb``
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - ``i_dco_ua``
     - 200.1
     - 211.4
     - 211.8
   * - ``i_buf0_ua`` (``i_buf1_ua``, ``i_cml0_ua`` and ``i_cml1_ua`` are equal)
     - 100.0
     - 110.8
     - 100.5
   * - ``i_supply_ua`` (without the 200 uA drawn from the DCO)
     - 498
     - 551
     - 501
   * - ``i_off_ua`` (largest output current with ``en`` low)
     - 0.004
     - 0.059
     - 0.0005
   * - ``t_start_en_ns`` (``en`` at 50% to ``i_dco_ua`` at 90%)
     - 8.6
     - 15.2
     - 5.6
   * - ``t_start_ramp_us`` (supply at 90% of a 50 us ramp to ``i_dco_ua`` at 90%)
     - 0.60
     - 0.55
     - 0.49

.. list-table:: ``adc_driver_tb``, with ten mismatch samples in the last row
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - ``duty_pct`` at 400 MHz
     - 50.02
     - 49.95
     - 50.01
   * - ``duty_pct_flop_mismatch`` (q and q_n at 49.6%)
     - 49.97
     - 49.91
     - 49.96
   * - ``duty_pct_input_skew`` (q_n 20 ps late)
     - 50.05
     - 49.98
     - 50.04
   * - ``duty_pct_ratio32`` at 100 MHz
     - 50.00
     - 49.99
     - 50.00
   * - ``delay_rise_ps`` and ``delay_fall_ps``
     - 189 and 189
     - 258 and 257
     - 141 and 141
   * - ``i_supply_ua`` at 400 MHz
     - 152
     - 141
     - 165
   * - ``duty_pct`` at 400 MHz over ten mismatch samples
     - 49.90 to 50.20
     - 49.80 to 50.20
     - 49.92 to 50.14

Crossings
^^^^^^^^^

The short benches were also run once at two crossings of the specification's ranges: slow at
-40 C, and fast at 125 C with a 1.14 V supply. ``bbpd_tb`` was not run there.

.. list-table::
   :header-rows: 1

   * - figure
     - slow, -40 C
     - fast, 125 C, 1.14 V
   * - ``bias_tb`` ``i_dco_ua``
     - 123
     - 310
   * - ``bias_tb`` ``i_buf0_ua``
     - 63.5
     - 157.6
   * - ``bias_tb`` ``i_off_ua``
     - 0.00001
     - 0.68
   * - ``adc_driver_tb`` ``duty_pct``
     - 50.04
     - 49.96
   * - ``ref_buffer_tb`` ``jitter_est_fs``
     - 255
     - 341
   * - ``ref_buffer_tb`` ``i_supply_ua``
     - 103
     - 630

The constant-gm reference holds gm, not current, so its output currents follow mobility and the
rppd sheet resistance. At these crossings they move by 39% down and 55% up from typical, which the
DCO core and the CML cells must tolerate through their own mirrors.

Design failures
~~~~~~~~~~~~~~~

Detector decisions leaned toward the previous decision
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first cut the sense nodes of the StrongARM stage drove a NAND set-reset latch directly. The
bench showed a test edge between 0.3 and 2 ps late still read as early when the decision before it
had been early, and as late when it had been late (``hysteresis_count = 4`` in ``bbpd_tb``, typical).
The input capacitance of a NAND input depends on the state of its other input, so the latch state
unbalanced the sense nodes. Each sense node now drives its own sg13g2_inv_1, and a NOR latch follows.

Detector flip point lies far from zero
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A sweep of plus and minus 20 ps around the clock edge gave the same decision everywhere. The sense
amplifier integrates the input difference over the first tens of picoseconds after its tail turns
on, so the decision flips with the data crossing about 48 ps after the clock's 50% point. This is a
static phase offset of the loop and costs no gain, so the bench now finds the flip point by
bisection first and sweeps the listed offsets around it.

Time step collapsed at pwl corners
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The detector bench stopped with ``Timestep too small`` on ``vsup#branch`` at a corner of the data
waveform whenever the detector had just decided late, with trap and with gear alike. A print step
of 0.5 ps and an ideal supply source together caused it. The bench now uses a 10 ps print step
(the 2 ps maximum step is unchanged) and feeds the supply through 0.1 ohm.

Comparisons in a control section
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In ngspice's control language ``>`` redirects output to a file, so ``let d = a > b`` wrote a file
named after the right-hand side and every decision read 0.6. The benches use ``gt``, ``lt``,
``eq`` and ``ne``.

Reference buffer noise above its share
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first input inverter (6 um and 12 um at l = 0.13 um, 47 uA average) gave a steep edge, but the
noise estimate in ``ref_buffer_tb`` came to 495 fs rms per edge at typical. The rms timing noise of a
self-biased inverter goes as sqrt(kT / (gm tau)) over the input slope, where tau is the output time
constant, and a load capacitor at stage1 only traded slope for bandwidth (478 fs with 150 fF). The inverter is now
48 um and 144 um at l = 0.26 um with a 6 pF coupling capacitor, which gives 279 fs at 352 uA.

Bias outputs 5% low
^^^^^^^^^^^^^^^^^^^

With the output PMOS at exactly twice the core PMOS, the 100 uA outputs gave 95.4 uA at typical.
The core diode sits at about 0.74 V source-to-drain and the outputs at about 0.67 V, and at
l = 0.5 um that difference is enough. The outputs are now 2.1 times the core device (21 um), which
gives 100.0 uA at typical.

Bench CPU time
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - bench
     - CPU time at typical
   * - ``bbpd_tb``
     - 8.2 min
   * - ``ref_buffer_tb``
     - 27 s
   * - ``bias_tb``
     - 4 s
   * - ``adc_driver_tb``
     - 17 s

Logic and co-simulation
-----------------------

Ports wider than 32 bits lose bits in d_cosim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Verilator shim that ``vlnggen`` compiles sets and tests each port bit with
``1 << n`` on a plain int. A probe module with one 40-bit port showed it: input
bits 39 and 33 never reached the model, and output bit 39 followed bit 7. The
wrapper ``pll_ctrl_cosim`` therefore carries its 96 input bits and 160 output
bits as 32-bit words. Verilator keeps ports of one width in declaration order,
and ``make cosim`` fails if the generated ``inputs.h`` or ``outputs.h`` lists
the words in any other order.

vlnggen wrote a library named .so
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``vlnggen`` takes the library name from the first argument that ends in
``.v``. With only ``.sv`` sources it wrote ``build/cosim/.so`` and
``_obj_dir``. The make target now passes the wrapper through a link named
``pll_ctrl_cosim.v``, which gives ``build/cosim/pll_ctrl_cosim.so``.

Icarus warned on part selects in always_comb
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first filter took the carry of the integrator and fine sums as part selects
inside ``always_comb``, and ``iverilog -g2012`` printed "constant selects in
always_* processes are not fully supported" for each. The sums are now split
into a carry and a result by continuous assignments, and both linters run clean.

The bench checker read integ_start one count low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``filter_tb`` passed a correct run with ``errors = 1``. The setting reached the
control section through ``.csparam`` as 8386560 less 9.3e-10, so the floor of
the start frac count gave 13 instead of 14. Every setting is now rounded to an
integer before the reference model uses it.

Sign check tripped at the gear shift
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sign check compared the code position (16 fine codes plus frac units)
with the previous cycle in every narrow-gear update. At the shift the
proportional part leaves the fine bank, so the fine code falls by ``kp_wide``
while the integrator is kept, and the check counted one sign error. The
position check now skips the shift cycle, and the reference model still checks
every code there.

Icarus flagged known outputs as unknown
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A quick reset check in Icarus 13 applied ``$isunknown`` to the concatenation of
every ``pll_ctrl`` output (139 bits) and reported unknowns after reset, although
each port printed fully known. A probe showed that ``$isunknown`` on any
concatenation wider than 128 bits returns 1, while the same width held in one
variable returns 0. A reset test must therefore check each output port on its
own.

Bench CPU time
~~~~~~~~~~~~~~

The times below are for one ngspice thread on ``filter_tb`` (100 reference
cycles, 200 ps maximum step), measured around ``signoff sim``.

========  ============  ==================
corner    CPU time (s)  result
========  ============  ==================
typical   186           ``errors = 0``
slow      174           ``errors = 0``
fast      155           ``errors = 0``
========  ============  ==================

Nearly all of it is spent in the 142 kit buffers. The same deck with the output
buffers removed and the checks read at the bridge outputs ran in 6 s at
typical, so the co-simulation itself costs little.

Measurements
------------

Duty glitch check never tripped
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``duty`` refused a period that did not hold exactly one falling edge, but
crossings of one threshold always alternate between rising and falling, so the
check could not fire. A runt pulse instead split a period in two and biased the
mean duty without any error. A glitch always leaves one part at most half the
period long, so ``duty`` now raises on any period shorter than half the median
period, and the glitch case in ``tests/test_measure.py`` covers it.

Reversed band passed the overlap formula
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Applied as written, 100 (top[b] - bottom[b + 1]) / (top[b] - bottom[b]) gives a
large positive overlap when band b + 1 lies below band b, which is what a coarse
bit at half weight does. In the test case with band 8 below band 7 that pair
read 220% and the minimum was 60%, so the overlap row would have passed.
``band_overlap_pct`` now treats a pair that does not rise at both ends as a
reversal and reports its smaller end shift as a share of band b, which is zero
or negative and fails the overlap row.
