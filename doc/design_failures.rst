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

Fix: comparator A was rewritten as a two-stage comparator (NMOS pair, mirror
load, PMOS gain stage, inverters) whose output stays monotonic when the input
jumps after a decision, and its OUT and OUTB paths were matched by a
transmission gate. A later version adds preamplifier stages, a 9 fF hold
capacitor on the inverter input and 200 fF on the pair's tail; with it the
transfer bench gives 2 A edges per loop period at every corner.

6. Parasitic capacitance at AP turns the lead into a lag
--------------------------------------------------------

On a ramp the network at AP advances comparator A by
R1·(a·CL1 − (1 − a)·(CL2 + Cp)), where Cp is the capacitance from AP to ground:
poly bodies of R1 and R2 and the input pair of A. The first values ignored Cp.
With R1 = 1.6 MOhm and Cp near 0.23 pF the network lagged by about 170 ns
instead of leading by 100 ns, and the transfer bench at tt gave −7.0 %FS at
C1 = 5 pF.

Fix: the lead is designed with Cp included and set from the typical transfer
bench.

7. Lead memory bends the transfer at C1 = 15 pF
-----------------------------------------------

With a = 0.25 the capacitor across R2, needed to keep A's positive feedback
ahead of the charge jump, leaves the network little lead per unit of settling
time: a lead of 150 ns needed about 2 us of settling. At C1 = 15 pF a half
period is 3.75 us, so each jump was still settling when A next switched. The
transfer bench at tt ran from −3.4 %FS at C1 = 5 pF to +2.8 %FS at 15 pF with
CL1 = 5 pF.

Fix: a = 0.4, with b = −0.16 taken from VBB so that K1 and VthA are unchanged.
The positive feedback is stronger, so CL2 = CL1/5 suffices and the settling
falls to about 0.55 us. The same bench then spans −0.68 to +0.79 %FS at tt.

8. Lead taken from OUTN follows the common-mode loop
----------------------------------------------------

A lead capacitor from OUTN into the low-impedance reference AN was tried to
avoid memory at AP. OUTP + OUTN drifted by 110 mV over about 1.5 us after each
jump while the CMFB settled, so the lead carried a C1-dependent error: −3.5 to
−14 %FS across C1 at tt.

Fix: abandoned; the lead stays on AP.

9. Complementary AN divider fed mismatch current into VCMR
----------------------------------------------------------

A's reference AN first came from a chain VB-R3-AN-R4-VCMR-R4-R3-VBB. With
mismatch the two halves no longer cancel, and up to 1 mV of square-wave ripple
appeared on VCMR, moving b and, through the filter, VCMI in step with VB. The
zero bench gave sigma = 0.48 %FS (30 samples, tt).

Fix: AN is held at VDD/2 by its own rail divider; VCMR carries no switched
current and its ripple is below 1 nV in the refnet bench. The zero bench then
gave sigma = 0.20 %FS with the same comparators.

10. Transfer bench time step too coarse
---------------------------------------

With reltol = 1e-4 and a 20 ns maximum step the transfer figure at tt,
C1 = 10 pF read +0.50 %FS; a 5 ns step or reltol = 1e-5 both gave +0.01 %FS.
The error moved from run to run by up to 0.4 %FS and had misled the first
setting of the lead.

Fix: every loop bench runs with reltol = 1e-5, which costs about 20% more time.

11. Gain error of the sensor-drive buffer tilts the transfer
------------------------------------------------------------

The first buffer had about 40 dB of loop gain, so SNS_DRV moved 0.991 times as
far as DREF. K1 is VthA over the drive level, so K1 read 0.9% high, which tilts
the ratio by about 0.8 %FS across C1 = 5 to 15 pF. With comparator B's delay
the transfer bench spanned 1.9 %FS at ss_cold and ff_hot, and no lead setting
kept both ends within 1 %FS (−1.12 %FS at ss_cold, C1 = 5 pF).

Fix: cascoded input pairs bring the gain error to 0.11% at tt. The transfer
bench then spans 0.07 to 0.68 %FS at tt with CL1 = 1.6 pF.

12. Cascoded buffer runs out of headroom at 1.62 V
--------------------------------------------------

The first cascode bias left the X-side NMOS cascode in triode at 1.62 V, so the
buffer's gain error rose from 0.07% at 1.8 V to about 0.4% at 1.62 V and
-20 C. The supply bench read 0.224% at tt, -20 C, over the 0.2% limit (0.113%
with the uncascoded buffer).

Fix: the NMOS cascode gate is set by a 320 kOhm res_high_po drop from the tail
node instead of an lvt diode, which leaves the cascode saturated at 1.62 V. The
supply bench then reads 0.114% at -20 C and 0.063% at 85 C.

13. Drive-level resistor simulated as a lumped element
------------------------------------------------------

The kit's res_high_po model puts a resistor's poly capacitance half at each
end, so the first-cut drive-level leg R5 (2.15 MOhm, w = 1, l = 6614, about
0.7 pF of poly) simulated as a lumped element, where the drawn resistor is a
distributed line whose middle sees about half a megohm. Modelled as ten equal
segments of the same total resistance, with nothing else changed, the transfer
bench at C1 = 15 pF gave −3.54 %FS at tt, −5.77 %FS at ss_cold and −1.80 %FS
at ff_hot, against +0.68, +0.50 and +0.67 %FS lumped. At C1 = 15 pF
comparator B decides about 0.6 us after each A edge while SNS_DRV still
settles, and it sees (1 + C1/C2) = 4 times the residue. The new drvbuf_step
bench, fed from the segmented first-cut network, settled in 1453 ns at tt.

