Divider and DCO buffer design notes
===================================

The feedback and ADC dividers are the modular 2/3-cell chain of *A Programmable
Frequency Divider Having a Wide Division Ratio Range, and Close-to-50% Output
Duty-Cycle* (Zhang, 2007, sections 3.1 to 3.3). Each divider is fed by its own
``dco_buffer``. The first cell is CML (``cml_cell23``), ``cml_to_cmos`` converts
its output, and three TSPC cells (``tspc_cell23``) follow. ``divider_control``
holds the ratio word, adds S0 AND toggle into S[5:1] and gates the range
extension, and ``toggle_flop`` gives the final divide-by-2.

Signal levels
-------------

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
--------------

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
---------------

Wide single-finger devices
~~~~~~~~~~~~~~~~~~~~~~~~~~

A 96 um tail drawn as one finger, mirrored from a 4 um diode at 100 uA, carried
4.4 mA where 2.4 mA was planned. The gm/ID tables are for 1 um single-finger
devices and do not scale to one very wide finger in this model. Every wide device
is now split into fingers of about 4 um, and each mirror uses the finger width
of its diode, which gave 2.4 mA.

Clock-coupled tails in the CML cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A version of ``cml_cell23`` that coupled the clock onto the tail gates through
cap_cmim, to save one stacked device, got only 0.18 V peak to peak of clock on
the tails because of the divider formed with the tail gate capacitance. The
latches swung about 0.1 V and did not divide. The cell went back to a current
source, a clock pair and a data pair. The buffer output is lowered by a resistor
shared by both loads, so the clock pair keeps its drain-source voltage.

Latch gain
~~~~~~~~~~

With 10 um data and hold pairs at 0.4 mA the loop gain of the hold pair was
below one, and the latch outputs followed the clock with about 0.15 V of swing.
Data and hold pairs of 20 um at 0.5 mA a side (gm/ID near 10) give a gain of
about two on a 0.31 V swing, and the cell divides up to 5.2 GHz at typical.

Modulus timing of the first cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In ``divider_tb`` at typical the second cell's ``mod_out`` reached the CML cell
330 ps after its ``out`` rose, against an input period of 312 ps, so a cell that
samples ``mod_in`` one edge after ``out`` rises would miss it at odd ratios. The
swallow condition now uses ``out`` delayed by one clock (the ``mod_out`` flop)
and the CMOS AND of ``mod_in`` and ``p``, which moves the sample to the second
edge.

Modulus timing of the TSPC cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the sampling of section 3.1 in the TSPC cells, ``divider_tb`` counted 16 at
ratio 32 at the slow corner. The third cell's ``mod_out`` reached the second cell
about 550 ps after the clock edge that launched it, against a 625 ps period, and
its window then covered two sampling edges, so the second cell sent two modulus
pulses a period. The TSPC cells now use the same two-edge sampling as the CML
cell.

Start-up period
~~~~~~~~~~~~~~~

After the supply ramp the first output period is longer than the ratio (12 input
periods at ratio 8), and an average over the first three periods read 9.3. The
bench now prints every period on its own and starts its windows after 10 ns.

Level shifter edges
~~~~~~~~~~~~~~~~~~~

With the input on the diode side of the PMOS mirror, the output of
``cml_to_cmos`` pulled up through the mirror, and in divide-by-3 at 3.6 GHz at
the slow corner its short high pulse no longer reached the rails (1.09 V high,
0.61 V low at 4 GHz). The pair now pulls the amplifier node down on the rising
input, which is the fast edge of a mirror load, and three inverters restore the
polarity. It switches rail to rail up to 4 GHz at the slow corner.

Operating point at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the slow corner ngspice found no operating point for ``divider_tb`` once the
bench held more than one divider, and later not even for one divider fed by kit
buffers. Gmin stepping, source stepping, a larger iteration limit and a 1 TOhm
shunt on every node all failed. The bench now ramps its supplies from zero over
1 ns, so the operating point is the trivial one and the divider starts as it
would at power-up. The three ratios are run one after another on one divider.
Note that a deck built around the divider needs the same ramp, or a
``.ic`` on its flops, at the slow corner.

Measures against a vector
~~~~~~~~~~~~~~~~~~~~~~~~~

A ``meas ... when v(out)=half`` with ``half`` a control-language vector fails in
ngspice ("Cannot evaluate half"). The benches compare against a resistor
divider node (``v(half)``) and pass times to ``td`` and ``from`` with ``$&``.

Ratio 9 at the slow and fast corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ratio 9 ``divider_tb`` counts 9 at typical but 8 at the slow and fast
corners, while 8 and 32 count right at all three. The first cell never swallows
there, so p0 (S0 AND toggle through the half adder) is not high at the edge on
which the first cell samples ``mod_in``. The toggle flop is clocked by the same
``mod_out`` that opens that window, so p0 changes inside it, and its delay
against the sampling edge moves with the corner. This is open. Retiming the
carry input on the falling edge of the toggle clock, which is well away from the
sampling edge, is the next step.
