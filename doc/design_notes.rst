.. ============================================================================
.. design_notes.rst   Design failures met on vitora, with cause and fix
.. ============================================================================

=====================
vitora design notes
=====================

Each note gives what failed, its cause and the fix. Figures name the run that
made them, and all of them come from schematic netlists.

1 Sequencer and gain transient
==============================

1.1 One-hot register captured a wrong state
-------------------------------------------

In the first typical gain transient the one-hot lines read 0, 0, 0, 1, then
1 and 0 high together, then 1 again, at polarity 1. The same gate netlist in
Icarus rotated correctly. Run alone in ngspice with the bench's clock buffer
(sg13g2_buf_1) driving all 23 flip-flops, the register went from state 1 to
no state at all. With a 10 ns maximum step the same netlist rotated
correctly, so the race between the counter and the one-hot register was
resolved wrongly by too long a time step at the clock edge.

Fix: synthesis puts an sg13g2_buf_8 root buffer on each clock (clkbufmap),
and the gain bench writes every rising clock edge as ten 0.2 ns PWL
segments, so the solver must step through the flip-flops' switching. The
gate netlist alone then rotated correctly with a 1 us maximum step. The gain
transient counts every clock period in its windows whose state is not the
next one (own row rotation), so a recurrence fails the run.

1.2 Gain transient had no operating point
-----------------------------------------

With en low at the start the op-amps carry no current, and the initial
operating point of the gain transient failed with 'timestep too small' at
the bridge. The supplies and the excitation now ramp from zero in 1 us and
the transient starts with uic, which is also how the part powers up.

1.3 Held states did not converge under mismatch
-----------------------------------------------

Sixteen DC operating points of vitora_core converged at typical without
mismatch (mean error -0.00168 %), but with a mismatch sample the second
point failed gmin and source stepping at a switch-driver latch node
(xd_en.xb) and fell back to a transient operating point that did not end.
Raising the iteration and stepping counts, or adding rshunt, did not help.
The held bench now runs one transient from a supply ramp, steps the state
lines through the eight states with the excitation reversed in the middle
of each 16 us state, and reads each level over the microsecond that ends
0.5 us before it changes. The typical mean error was -0.00228 % this way.
The 0.0006 % between the two methods is settling and solver tolerance.

1.4 ngspice control-language traps
----------------------------------

In a let expression, '>' is read as output redirection, so comparisons use
gt and lt. meas avg with from and to computed in a foreach loop failed on
the first pass with 'out of interval' and reported a different end time on
the next, so the window averages are taken in Python from wrdata output.