Fix: every res_high_po whose nodes move within a loop period is a line of ten
separately contacted runs (gadmora_poly_line), and the drive-level divider was
lowered to R5 = 1.075 MOhm at w = 0.5 against four parallel 400 kOhm lines on
each rail (Rp = 50 kOhm, 9 uA). drvbuf_step then settles in 246 to 326 ns over
the three corners, against the 400 ns row drv_settle.

14. Resistors of unequal width drift apart over corners
-------------------------------------------------------

A drive-level divider with R5 at w = 0.5 against RT and RB at w = 2 gave
K1 = 8.854 at ss_cold and 9.149 at ff_hot, against 8.998 at tt (refnet
bench). The kit's width bias moves a narrow resistor further than a wide one,
so a ratio of two widths is not a ratio of squares over corners.

Fix: every resistor of the drive-level ratio is drawn at w = 0.5, with RT and
RB as four parallel lines. K1 then reads 8.997, 8.998 and 8.999.

15. Kickback of the buffer input pair into DREF
-----------------------------------------------

With the first-cut 144/1.5 input pairs at the raised current, DREF overshot by
1.1 mV (1.4% of the step) while the pairs' tail nodes followed the lagging
output, and drvbuf_step settled in 395 ns at tt. Pairs of 96/1 carry less gate
charge and settle in 301 ns, and 246 ns with the final tail current.

16. A settled drive level exposes comparator B's delay
------------------------------------------------------

Once SNS_DRV settled before comparator B decides, the transfer tilted the
other way: with the first-cut lead of 1.6 pF the transfer bench read +0.05,
+0.41 and +0.88 %FS at C1 = 5, 10 and 15 pF (tt) and +0.91 %FS at ss_cold,
15 pF. The slow drive level had been cancelling part of comparator B's
B-type delay. The lead was set again for the new drive level (see the
datasheet for its final value).

17. Comparator A switched back after its own edge
-------------------------------------------------

In the first two-stage cut the input pair's gate-drain capacitance, overlap
and fringe included (about 66 fF a side), carried A's own positive-feedback
step on AP into the first-stage outputs with the wrong sign for about 3 ns.
The transfer bench at tt, C1 = 5 pF, read 3 and then 4 A edges per loop
period. A cascode alone did not stop it, and a 200 fF tail capacitor fixed
only one edge.

Fix: a cascode with its gate at VDD and 66 fF MIM capacitors cross-coupled
from each input to the opposite cascode source, which cancel the pair's
gate-drain capacitance. Every transfer run since gives 2 A edges per loop
period.

18. Current cap on the clamped inverter at ff_hot
-------------------------------------------------

The comparators hold their conversion node near the first inverter's
threshold by two diodes, so that inverter idles at its crossing current. A
series current cap kept A within 12 uA at tt (12.26 uA, compa_delay bench),
but at ff_hot the inverter's crossing current exceeded the cap, its output
sat between the rails and the following inverters conducted: 184.9 uA idle.

Fix: the cap was removed. In the converter the inverter's channel length is
2 um, which holds its idle current to about 3 uA less than at 1 um at the
cost of about 4 ns of delay (compa_delay, tt, 26.6 to 29.8 ns).

19. Benches that shared one bias current or took kickback for a crossing
------------------------------------------------------------------------

The compb_noise bench fed its three comparator copies from one 1 uA source,
so B's falling delay read 70 ns there; each copy now has its own bias cell.
In the delay benches the pair's kickback just after the −0.3 V hold crossed
INN, so delay_rise_after_hold read 1412 ns at ss_cold, cm = 0.58; each
crossing is now looked for after the step before it.

20. PMOS loads at ss, −20 C and 1.62 V
--------------------------------------

A pfet_01v8 needs 1.14 to 1.21 V of gate-source voltage at 2 uA at ss and
−20 C, so PMOS loads pulled the first-stage outputs down to about 0.2 V at
1.62 V. Poly loads (res_high_po) are used instead, which also add about
0.1 mV of offset sigma where a PMOS mirror load adds about 0.4 mV.

21. Comparator A delay above 20 ns
----------------------------------

Comparator A sees the slowest ramp of the loop (0.6 of 43 mV/us at C1 =
5 pF), from 240 kOhm, and its offset target fixes a 60 um2 pair a side with
about 0.25 pF of input capacitance. Each of its three gain stages costs 4 to
11 ns within a 12 uA budget. Three attempts were recorded on the
compa_delay bench at ss_cold, cm = 0.42. The first two-stage cut gave
27.50 ns with an ideal 1 uA bias. The cascoded version gave 25.68 ns. The
version biased from the bias cell (0.79 uA at ss_cold) and trimmed to its
budget gave 29.08 ns. A two-stage version whose single-ended second stage
drove the inverters directly left a systematic offset of about 0.5 mV
(rise −1.28 ns, fall 40.99 ns at tt), so a third stage was kept. The row
compa_delay stays open with these figures. The delay is an A-type time, so
it shifts the ratio by a constant that the lead network at comparator A
cancels.

22. Comparator B's delay tilts the transfer
-------------------------------------------

With the two-stage comparators and the settled drive level, the transfer on
the extracted core read −2.26 %FS at C1 = 5 pF and −0.56 %FS at 15 pF (tt).
Comparator B's delay of about 15 ns on the slowest ramp is a B-type time,
0.104 %FS per ns at ratio −0.5 and 0.024 %FS per ns at +0.5, so it tilts the
transfer by about 1.2 %FS, and comparator A's 0.25 pF at AP removed about
60 ns of the first lead. No setting of the lead at comparator A can remove
a tilt.

