DCO design notes
================

Failures met while the DCO was designed, with their causes and fixes. Figures are from the
schematic.

Start-up spike from .ic on the tank
-----------------------------------

The first transients set the tank nodes 0.8 V apart with ``.ic``. The operating point then holds
that difference across the coil, so the coil started with hundreds of milliamps in it and the tank
rang to 5 V in the first cycle. The benches now start from a balanced operating point and a 2 pC
differential kick (20 mA for 100 ps), which leaves the tank near its final amplitude.

Fine step of a varactor straight on the tank
--------------------------------------------

A minimum ``sg13_lv_nmos`` with ``rfmode=1`` changes by about 0.45 fF between its states at the
tank common mode, which gives about 146 kHz a code at 3.2 GHz, three times the limit. Each unit now
couples its varactor through a cap_cmim divider (2.7 fF from the tank, 2.04 fF to vss a unit), and
the divider node is held at vdd. The varactor then sees 0 or -vdd, so it moves between inversion and
depletion whatever the tank swing.

Divider node drooping under gate leakage
----------------------------------------

The divider node was first held at vdd by an off PMOS. Gate leakage of the on varactors pulled
large segments down to 0.61 V at typical and 0.48 V at fast, while at slow the hot PMOS leaked
enough to hold 1.1 V. The step per unit then depended on the segment size and the corner, and the
step from fine code 63 to 64 reached 6.6 LSB at slow. The pull-up is now an on PMOS (gate at vss,
l=1u, 0.15u a unit and scaled with the segment), about 170 kohm a unit. The 63 to 64 step is then
0.92, 1.03 and 1.21 LSB at slow, typical and fast in the small-signal bank deck.

Bits 0 and 1 of the rf model
----------------------------

With ``rfmode=1`` the kit adds 40 nm to the charge length of devices with fewer than three fingers.
Bits 0 and 1 (one and two fingers) stepped twice as much a unit as the segments. Their lower plates
are larger to bring them back to one and two units at typical. At fast they read 1.035 units a
finger, which is what leaves the 1.2 LSB step at fast.

rhigh pull-ups stopping the transient
-------------------------------------

With an rhigh pull-up (l=13.5u, about 40 kohm) on each of the 222 small-bank nodes, every transient
of the whole DCO stopped at 1.1 ps with "Timestep too small" on tank_p, with or without the kick.
The cause was not found. The same deck with PMOS pull-ups runs, so the small bank uses PMOS
pull-ups like the fine bank.

Small units drifting against the fine LSB
-----------------------------------------

With the plain divider, the frac and prop units read 0.93 and 1.10 of their share of the fine LSB
at slow and fast. Their divider nodes hold mostly mim capacitance, while a fine unit's node is
about a third MOS, so the two moved apart as mim and MOS capacitance moved over the corners. The
small-unit pull-ups are now wider than needed (0.39u and 0.525u), which adds MOS capacitance to those
nodes. The units then hold within 1.6% of 1/16 and 1/32 LSB at all three corners.

Bank capacitance lost in print precision
----------------------------------------

The bank deck first echoed the capacitance of each whole bank (about 1.5 pF) and took differences
in Python. Six printed digits leave about 1.5 aF of resolution against a frac unit of 2 aF, and frac
read 4% low at slow. The deck now takes the differences in ngspice and prints those.

Coarse branch losses
--------------------

The first coarse bank held its switch nodes with 18 kohm rhigh resistors and 12u a unit of switch.
The closed branch had a Q of 49 to 51 and the open branch of bit 0 only 3.3, because the bias
resistor loaded the floating plate. The switch is now 16u a unit and the resistors 180 kohm, which
gives a closed Q of 60 to 65 and an open Q above 50 in a small-signal deck of bits 0 and 5.

Core unpowered at the operating point
-------------------------------------

In ``dco_tb`` the DCO first shared the vdd node with the two dco_buffer instances and the code
buffers. The operating point then converged with the core unpowered (tank at -0.79 V, ibias at
-1.41 V, no core current). The same netlists with the DCO on a supply source of its own converge to
the right point (tank at 0.584 V, 7.2 mA), and both benches now use one. The cause was not found.
Any deck that puts the DCO on a shared vdd should check the tank common mode after the operating
point.

Simulation time of the whole DCO
--------------------------------

The first transient (11 ns, 4 ps step) took 241 s. Most of it was the ``rfmode=1`` model, whose
NQS network adds 44 equations a device, and the 222 small-bank varactors alone gave about 10 000
of the 13 268 equations. The small bank uses the standard model, and its ratio to the fine LSB is
checked at each corner. The sign-off deck ties the code lines to their rail through 2 kohm in place
of 138 buffer cells, and runs 5.5 ns at a 6 ps step. One transient then takes about 25 s.

CPU time at typical
-------------------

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
