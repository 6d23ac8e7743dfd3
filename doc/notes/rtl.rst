Logic and co-simulation notes
=============================

Ports wider than 32 bits lose bits in d_cosim
---------------------------------------------

The Verilator shim that ``vlnggen`` compiles sets and tests each port bit with
``1 << n`` on a plain int. A probe module with one 40-bit port showed it: input
bits 39 and 33 never reached the model, and output bit 39 followed bit 7. The
wrapper ``pll_ctrl_cosim`` therefore carries its 96 input bits and 160 output
bits as 32-bit words. Verilator keeps ports of one width in declaration order,
and ``make cosim`` fails if the generated ``inputs.h`` or ``outputs.h`` lists
the words in any other order.

vlnggen wrote a library named .so
---------------------------------

``vlnggen`` takes the library name from the first argument that ends in
``.v``. With only ``.sv`` sources it wrote ``build/cosim/.so`` and
``_obj_dir``. The make target now passes the wrapper through a link named
``pll_ctrl_cosim.v``, which gives ``build/cosim/pll_ctrl_cosim.so``.

Icarus warned on part selects in always_comb
--------------------------------------------

The first filter took the carry of the integrator and fine sums as part selects
inside ``always_comb``, and ``iverilog -g2012`` printed "constant selects in
always_* processes are not fully supported" for each. The sums are now split
into a carry and a result by continuous assignments, and both linters run clean.

The bench checker read integ_start one count low
------------------------------------------------

``filter_tb`` passed a correct run with ``errors = 1``. The setting reached the
control section through ``.csparam`` as 8386560 less 9.3e-10, so the floor of
the start frac count gave 13 instead of 14. Every setting is now rounded to an
integer before the reference model uses it.

Sign check tripped at the gear shift
------------------------------------

The first sign check compared the code position (16 fine codes plus frac units)
with the previous cycle in every narrow-gear update. At the shift the
proportional part leaves the fine bank, so the fine code falls by ``kp_wide``
while the integrator is kept, and the check counted one sign error. The
position check now skips the shift cycle, and the reference model still checks
every code there.

Icarus flagged known outputs as unknown
---------------------------------------

A quick reset check in Icarus 13 applied ``$isunknown`` to the concatenation of
every ``pll_ctrl`` output (139 bits) and reported unknowns after reset, although
each port printed fully known. A probe showed that ``$isunknown`` on any
concatenation wider than 128 bits returns 1, while the same width held in one
variable returns 0. A reset test must therefore check each output port on its
own.

Bench CPU time
--------------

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