Fix: comparator B compares OUTP with DRV through a divider of three equal
100 kOhm lines with 0.37 pF across each outer leg. B still switches where
OUTP crosses DRV, and on a ramp the capacitors advance the difference by a
time, which cancels B's delay at every slope. A first trial with 400 kOhm
in the middle leg and 0.4 pF gave no lead, because B's input capacitance
on the large middle leg lagged as much as the capacitor led, and 1 pF with
a 100 kOhm middle leg gave so much lead that the loop lost an A edge at
C1 = 15 pF. The lead at comparator A was set again to 2.0 pF, with CL2 =
0.4 pF and XCK = 0.28 pF. The transfer then reads −0.57 to +0.40 %FS over
all fifteen runs.

23. Supply current over 200 uA after the redesign
--------------------------------------------------

The faster drive buffer (34.4 uA) and the two-stage comparators took the
current bench to 208.4 uA at tt. The buffer's tail was trimmed from 30 to
26 times its reference (drv_settle 377 ns at ff_hot against 400 ns), the
first inverter of comparator A was lengthened (note 18), and the ramp
chain, the AN divider and the VCM divider were each doubled in resistance,
which keeps every ratio. The current bench then read 197.1 uA.

24. Unity-gain frequency of the first extracted core
----------------------------------------------------

The first extraction gave 1.916·10^8 rad/s at ss_cold, below the 2·10^8
rad/s row int_wu. The one-finger devices carried 2.8% less tail current than
the schematic's 16-finger device, and Magic counted the metal 4 above the
MIM top plate as 18.4 fF in parallel with Cc. The top plate is now a thin
metal 4 strip, the outputs are shielded and kept away from the folding
nets, and Cc is 0.37 pF, so the extracted core gives 2.13 to 2.31·10^8
rad/s.

25. Common-mode margin lost to routing
--------------------------------------

Routing every net to spines at the core's right edge put about 80 fF on
each CMFB node, and the extracted core's common-mode margin fell to 28° at
ff_hot. Spines over the rows for nets that stay among the transistors, short
CMFB rows with their own PMOS well and one row for the output stage brought
it back to 61.5°.

26. Reference bench tied the new DRV port to DREF
-------------------------------------------------

When comparator B's lead network joined the reference network, the refnet
bench first tied its new DRV port to DREF, so the 300 kOhm network loaded the
divider tap and the bench read K1 = 10.43 and Vd = 34.5 mV at tt. In the
converter DRV is the buffer's output, which carries that current. The bench now
ties DRV to its held SNS_OUT source, so the network carries no current, and
reads K1 = 9.000 and Vd = 39.99 mV.

27. Flow slack printed in seconds
---------------------------------

The first run of the flow bench printed slack_ns = 8.7e-09: the timing script
took OpenSTA's worst slack as it comes, in seconds, and the row, a lone
minimum of 0 ns, would have passed on any positive value however small. The
script now scales it to ns, and the bench takes the worst of its own two
corners and the flow's final report (8.34 ns, hold at the fast corner).

28. Model against the transistors at C1 = 15 pF
-----------------------------------------------

