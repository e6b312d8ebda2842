.. ============================================================================
.. design_failures.rst     Design failures met and their fixes
.. ============================================================================

Design failures
===============

Each note gives the failing case, its cause and the fix. Figures name the run
that showed them.

1. Sensor charge returning into a divider midpoint
--------------------------------------------------

The plan drove SNS_DRV from a res_high_po divider whose low leg returns to a
common-mode node. Worked by hand for C1 = 15 pF: at each transition the sensor
takes 1.2 pC, and 96% of it flows through the small leg into the return node.
With 20 pF of decoupling there, the return node jumps by tens of millivolts
and recovers over microseconds, and comparator B sees that error (1 + C1/C2)
times at its crossing 0.63 us later, several %FS. No resistive return node of
reasonable current is stiff enough.

Fix: a unity-gain class-AB buffer (gadmora_drvbuf) drives SNS_DRV from the
unloaded divider tap DREF, so the sensor charge comes from the supply.

2. Floating-midpoint chain amplifies resistor mismatch
------------------------------------------------------

The first ratio network took the drive level from a chain R5-R6-R6-R5 between
comparator A's two outputs, with the midpoint left floating so that no switched
current returned anywhere. The midpoint then moves with the state of A whenever
the two R5 differ, and the drive level becomes R6 against the difference of the
two R5: their mismatch is amplified about R5/(2·R6), six times. The refnet
bench with 30 mismatch samples (signoff sim with ``--samples 30``, tt) gave
sigma(Vd) = 0.46%, about 0.4 %FS of zero error from this alone.

Fix: the level that sets K1 now comes from a rail-referenced divider (R5
against RT parallel RB, tap DREF). The same bench gives sigma(K1) = 0.11%. The
chain survives only as the ramp drive X, whose level scales T1 and T2 but does
not enter T2/T1.

3. Slow recovery with a large ramp resistor
-------------------------------------------

Driving a 1.41 MOhm R7 straight from comparator A's output needs no divider,
but SNS_COM then returns to the virtual ground with R7·(C1 + C2) = 28 us after
the integrator saturates at power-up. The transfer bench with stand-in
comparators showed SNS_COM at 2.6 V for over 30 us after the supply ramp.

Fix: R7 = 41.6 kOhm from the chain tap X, whose Thevenin resistance is 99k, so
recovery takes 2.8 us.

4. Lead network kicks OUTP at every edge of A
---------------------------------------------

CL2 (VA to AP) in series with CL1 (AP to OUTP) passes 1.4 pC from each VA edge
into OUTP. The transfer bench at tt, C1 = C2 = 10 pF, with the integrator as
transistors showed OUTP jumping 0.6 V within a nanosecond, SNS_COM following
it, and comparator A switching three times at one edge (A edges per loop 3,
T1 = 5.15 us instead of 10 us).

Fix: XCK, 0.77 pF from VAB to OUTP, injects the opposite charge at the same
instant. The same run then gave 2 A edges per loop and T1 = 10.28 us.

5. Comparator A pulses back at large overdrive
----------------------------------------------

The first comparator chained transimpedance stages with resistive feedback. In
the converter, A's output fell back to 0 about 11 ns after a rising decision
while its input difference was +0.3 V, so the loop switched twice (transfer
bench, tt, 4 A edges per loop). Its delays also moved 5 to 14 ns between 1.62
and 1.98 V because its stage thresholds followed VDD.

Fix: both comparators were redesigned as open-loop two-stage comparators biased
from mirrors, whose delay follows the bias current, not VDD.
