Control logic
=============

``rtl/pll_ctrl.sv`` runs on ``ref_clk``. Every output reaches the analog blocks through a kit
buffer cell, and every analog input passes a kit buffer before the logic.

Loop filter
-----------

The filter is built. The decision is +1 when the divided clock was late and -1 when it was
early. The integrator holds ten integer bits (the fine code) and fourteen fraction bits and
saturates at both ends. Its top four fraction bits drive the 15 frac units of 1/16 fine LSB,
so the integral path moves in steps of 1/16 LSB. In the wide gear the proportional path adds
``kp_wide`` fine codes to the integer part. After ``wide_cycles`` updates the proportional gain
halves every ``shift_cycles`` updates, ``shift_steps`` times, with ``ki_wide`` kept, so that the
integrator's offset shrinks before the narrow gear takes over. In the narrow gear the
proportional path moves the 96 prop units of 1/32 fine LSB about their centre of 48, by
``kp_narrow`` units, and the integrator steps by ``ki_narrow``. No gear change steps the
integrator. Every output is registered, so the codes change one clock-to-output delay after the
edge that took the decision.

.. list-table:: Filter registers
   :header-rows: 1

   * - field
     - bits
     - unit
   * - ``kp_wide``
     - 7
     - fine codes
   * - ``ki_wide``, ``ki_narrow``
     - 16 each
     - 2^-14 fine LSB a cycle
   * - ``kp_narrow``
     - 6 (clamped to 48)
     - prop units
   * - ``wide_cycles``
     - 16
     - updates
   * - ``shift_cycles``, ``shift_steps``
     - 12, 3
     - updates, halvings
   * - ``coarse_start``, ``integ_start``, ``narrow_start``
     - 6, 24, 1
     - state loaded by reset

.. list-table:: Filter outputs
   :header-rows: 1

   * - port
     - meaning
   * - ``coarse[5:0]``
     - band, held at ``coarse_start`` until the band search exists
   * - ``fine_bin[5:0]``, ``fine_therm[14:0]``
     - fine code, binary low bits and thermometer of the top four bits
   * - ``frac[14:0]``
     - thermometer of the integrator's top four fraction bits
   * - ``prop[95:0]``
     - thermometer of the proportional count
   * - ``narrow``
     - gear flag

In ngspice the filter runs through ``d_cosim`` on a Verilator build (``make cosim``). The
wrapper ``rtl/pll_ctrl_cosim.sv`` carries its inputs and outputs in 32-bit words, because the
co-simulation shim loses bits of wider ports, and ``tobalo/cosim.py`` writes the bridges and
register constants of a deck.

d_cosim drives every output at 0 at the operating point and runs the model first at its first
input event. A deck that must start at the reset state (the ten transistor cycles) therefore
wakes the model with an edge on a spare input bit at 1 ps and holds each output at its reset
level until 0.5 ns, by which time the model drives the same level. The same deck reads
``integ_start`` through input bridges from sources that its control section alters while reset
is held, so the start word can follow the DCO's measured frequency.

Parts not built yet
-------------------

The parts below are described here with the rules that their benches must show. Each stands
in ``signoff/pending``.

Start-up sequencer
   After reset the bias is enabled, the logic waits 5 us for the DCO amplitude and sets the fine
   code to mid-range. While the reference monitor holds the sequencer, the bias, the DCO and
   the feedback divider stay enabled, and the sequencer restarts at the band search.

Band search
   Binary over the six coarse bits, each decision from a count of divided edges over 1024
   reference cycles. The chosen band is then compared with its neighbour on the target's
   side over 2048 cycles each, and the band with the smaller signed error is kept.

Fine-step measurement
   Counts over 4096 cycles at fine codes 0 and 1023. If the target count does not lie between
   them, less a guard of 64 codes, the neighbouring band is tried once and then ``cal_fail`` is
   set. Otherwise the count difference gives the fine LSB in hertz and sets Kp and Ki.

Gain refinement
   In narrow gear a small known pattern is applied to spare prop units and correlated with
   the decisions, which measures the detector gain directly, and Kp is set from the result.
   Its steps are sized from the measured error so that it ends within five windows of 4096
   cycles. Lock is asserted only after it has finished.

Lock detection
   Lock needs the integrator within a small window for 1024 cycles, the fine code at least 64
   codes from either end, between 40% and 60% early decisions, and the divided count over
   4096 reference cycles within one of the reference count. The last condition holds lock too,
   so a loop that slips cycles clears it. Loss of lock restarts at the band search, at most
   twice before ``cal_fail``.

Reference monitor
   Clocked by the divided clock, it clears lock and holds the sequencer after 8 divided cycles
   with no reference edge.

ADC ratio register
   Accepts 8 to 32 only. A new word is held in the ``ref_clk`` domain, and a toggle synchronised
   by two flops on the ADC divider's output loads it at a period boundary. Reset sets the held
   word asynchronously to the register's reset value and resets both ends of the toggle
   together, so a reset always loads a legal ratio. The feedback divider's word is wired to 32.