The first model kept the error budget's integrator terms, 2τ on T1 and T2 with
τ = (C1 + C2 + Cin)/(C2·ωu), over the front-end bench's A- and B-type times.
With ωu = 2.25·10^8 rad/s and Cin = 0.13 pF from the integrator bench at tt,
the model bench read T2/T1 within 0.02 % of the transistors at 5 pF and 0.05 %
at 10 pF, and 1.01 % short at 15 pF (2.44 % at ss_cold, 0.18 % at ff_hot).
At 15 pF the model's T1 and T2 are both about 8 ns short, as if τ were 22 ns
in place of 18 ns. A step of 2·Vd on SNS_DRV through C1 into the transistor
integrator, closed around the sensor and loaded as in the converter, gave a
first moment of 17.6 and 18.7 ns for the two steps at tt, so the small-signal
lag holds and the missing time lies elsewhere, most likely in the integrator's
answer to comparator A's edges through XCK and the lead capacitors, which the
front end's ideal integrator does not see. The transistor transfer at 15 pF
also rings for about four loop periods after its DC start, so the model bench
settles it for eight (3.797 µs against the transfer bench's 3.811 µs). The
first split of the front-end times took SNS_DRV's level late in each half as
the reference and left up to 135 ns of T1 unexplained, because SNS_DRV still
drifts within the half; the lead and drive terms are now defined so that the
front end's own T1 and T2 are exact. A bench that runs the transistor
integrator beside an ideal one under the same comparator edges was started
and not finished, so it is not counted as an attempt. Open after this first
attempt.

Second attempt, met. The transistor transfer at 15 pF and tt was rerun with
SNS_COM, VCMI, OUTP and SNS_DRV saved, and the front end at 15 pF for ten loop
periods. Three causes showed:

- At the default reltol the front end's half periods wandered by 2 to 5 ns
  from one loop to the next, so its lead and drive times carried that noise.
  With reltol = 1e-5, as in the transfer bench, they repeat to 0.02 ns.
- After each edge of comparator A, SNS_COM swings by up to 66 mV while the
  charge jump settles, and the area under the swing, 1.0 V·ns, takes 3.7 ns
  of charge from the ramp resistor. This is the finite ωu against the virtual
  ground's conductance 1/Rx: the closed loop scales the jump by
  1/(1 + 1/(Rx·C2·ωu)) just as it scales the ramp, and the first model scaled
  the ramp alone. The virtual_ground term now scales both (4.0 ns on T1 and
  T2 at 15 pF).
- The integrator bench ran on an ideal 2 µA, while the bias cell gives
  1.57 µA at ss_cold and 2.67 µA at ff_hot; ωu on the bias cell's current is
  1.72·10^8 and 2.99·10^8 rad/s against 2.13·10^8 and 2.31·10^8 on 2 µA. The
  model bench now runs the bias cell's bench first and passes its currents
  to the integrator bench.

With these the model bench read 0.082 % at tt, 0.239 % at ss_cold and 0.088 %
at ff_hot (signoff sim signoff/gadmora.toml model at each corner,
2026-12-24, commit 2ea4fe8).

29. Integrator loops with 10 pF on the sensor nodes: short-channel output stage
-------------------------------------------------------------------------------

With the specified 10 pF from SNS_OUT (and SNS_DRV) to ground, the
differential margin of the drawn core fell to −3.1° at ff_hot, C1 = 5 pF, and
the transfer oscillated at about 35 MHz (stability and transfer benches,
extracted core, before this work). SNS_DRV is no AC ground at the crossover:
the drive buffer's loop closes at 3 to 6 MHz (drvbuf_ac), so above that C1
floats and β rises to about 1 at every C1. In the cascode (Ahuja)
compensation the non-dominant poles lie at ωn² = gm2·gmc·Cc/(Cg·CL·(Cc+Cs)),
where Cg is the class AB gate node, gmc the NMOS cascode into SA and Cs that
node's own capacitance; with CL = 10 to 13 pF the pair sits near 50 MHz,
against a 35 to 45 MHz crossover. Raising Cc with the input pair's gm at a
fixed ωu leaves ωn unchanged, since ωn² does not depend on Cc when Cs is
small.

First attempt: the output devices at L = 0.15 (NMOS) and 0.35 µm (PMOS lvt)
instead of 0.5, with their replicas, so that gm2/Cg, the devices' fT, rises
about threefold at the same quiescent current; the input pair widened to
128 µm (gm/ID 24) for int_wu. Cause of failure: the output pole rose but the
crossover did not fall. Schematic runs of the stability bench at ff_hot,
C1 = 5 pF, with this integrator netlist swapped in (scratch copies, not a
project command) gave 5.3° with 10 pF on SNS_DRV and SNS_OUT (5.7° before)
and ωu = 2.16·10^8 rad/s at ss_cold. Doubling the output current on top gave
only 5° more. The short-channel stage was kept.

30. Integrator loops with 10 pF on the sensor nodes: a resistor in the compensation branch
-----------------------------------------------------------------------------------------

Second attempt: a resistor Rz of 3, 8 and 15 kΩ in series with Cc, to bring
the compensation's left-half-plane zero gmc/Cc down towards the crossover.
Cause of failure: the resistor adds to the current buffer's 1/gmc, so the
feedback through Cc turns resistive above 1/(Rz·Cc) and the pole splitting
is lost. The same schematic runs at ff_hot, C1 = 5 pF, gave 16.2°, −2.3° and
−14.4° with 10 pF on SNS_DRV and SNS_OUT, and the margin without parasitics
fell to −30° at 15 kΩ. Removed. The plan's series resistor Rs between the
output stage and SNS_OUT was analysed and not built: the feedback capacitor
C2 and the 10 pF both hang on the pin side of Rs, so SNS_OUT/V(stage) =
1/(1 + s·Rs·(Cx + C2')), a pole and no zero.

31. Integrator loops with 10 pF on the sensor nodes: lag network, redrawn class AB nodes
----------------------------------------------------------------------------------------

Third attempt: a lag network (Rz = 4.3 kΩ and Cz = 13 pF in series from each
folding node FA, FB to VSS) takes the loop gain down by 0.36 above 2.9 MHz
while the gain at 1 MHz, which the int_wu row reads, loses about a quarter.
The crossover falls to 7 to 17 MHz; the doublet costs about 7° there. The
floating class AB pair went to L = 0.15 and 0.35 µm and the NMOS cascode to
half its width, both to lighten the gate nodes; the CMFB-controlled sink
carries 2 of the branch's 10 µA, halving the common-mode loop gain; Cc is
0.25 pF. The schematic runs gave 56.3° worst over all 48 combinations at
the three corners, and ωu = 2.16·10^8 rad/s at ss_cold.

Cause of the remaining miss: the drawn core. The first redraw left 22 fF of
wiring on GPP and 17 fF on GNP, because the class AB devices' drains leave
their rows upwards and their gates downwards, so each gate node crossed two
channels on a spine. A schematic run with 20 fF added on GPP alone lost 9°.
The extracted core read 40.0° differential and 45.7° common mode (stability
bench at tt, C1 = 5 pF, signoff sim signoff/gadmora.toml stability on the
extracted core). The layout script can now contact a device's gates above
its diffusion; the class AB devices face the one channel between the output
rows, and GPP carries 16.9 fF, GNP 9.7 fF. The redrawn core reads 43.2°
differential at tt with 10 pF on SNS_DRV and SNS_OUT, and 47.7° common mode
at tt with 10 pF on all three nodes; the worst at ff_hot and ss_cold are
50.6° and 48.1°. Before this work the same cases read 10.0°/−3.1°
differential (tt, ff_hot) and −7.5° common mode (ff_hot).

Steps that were tried on the schematic with the extracted wiring added as
capacitors and not taken: a shorter PMOS cascode (+4°, but ωu at ss_cold
about 2.03·10^8, under the row's margin once extracted), 20 % more output
current (+3°, 10 µA more at tt, over the 194 µA budget), a larger Cz (+3°,
ωu at ss_cold 1.87·10^8 with the two steps before). Together they reached
54.5° on that estimate, which runs about 3° above the extracted core, with
ωu under the row. The loops stay short of 55° after three attempts: the
crossover that int_wu and the 1/(R·C) spread of the bias cell set, against
the output pole that 45 µA can drive into 13 pF. The rows pm_differential
and pm_common_mode stay open in signoff/pending with these best figures.

32. Model agreement after the lag network
-----------------------------------------

With the lag network in the integrator, the sign-off run read 0.649 % for
model_agreement at tt, all of it at C1 = 15 pF (0.02 % at 5 pF), against the
row's 0.5 % (signoff run signoff/gadmora.toml, this design). Cause: the model
took ωu from int_ac's gain at 1 MHz, where the lag network has already cut
the gain by about a quarter, while the ramp's lag 1/(β·ωu) and the virtual
ground's share 1/(Rx·C2·ωu) follow the gain below the doublet; both terms are
largest where C2 is smallest. Fix: int_ac also prints the gain-bandwidth at
100 kHz (wu_lf_radps, 3.35·10^8 rad/s at tt against 2.77·10^8 at 1 MHz), and
the model bench takes that figure. The model bench then read 0.107 % at tt
and 0.252 % at ff_hot; at ss_cold it reads 0.606 % at C1 = 15 pF, where the
row does not apply (signoff sim signoff/gadmora.toml model at each corner).
There the loop's crossover at β = 0.25 falls near the doublet, whose slow
settling the model's single τ leaves out; the model built from block
benches alone, the next piece of work, takes it up.

33. Model from block benches: AP's node as one pole
---------------------------------------------------

The first timing model built from block benches alone (gadmora/model.py
playing the loop half by half) took AP's node as one pole, with its time
constant and high-frequency shares read from the reference network's AC
response at 1 kHz and 200 kHz (τ = 0.82 µs at tt). Against the transistors
it was 12.09 % off in T2/T1 at C1 = 15 pF and 0.48 % at 12.5 pF (model
bench at tt, this design). Two causes. R1 and R2 are poly lines whose
distributed capacitance gives AP more than one time constant: after A's
own edge AP settles with 0.63 µs in its tail, not 0.82 µs, and the one-pole
fit left about 4 mV at AP where A decides at 15 pF, 3.8 µs after the edge.
And SNS_DRV is not held at its level by the drive buffer: comparator B's
network, three 100 kΩ lines from OUTP, loads the buffer's output
resistance, so SNS_DRV follows 0.63 % of OUTP's swing, and that current
through C1 slows the ramp by 0.63 %·C1/C2, 1.9 % at 15 pF. Fix: the model
bench tables AP after A's edge from a transient of the reference network
(model_refnet, VA stepped with OUTP at A's other level) and takes SNS_DRV's
share of OUTP from drvbuf_step (drv_from_outp, 0.0063 at tt).

34. Model from block benches: the lead from the AC response
-----------------------------------------------------------

With the tabled edge step and SNS_DRV's share of OUTP the model was 0.884 %
off at C1 = 15 pF and under 0.09 % at 5 to 12.5 pF (model bench at tt, this
design). At 15 pF the model's comparator A decided 9 to 17 ns later than the
transistors': its AP near the decision was up to 1.3 mV off. Part of it was
the lead: AC at A's level, with the pair balanced, gives 114.7 ns, but over
the last tens of mV before the decision the pair's input capacitance
changes, and a transient ramp of OUTP through A's level gives 117.0 ns at
40 mV/µs and 120.2 ns at 120 mV/µs in the falling half, 112.1 and 111.9 ns in
the rising half. Fix: model_refnet ramps OUTP through A's level at both
slopes, steady for 5 µs before it, and the model reads the lead at each
half's own slope. A first cut of those ramps started only 0.25 V from the
level, about 3 time constants of AP at 120 mV/µs, so the lead had not
settled (112.3 and 105.5 ns at 120 mV/µs) and the model read 1.50 % at
15 pF (model bench at tt); the ramps now run 5 µs before the level. At the
same time the comparator A benches (compa_delay,
compa_offset) were given the network that the converter puts at A's
inputs: AN behind 345 kΩ (RNT ∥ RNB ∥ R3) and INP through CL1 + CL2 = 2.4 pF,
where they still had the 168 kΩ and 1.92 pF of the network before a = 0.4.

35. Model from block benches: 15 pF still out after three attempts
-------------------------------------------------------------------

With the ramp leads the model reads 0.683 % at C1 = 15 pF and tt (0.027 to
0.072 % at 5 to 12.5 pF), 0.536 % at ss_cold and 0.506 % at ff_hot
(``make linearity``, model bench at each corner, this design), against the
0.5 % of model_agreement at tt. At 15 pF T2 is 0.62 µs, so an A-type time of
6 ns is 0.65 % of T2/T1. One extra transfer run at 15 pF and tt (the model
bench's deck with AP, AN, OUTP, SNS_DRV and SNS_COM saved, run by hand and
not kept as a bench), set against the model's own trajectory, shows what is
left: AP − AN near the decision differs by 0.4 to 1.0 mV, of
which about 0.5 mV is AP's own response (the step and the ramp measured
apart do not add up exactly, as the pair's capacitance is not linear), and
OUTP by 0.2 to 0.8 mV, a charge at SNS_COM after the jump that the
integrator alone does not lose (in a hand-run deck of the extracted
integrator with an ideal 80 mV drive step and the ramp resistor at C1 =
15 pF, its charge balance closes within 0.2 mV). The row stays open in signoff/pending with
0.683 % after three recorded attempts; no term is fitted to the loop to
hold it.

36. Integrator power-down by switches inside the core
-----------------------------------------------------

With EN low the bias cell stops and the integrator turns its output stages
off by itself (PD, a detector on VBN). That left 6.2 µA at ss_cold: VBP, the
gate of every PMOS source, floated a threshold below VDD, so the class AB
bias VABN rose to 0.7 V and the floating NMOS joined the two off-switches on
GPP and GNP. Three more switches in the core (VBP and VABP to VDD, VABN to
VSS) took ss_cold to 0.2 nA, but at ff_hot 2.4 µA still flowed (power-down
diagnosis deck, pd_diag, schematic core): with either output device off, the
other lvt device has all of VDD across it, and the output PMOS alone leaks
1.9 µA at 85 C. Fix: the core is left as drawn, and the top cell switches its
supply with a high-Vt PMOS header of 480/0.15 µm (9 Ω at ss_cold, 0.6 to
1.2 mV of drop), which leaks 3 nA at ff_hot.

37. SNS_DRV settling at ff, 1.62 V, 85 C with passives high
-----------------------------------------------------------

The drive buffer settled in 404.7 ns at this crossing against 400 ns
(drvbuf_step at C1 = 15 pF, make crossings). The cause is its small-signal
bandwidth: the high resistors give the least tail current through the
constant-gm bias and gm/ID is lowest at 85 C, so Gm is 0.415 mS against
0.53 mS at tt. Fed from an ideal copy of DREF the buffer alone needs 462 ns;
the input pairs' kickback into DREF helps it. Attempts on drvbuf_step at that
crossing: a PMOS pair of 192/0.5 µm read 353 ns, but its drain conductance
raised the gain error to 1.2 % and ss_cold to 417 ns; smaller pairs (72/0.75
and 48/0.5 µm) cut the kickback and read 443 and 469 ns; the PMOS pair's
well tied to PT read 527 ns. XMpt at the same W/L with a quarter of its gate
(110/0.75 µm) read 363.1 ns with a 30x tail (34.9 µA at tt), but 425.3 ns at
26x and 434.4 ns at 25.5x, worse than the original 220/1.5 µm, which reads
404.4 ns at 26x, 387.5 ns at 27x and 371.8 ns at 28x. The first figures
taken at 26x and 25.5x (383 and 388 ns) were dref_settle_ns, read by a
pattern that matched the last settle figure of the line; the table above is
read by name. Fix: the original XMpt and a 27x tail (31.6 µA at tt). At
sf, 1.62 V, −20 C the rise then ends in a slow tail that sits at the 0.1 %
band: 333 ns at 26x without the power-down devices, 424 ns with them or at
27x, 441 ns for this design. That crossing stands in signoff/pending.

38. Drive buffer power-down through low-Vt devices
--------------------------------------------------

Pulling X and the PMOS cascode gate to VDD with EN low left 283 nA at ff_hot,
which leaked through the lvt PMOS cascodes into the held-low output. A
regular pfet_01v8 switch of 40/0.15 µm in series with XMpt's source left
216 nA through the switch itself. Fix: a pfet_01v8_hvt switch of 80/0.15 µm,
with X, the cascode gates, IB and OUT held at VSS: 3 nA at ff_hot (power-down
deck of the block with IB from the bias cell and EN low).

39. Comparator B within 22 µA
-----------------------------

Comparator B drew 29.0 µA at tt against the 22 µA that the plan's section 8
gives it. Cuts tried on compb_delay (ss_cold unless named): halving the
conversion tail alone read 19.41 ns, its stage being slower; a 1/1 µm mirror
with the conversion and second tails cut read 18.16 ns, but the fall at tt
took 17.64 ns against a 10.69 ns rise, a systematic offset of −175 µV because
the mirror node sat 0.26 V above the inverter's threshold; longer mirrors
(1/3 and 1.2/4 µm) kept that spread and reached 21.9 ns; a wider or longer
conversion pair reached 19.27 and 26.8 ns; an L = 2 µm first inverter read
20.9 ns; a tail of the input pair cut by a quarter read 19.5 ns. Fix: the
conversion tail halved (it was counted twice when OUT is high), the second
tail at 4.25 µA, a second pair of 2 µm width, a 2/0.5 µm conversion pair and
a 0.42/1 µm mirror that rests at the inverter's threshold at tt: 21.94 µA at
tt, 18.79 ns at ss_cold, 15.23 ns at tt, 15.90 ns at ff_hot, offset σ
0.824 mV over 30 samples.

For the power-down, pulling the conversion node and the first inverter's
output high and opening the transmission gate drew 454 nA at ff_hot: an off
PMOS with VDD across it leaks 30 to 45 nA per µm at 85 C (160 nA in each
output PMOS). Pulling those nodes low instead drew 89 µA at tt through the
conversion pair between a pulled-up mirror and the pulled-down node. Fix:
NAND2 gates with EN at the first two output inverters, the mirror and the
conversion node both held at VDD, and one 20 µm switch above both output
PMOS: 10.7 nA at ff_hot with OUT and OUTB held low (power-down deck of the
block, IB from the bias cell with EN low).

40. Comparator A, fourth attempt: a chain of short poles
--------------------------------------------------------

The chain of design failure 21 had four to five poles of 4 to 9 ns (long
poly loads with their own capacitance, an L = 2 µm first inverter, an
L = 2 µm PMOS mirror), and at 20 ns the in-loop ramp gives only about 0.5 mV
of overdrive. The new comparator A keeps the 60 µm² input quad, its cascodes
and the 66 fF cross capacitors, and follows it with three small NMOS pairs on
100 to 115 kΩ loads (poles of 3.3, 1.05, 0.9 and 1.9 ns at ss_cold, gain
about 290) and a conversion stage whose NMOS pair drives PMOS diodes mirrored
up and down into the node that feeds the inverters. Attempts on compa_delay
(ss_cold, cm = 0.42 unless named):

- A ×3 lvt mirror at L = 0.5 µm on a 1 µA tail read 27.6 / 22.4 ns (rise /
  fall): it moved the conversion node at about 5 mV/ns. Fix: a 2 µA tail and
  ×5 mirrors at L = 0.35 and 0.25 µm.
- Up and down mirror ratios of ×2 with 0.5 µm devices read 8.8 / 23.6 ns, a
  systematic offset. Fix: ×5 both ways.
- The faster comparator answered a kick on INN: when INP steps back from its
  −0.3 V hold, the off side's cascode source fell 0.25 V and, through the
  cross capacitor, took INP − INN to +15 mV for 25 ns (edges 5 at cm = 0.58).
  Fix: a 0.1 µA bleeder from each cascode source to VSS, which keeps
  INP − INN below −19 mV.
- Mirrors of mixed widths (0.5, 1 and 5 µm) fall in different model bins of
  the kit and follow the corners apart: at sf, 1.62 V, −20 C the balance sat
  at −0.49 mV at the input and the delay read 35.5 ns (rise −4.7 ns). Fix:
  every mirror built of identical 1 µm units (five separate devices for ×5),
  the down branch's last unit 1.1 µm wide against the short-channel gain of
  the others: −0.03 to +0.07 mV of balance over the crossings, 13.5 ns at
  sf, 1.62 V, −20 C.
- With EN low and the bias cell off, the first power-down (tails off, the
  conversion node held low, OUT and OUTB low) drew 2.31 µA at ff_hot through
  off PMOS with VDD across them (an lvt mirror unit 1.07 µA, each output PMOS
  0.36 µA). Fix: a 4 µm hvt header for the front end's loads and mirrors,
  hvt output and logic PMOS at the same strength: 0.42 nA at ff_hot.

With the input tail at 6.9 µA the result read 13.2 to 16.3 ns at the three
corners and at most 16.7 ns at the crossings, with 20.3 to 20.7 µA at tt, and
its offset over 30 samples at tt 0.857 / 0.839 mV (cm = 0.42 / 0.58). The
same circuit with its new devices listed among the old ones, which gives
every device after them other draws of the same seeds, read 1.05 / 1.03 mV:
a 30-sample sigma carries about ±13 % of sampling spread. The converter then
drew 196.1 µA at tt (current bench), over the 194 µA budget, so the input
tail was cut to 5.8 µA (XMT1 10/2 µm). Comparator A then reads 14.0 ns at
tt, 16.8 ns at ss_cold and 17.6 ns at ff, 1.62 V, 85 C with passives high
(compa_delay, cm = 0.42), and its offset 0.92 / 0.90 mV (compa_offset, 30
samples at tt). The row is met on its samples, but its margin is within the
sampling spread. With the drive buffer of note 37 the converter draws
196.0 µA at tt, over the plan's 194 µA and within the 200 µA row.

41. A slower VCMR stalled the loop at start
-------------------------------------------

To save 0.55 µA the VCMR divider was doubled to 1.6 MΩ a leg with its 4 pF
filter capacitor kept, which doubled the first filter section's time
constant to 3.2 µs. In the sign-off run the transfer at ss_cold, C1 = 15 pF,
then gave no figure: comparator A switched four times in the first 4.6 µs and
then not for 25 µs, so the record held too few loops (T2 read longer than
T1/2), and the start-up row read 65.9 µs at ss_cold against 54.0 µs before.
Halving the first filter capacitor to 2 pF restored the first section's
1.6 µs, and the same transfer read 0.39 %FS and start-up 50.7 µs at ss_cold,
but at ff, 1.62 and 1.98 V, 85 C with passives high the transfer at 15 pF
still stalled (make crossings): VCMI rose over 25 µs, as the filter's slow
pole stayed near 8 µs, and SNS_OUT sat at VSS until it came. Fix: the divider
back at 800 kΩ a leg with 4 pF. The transfer at 15 pF then reads 0.57 %FS at
ss_cold and −0.24 and +0.06 %FS at those two crossings.

42. Parasitic at SNS_COM at C1 = 15 pF
--------------------------------------

Held over the sensor range, the parasitic row failed at C1 = 15 pF: 10 pF
from SNS_COM to VSS lengthened T2 by 2.21 % at 85 C and 1.89 % at −20 C
(parasitics bench at tt, core extracted), against 0.5 %. At C1 = C2, where
the row had been run, the shift is 0.17 %. Each reversal of the ramp reverses
the Miller current Cc·dOUTP/dt, and the input pair can draw it only from a
swing of 2·s/ωu at SNS_COM (s the slope of OUTP). That swing charges Cp, and
the charge is taken from the ramp: 2·Cp/(C2·ωu), 15 ns at C2 = 5 pF, where T2
is 0.65 µs. More ωu is no way out, since 0.5 % needs about 1.3·10^9 rad/s and
the phase-margin rows already miss at 2·10^8.

Fix: a ramp feedforward. X drives the input cascodes' sources DA and DB (new
ports of the drawn core) through two poly lines, so X's swing gives the
Miller current and SNS_COM no longer swings with the ramp. The current is
right for one C2 only and is set near the smallest. Tried on the transfer at
C1 = 15 pF and tt with 10 pF on every sensor node: 4.94 MΩ read −0.31 % and
7 MΩ +0.45 % at 85 C (schematic core, ideal resistors); the 5.6 MΩ line read
−0.10 / +0.38 % at −20 / 85 C (core extracted), and 5.3 MΩ read at most
0.39 % on the parasitics bench. The kept 5.45 MΩ reads at most 0.41 % at
C1 = 5, 10 and 15 pF and both temperatures (``signoff sim
signoff/gadmora.toml parasitics --corner tt --at c1=5e-12,10e-12,15e-12
--at temp=-20,85`` on the design with its leads set again, below). The
residue still moves with temperature (−0.39 % at −20 C and +0.07 % at
85 C with SNS_COM alone at 15 pF), which the line's value can only centre.

The feedforward took 37 ns of lag out of every half and, being too strong at
larger C2, acted on T2 as about 14 ns of lead at comparator B: the ratio
error read +1.97, +1.27 and +0.76 %FS at C1 = 5, 10 and 15 pF at tt. The
timing model, given the feedforward as ff·i at SNS_COM from int_ac and
model_refnet, read +1.85, +1.20 and +0.73 %FS and model_agreement 0.35 %.
The leads were set again, with the drive path of section 44: CL1 1.44 pF
(53 ns of lead at A, was 105 ns) and B's lead 4 ns (was 15 ns). The transfer
then reads at most 0.21, 0.50 and
0.52 %FS at tt, ss_cold and ff_hot at C1 = 5, 10 and 15 pF, against 0.21,
0.57 and 0.50 %FS before.

43. Parasitic and supply benches recorded the start-up at C1 = 5 pF
-------------------------------------------------------------------

Both benches ran a fixed 100 µs, set for C1 = C2. At C1 = 5 pF, where a loop
period is 32.5 µs, their last two loop periods began at 27 µs, inside the
start-up, and the parasitics bench read a 4.31 % shift at 85 C. Fix: both
record until 2.5 loop periods after 100 µs, the start-up row's limit, at
every C1 (the same case then read 0.13 %). The transfer bench takes the same
rule, as its 4.5 loop periods at C1 = 15 pF ended at 43.75 µs, before the
loop had settled at ss_cold.

44. Supply shift of T2/T1 at C1 = 15 pF: three attempts
-------------------------------------------------------

Held over the sensor range, T2/T1 moved by 1.34 % (−20 C) and 1.25 % (85 C)
from 1.62 to 1.98 V at C1 = 15 pF (supply bench at tt), against 0.2 %. At
C1 = 15 pF T2 is 0.62 µs, so 1 ns of comparator B's delay is 0.17 % of
T2/T1. With the drive buffer replaced by an ideal follower (a diagnosis deck,
not kept) the bench read 0.72 %. Comparator A's mean delay moves by −0.9 to
−1.8 ns and comparator B's by −1.7 to −2.3 ns from 1.62 to 1.98 V (a probe
of every node's crossing on the delay benches, tt, at the in-loop slopes of
C1 = 5 and 15 pF): the preamplifiers, on the bias cell's currents, add under
0.3 ns; A's conversion stage with its ×5 mirrors and B's clamped inverter,
whose clamp window narrows from 0.20 to 0.135 V as stage_a's swing grows
with VDD, add 0.3 to 1.7 ns; the output inverters 0.4 to 0.7 ns. Attempts:

- Comparator A: its mirrors at L = 0.7 and 0.5 µm read −1.79 ns (was −1.81)
  and 17 to 18 ns of delay at tt; its output chain doubled read −1.75 ns.
  Not kept.
- Comparator B: the clamped inverter replaced by a PMOS stage on a 3 µA
  sink from IB, with diode clamps and a restorer, read −1.35 / −0.85 ns at
  −20 / 85 C (was −2.16 / −1.71) and 19.8 ns of delay at ss_cold against
  20 ns. Short of the 0.3 ns that the row needs, so not kept.
- The drive path (kept): comparator B's network at three 300 kΩ lines (was
  100 kΩ), so SNS_DRV follows OUTP a third as much (drv_from_outp 0.0065 to
  0.0021), and the drive buffer's tail copied at equal VDS, with its
  cascodes given more headroom (gain error 0.70 to 0.27 % at tt, and its
  change from 1.62 to 1.98 V 0.106 to 0.033 %). The row then read 0.98 /
  1.04 %. With the ramp feedforward of section 42 as well it reads 0.60 /
  0.71 % at C1 = 15 pF and at most 0.078 % at 5 and 10 pF (``signoff sim
  signoff/gadmora.toml supply --corner tt --at c1=5e-12,10e-12,15e-12 --at
  temp=-20,85`` on this design).

The row stays in signoff/pending with 0.71 %. What is left is the
comparators' delays, in stages that run from VDD, and the bias cell, whose
currents rise 4.2 % from 1.62 to 1.98 V.

45. Start-up never settled at ff_hot: halves of unequal length
-------------------------------------------------------------

With the ramp feedforward the start-up and power_down benches gave no figure
at ff_hot (sign-off run of a CI run on commit 3322ae8, stopped after these
runs), nor the power_down bench at five of the seven crossings (make
crossings on the same commit): "VMIX did not settle within the
record". The loop had settled, but its VMIX periods alternated between 9.335
and 9.068 µs at ff_hot (0.8 % apart at tt). The feedforward's lines draw a DC
current from X and XB into DA and DB, whose level lies 85 mV below VDD/2 at
ff_hot (int_ac), which moves X's centre by about 3 mV against SNS_COM
(estimated from the lines' and X's resistances), so one half's ramp runs
faster than the other's. Over a loop period the difference cancels to first
order, as comparator and integrator offsets do. The benches held each VMIX
period to 1 % of the mean of the last two, which a loop with halves more than
2 % apart never meets. Fix: each VMIX period is held to 1 % of the last period
of its own half. On the same waveforms the start-up then reads 46.1, 54.8 and
40.6 µs at tt, ss_cold and ff_hot.
