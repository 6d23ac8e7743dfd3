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
``kp_wide`` fine codes to the integer part. In the narrow gear it moves the 96 prop units of
1/32 fine LSB about their centre of 48, by ``kp_narrow`` units. The gear changes after
``wide_cycles`` cycles and keeps the integrator, so the change makes no step in frequency.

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
