Periphery design notes
======================

The detector (``bbpd``) is a StrongARM sense amplifier clocked by ``ref_clk``. Each sense node
drives its own inverter into a NOR latch, and a kit flip-flop clocked by the inverted clock retimes
the latch output as ``early``. The reference buffer AC-couples the pin into a self-biased inverter
with rhigh feedback, followed by three inverters. The bias block is a constant-gm reference on rppd
with a start-up branch and enable switches on both gate lines. The ADC clock driver buffers q and
q_n in two matched chains whose first two stages are tied across by keepers, so each output edge
falls midway between the two input edges, and a trimmed inverter drives the ADC clock input.

Results
-------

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
~~~~~~~~~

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
---------------

Detector decisions leaned toward the previous decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first cut the sense nodes of the StrongARM stage drove a NAND set-reset latch directly. The
bench showed a test edge between 0.3 and 2 ps late still read as early when the decision before it
had been early, and as late when it had been late (``hysteresis_count = 4`` in ``bbpd_tb``, typical).
The input capacitance of a NAND input depends on the state of its other input, so the latch state
unbalanced the sense nodes. Each sense node now drives its own sg13g2_inv_1, and a NOR latch follows.

Detector flip point lies far from zero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A sweep of plus and minus 20 ps around the clock edge gave the same decision everywhere. The sense
amplifier integrates the input difference over the first tens of picoseconds after its tail turns
on, so the decision flips with the data crossing about 48 ps after the clock's 50% point. This is a
static phase offset of the loop and costs no gain, so the bench now finds the flip point by
bisection first and sweeps the listed offsets around it.

Time step collapsed at pwl corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector bench stopped with ``Timestep too small`` on ``vsup#branch`` at a corner of the data
waveform whenever the detector had just decided late, with trap and with gear alike. A print step
of 0.5 ps and an ideal supply source together caused it. The bench now uses a 10 ps print step
(the 2 ps maximum step is unchanged) and feeds the supply through 0.1 ohm.

Comparisons in a control section
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In ngspice's control language ``>`` redirects output to a file, so ``let d = a > b`` wrote a file
named after the right-hand side and every decision read 0.6. The benches use ``gt``, ``lt``,
``eq`` and ``ne``.

Reference buffer noise above its share
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first input inverter (6 um and 12 um at l = 0.13 um, 47 uA average) gave a steep edge, but the
noise estimate in ``ref_buffer_tb`` came to 495 fs rms per edge at typical. The rms timing noise of a
self-biased inverter goes as sqrt(kT / (gm tau)) over the input slope, where tau is the output time
constant, and a load capacitor at stage1 only traded slope for bandwidth (478 fs with 150 fF). The inverter is now
48 um and 144 um at l = 0.26 um with a 6 pF coupling capacitor, which gives 279 fs at 352 uA.

Bias outputs 5% low
~~~~~~~~~~~~~~~~~~~

With the output PMOS at exactly twice the core PMOS, the 100 uA outputs gave 95.4 uA at typical.
The core diode sits at about 0.74 V source-to-drain and the outputs at about 0.67 V, and at
l = 0.5 um that difference is enough. The outputs are now 2.1 times the core device (21 um), which
gives 100.0 uA at typical.

Bench CPU time
--------------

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
