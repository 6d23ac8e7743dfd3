Loop notes
==========

Settling run far too slow with the bank drivers and a fixed step
-----------------------------------------------------------------

The first settling deck put the 138 kit buffers between the logic and the phase model and ran
with a 10 ps print step, which ngspice also takes as its largest step. Thirty reference cycles
took 484 s, about 16 s a cycle, so the run would have taken four hours. The phase model reads
only the control levels, so in the settling run the bridges drive it directly and carry the
buffers' delay (60 ps, sg13g2_buf_1 at light fan-out in the gate-delay table). The largest step
is 50 ps and the step control refines it at the edges. Thirty cycles then took 37 s. The ten
transistor cycles keep every buffer.

Phase error read from the waveform carried the time step
--------------------------------------------------------

With steps of up to 200 ps the divided edge, read by interpolating the model's output waveform,
scattered by about 1.5 ps from cycle to cycle where the true edge moved by 0.06 ps. The error is
now read from the phase model's own state, which gives the instant at which the edge is due.
The reference edge still comes from the transistor waveform of ``ref_clk``.

Lock point about 50 ps after the reference edge
-----------------------------------------------

The first settling run locked with its decisions split evenly at a phase error of about +50 ps,
and the criterion, centred on zero, reported an unsettled run with every late decision counted
as early. The sense amplifier resolves the data crossing some tens of picoseconds after
``ref_clk`` passes mid-swing (46 ps in the detector bench). This is a static phase offset of
the loop. The settling criterion now takes the lock point as the median error over the last 200
cycles and judges the spread about it.

Narrow gear too slow to take up the wide gear's residue
-------------------------------------------------------

At the gear change the integrator still carries up to about 1 LSB of the wide gear's dither,
which is more than the narrow proportional step of about 0.5 LSB. With Ki/Kp of 1/256 the phase
drifted by 20 ps over 300 cycles before the integrator caught up, and the run ended unsettled.
Ki/Kp is 1/128 in the settling run, inside the plan's range of 1/128 to 1/512, and the run lasts
850 cycles.
