.. ============================================================================
.. datasheet.rst           Gadmora capacitance-to-time converter datasheet
.. ============================================================================

Gadmora datasheet
=================

1. Description
--------------

Gadmora converts the two capacitances of a differential sensor into a square
wave. The sensor's C1 sits between SNS_DRV and the common plate SNS_COM, and C2
between SNS_COM and SNS_OUT. VMIX has a period T1 and a high time T2 from which
C1, C2 and the ratio (C1 − C2)/(C1 + C2) are recovered with the closed forms of
section 3. The ratio depends on T2/T1 and the resistor ratio K1 only. The IP
runs from one supply of 1.62 to 1.98 V between −20 and 85 C and draws 196 uA.

The integrator core gadmora_int is drawn and extracted (section 6). Every
converter figure below comes from a simulation with that core extracted (C
only) and the other blocks as schematics with estimated wire loads, unless it
is marked as schematic or as model. Figures marked as model come from the
timing model of section 9, whose parameters are taken from block simulations
of the same netlists. Section 12 names the runs.

2. Ports
--------

The top cell gadmora has the following ports.

======== ========= =========================================================
Port     Direction Description
======== ========= =========================================================
VDD      supply    1.62 to 1.98 V
VSS      supply    ground
EN       input     high runs the converter, low powers every block down
SNS_DRV  output    sensor C1 plate, driven to VDD/2 ± Vd
SNS_COM  inout     sensor common plate, integrator virtual ground
SNS_OUT  output    sensor C2 plate, integrator output
VMIX     output    XNOR of comparators A and B gated by EN, full swing, low
                   while EN is low
======== ========= =========================================================

The converter is specified under the operating conditions below.

================================== =========================================
Condition                          Range
================================== =========================================
Supply VDD                         1.62 to 1.98 V
Temperature                        −20 to 85 C
Sensor                             C1 from 5 to 15 pF with C1 + C2 = 20 pF
Parasitic on each sensor node      up to 10 pF to VSS
VMIX load                          one kit buffer input (sky130_fd_sc_hd__buf_1)
EN                                 full-swing logic level, high to run
================================== =========================================

3. Operation
------------

An integrator holds SNS_COM at VCMI and ramps SNS_OUT with a current set by the
ramp drive X and R7. Comparator A, a Schmitt trigger formed by R1, R2 and the
reference AN, reverses the ramp at ±VthA = ±0.2·VDD about VDD/2, and at the
same instant the buffered drive level SNS_DRV steps by 2·Vd, so C1 injects a
charge step. Comparator B marks the moment SNS_OUT passes SNS_DRV. VMIX, the
XNOR of A and B, is high from A's edge to B's edge:

    T1 = 2·R7·(K1·C2 − C1)        T2 = R7·((K1 − 1)·C2 − 2·C1)

with K1 = VthA/Vd = (a + b)/((1 − a)·c) = 9, R7 = 64.2 kOhm (the resistance
that carries the ramp current from the level Vd), a = 0.4, b = −0.16 and
c = 2/45. The inverse, implemented in gadmora/inversion.py, is

    C1 + C2 = (T1/2 − T2)/R7        C1 = (K1·(C1 + C2) − T1/(2·R7))/(K1 + 1)

As a worked example, the transfer bench of the model run at tt (C1 = C2 =
10 pF, section 12) measures T1 = 10.1719 us and T2 = 3.8123 us. With
R7 = 64.16 kOhm and K1 = 9.0011 the inverse gives C1 + C2 = (5.0860 − 3.8123)
us / 64.16 kOhm = 19.85 pF, C1 = 9.942 pF, C2 = 9.912 pF and a ratio of
+0.0015, a zero error of +0.15 %FS. The sum is 0.7 % low because the
transistors' ramp resistance is not exactly R7; the ratio does not depend on
it.

T1 and T2 are averaged over an even number of VMIX periods, so the offsets of
both comparators and of the integrator cancel to first order. Nominal timing
with C1 + C2 = 20 pF and R7 = 62.5 kOhm is given in the table below; the
design's R7 lengthens each time by 2.7%.

========= ========= ========= =======
C1 (pF)   T1 (us)   T2 (us)   T2/T1
========= ========= ========= =======
5         16.25     6.88      0.423
10        10.00     3.75      0.375
15        3.75      0.63      0.167
========= ========= ========= =======

The integrator takes the Miller current of each ramp from a ramp
feedforward, X through two 5.45 MOhm poly lines into the sources of its input
cascodes, rather than from a swing of SNS_COM, so a parasitic on SNS_COM
costs the timing little. The feedforward is right for the smallest C2 and too
strong at larger ones, where it leaves SNS_COM an offset that acts on T2 as a
lead at comparator B.

Two fixed lead networks cancel the loop's remaining delays. A capacitor
across R1 (CL1 = 1.44 pF, with CL2 = 0.29 pF across R2) advances comparator A
by about 53 ns, which removes the lag of the integrator, comparator A's delay
and the 0.45 pF of comparator A's input pair at AP. These are A-type times, a
constant offset of the ratio. Comparator B compares SNS_OUT with SNS_DRV
through a divider of three 300 kOhm lines with 0.16 pF across each outer leg.
It still switches where SNS_OUT crosses SNS_DRV. On a ramp the capacitors
cancel B's input capacitance and add 4 ns of lead, which with the
feedforward's lead cancels comparator B's delay. B's delay is a B-type time
(0.104 %FS per ns at ratio −0.5, 0.024 at +0.5), so left uncancelled it
tilts the transfer by about 1.2 %FS. Both networks are MIM capacitors against
res_high_po, set once on the extracted core from the transfer bench. They
are design values, not trims.

4. Electrical characteristics
-----------------------------

The rows below are the specification's, each with its conditions, its limit
and its figure at each corner, with the integrator core extracted (the
schematic core was not run again on this design). Corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, −20 C, resistors and capacitors high) and ff_hot
(ff, 1.98 V, 85 C, low). The margin is that of the worst corner.

.. list-table::
   :header-rows: 1
   :widths: 20 24 9 11 11 11 8

   * - Row
     - Conditions
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Margin
   * - Ratio error, zero error included (%FS)
     - C1 = 5, 7.5, 10, 12.5, 15 pF, C1 + C2 = 20 pF, worst of five
     - ≤ 1
     - 0.21
     - 0.50
     - 0.52
     - 0.48
   * - Zero error with mismatch (%FS)
     - C1 = C2, 30 fixed-seed samples, mean − 3σ and mean + 3σ
     - ±1.5
     - −0.22, +0.53
     - –
     - –
     - 0.97
   * - Shift of T1 or T2 with parasitics (%)
     - 10 pF to VSS on all three sensor nodes and on each alone, C1 = 5, 10
       and 15 pF, −20 C / 85 C
     - ≤ 0.5
     - 0.150, 0.229, 0.410 / 0.126, 0.179, 0.219
     - –
     - –
     - 0.090
   * - Shift of T2/T1 with supply (%)
     - 1.62 against 1.98 V, C1 = 5, 10 and 15 pF, −20 C / 85 C
     - ≤ 0.2
     - 0.043, 0.078, 0.599 / 0.031, 0.066, 0.705
     - –
     - –
     - fails at C1 = 15 pF
   * - Differential loop phase margin (°)
     - C1 = 5 and 15 pF, worst of 0 and 10 pF from each of SNS_OUT, SNS_COM
       and SNS_DRV to ground in all 8 combinations, bias cell's currents
     - ≥ 55
     - 43.5, 74.2
     - 48.6, 74.0
     - 50.7, 71.3
     - −11.5, open
   * - CMFB loop phase margin (°)
     - as above
     - ≥ 55
     - 47.8, 53.5
     - 56.3, 59.2
     - 52.9, 58.1
     - −7.2, open
   * - Drive buffer phase margin (°)
     - C1 = 5 and 15 pF into a held SNS_COM, 0 and 10 pF on SNS_DRV, worst
     - ≥ 55
     - 73.3
     - 72.4
     - 73.6
     - 17.4
   * - Supply current (uA)
     - C1 = C2, averaged over whole loop periods
     - ≤ 200
     - 195.8
     - –
     - –
     - 4.2
   * - Loop frequency (kHz)
     - C1 = C2
     - 45 to 55 at tt, 40 to 60
     - 49.16
     - 45.20
     - 54.34
     - 4.16
   * - Start-up (us)
     - 10 us supply ramp from 0 V, no initial condition
     - ≤ 100
     - 46.1
     - 54.8
     - 40.6
     - 45.2
   * - Model against transistors (%)
     - largest difference of T2/T1 at C1 = 5, 7.5, 10, 12.5, 15 pF; tt binds
     - ≤ 0.5
     - 0.254 (model)
     - 0.069 (model)
     - 0.279 (model)
     - 0.246
   * - Failures of the logic bench
     - Icarus, model's T1 and T2 at C1 = 5, 10, 15 pF, EN toggled
     - 0
     - 0
     - –
     - –
     - met
   * - Worst slack of the routed mixer (ns)
     - sky130hd, ss_n40C_1v60 and ff_100C_1v95, 5 % derate
     - ≥ 0
     - 8.34
     - –
     - –
     - 8.34
   * - Routing and DRC violations of the routed mixer
     - OpenROAD detailed route, antenna, KLayout DRC
     - 0
     - 0
     - –
     - –
     - met
   * - Zero drift, stretch (%FS)
     - C1 = C2, −20 against 85 C
     - ≤ 0.5
     - 0.012
     - –
     - –
     - 0.49

Each transfer, parasitics and supply run measures two whole loop periods that
start after 100 us, the start-up row's limit, at every corner and C1.

.. image:: transfer.png

.. image:: ratio_error.png

The figure shows T1 and T2 at tt against the closed forms, and the signed
ratio error at the three corners with the core extracted (transfer bench of the
sign-off run, drawn by doc/plots.py). The second figure sets the model's
ratio error from 5 to 15 pF against the transistors' at 5, 10 and 15 pF, both
from the model bench at each corner, whose transfer runs for at least eight
loop periods (``make linearity`` on commit 6ec7077, drawn by
doc/linearity.py).

.. image:: zero_histogram.png

The histogram holds the zero error of the 30 mismatch samples at tt
(``make plots-zero`` on commit 6ec7077, drawn by doc/zero_histogram.py): mean
+0.152 %FS, σ 0.125 %FS, mean − 3σ −0.223 %FS and mean + 3σ +0.527 %FS.

With comparator B's offset held at +3σ and −3σ of its spread (±2.43 mV, a DC
source in series with its negative input in the transfer_vos bench), the ratio
error at C1 = 15 pF and tt reads +0.066 and +0.085 %FS, against +0.088 %FS
without it (transfer_vos on commit 6ec7077).

5. Blocks
---------

The table below gives each block's figures from its own bench in the sign-off
run, at tt / ss_cold / ff_hot. The rows named in the first column are the
design's own rows in signoff/gadmora.toml; the others are printed figures.
Currents are static currents of the block alone.

.. list-table::
   :header-rows: 1
   :widths: 12 40 14 34

   * - Block
     - Figure (bench, row)
     - Limit
     - tt / ss_cold / ff_hot
   * - bias
     - supply current including its four outputs (bias_startup)
     -
     - 7.3 / 5.6 / 9.7 uA
   * - bias
     - IB_INT; IB_CA, IB_CB, IB_DRV (rows bias_ib_*)
     - 1.4 to 3; 0.7 to 1.5 uA
     - 2.03 / 1.57 / 2.67 uA; 1.02 / 0.79 / 1.34 uA
   * - bias
     - settling against the design values from a 10 us ramp (bias_settle)
     - ≤ 30 us
     - 10.0 / 8.7 / 8.8 us
   * - int
     - supply current on the bias cell's IB_INT (int_ac, extracted)
     -
     - 103.7 / 63.2 / 165.1 uA
   * - int
     - ωu from SNS_COM to OUTP in the converter's loads, read at 1 MHz, on
       the bias cell's IB_INT (int_wu, extracted)
     - ≥ 2·10^8 rad/s
     - 2.79 / 2.12 / 2.65 ·10^8 rad/s
   * - int
     - the same read at 100 kHz, below the lag network (int_ac, extracted)
     -
     - 3.33 / 2.78 / 2.87 ·10^8 rad/s
   * - int
     - DC gain, OUTP at VCM − 0.4 V and + 0.4 V (int_ac, extracted)
     -
     - 83.2, 82.1 / 86.3, 86.3 / 71.1, 73.4 dB
   * - int
     - swing at INN equal to 1 A into DA and out of DB, at 100 kHz: the
       ramp feedforward's gain (int_ac, extracted)
     -
     - 10.4 / 12.1 / 9.0 kOhm
   * - comp A
     - supply current (compa_delay)
     -
     - 19.2 / 14.5 / 26.9 uA
   * - comp A
     - delay on a 26 mV/us ramp at 0.42 and 0.58 VDD (compa_delay)
     - ≤ 20 ns
     - 14.0, 13.7 / 16.8, 16.4 / 13.8, 13.6 ns
   * - comp A
     - offset σ of 30 samples at 0.42 and 0.58 VDD (compa_offset)
     - ≤ 1 mV
     - 0.92, 0.90 mV
   * - comp B
     - supply current (compb_delay)
     -
     - 21.9 / 15.2 / 32.0 uA
   * - comp B
     - delay on a 43 mV/us ramp at VCM − Vd and VCM + Vd (compb_delay)
     - ≤ 20 ns
     - 15.2, 15.1 / 18.8, 18.7 / 15.9, 15.8 ns
   * - comp B
     - offset σ of 30 samples at both levels (compb_offset)
     - ≤ 1 mV
     - 0.82, 0.82 mV
   * - comp B
     - edges in one noisy crossing at 43 mV/us (compb_single_edge)
     - 1
     - 1 / 1 / 1
   * - drvbuf
     - supply current; SNS_DRV settling to 0.1% with C1 = 15 pF, on the
       bias cell's IB_DRV (drv_settle)
     - ≤ 400 ns
     - 31.4 / 25.7 / 39.4 uA; 304 / 307 / 302 ns
   * - drvbuf
     - gain error with the comparator-B network to VDD/2 on its output
       (drvbuf_step)
     -
     - 0.27 / 0.29 / 0.43 %
   * - refnet
     - K1 and Vd (refnet)
     - 9, 40 mV at 1.8 V
     - 8.999, 40.00 / 8.998, 36.00 / 8.999, 43.99 mV
   * - refnet
     - σ of K1, 30 samples at tt (refnet)
     -
     - 0.12 %
   * - refnet
     - ripple of VCMI and VCMR over a 50 kHz loop period (refnet)
     -
     - 2.3, 4.0 / 2.2, 3.9 / 2.9, 4.7 uV
   * - refnet
     - supply-equivalent current (drvbuf_step)
     -
     - 14.7 / 12.1 / 18.0 uA

The converter draws 195.8 uA at tt (current bench, whole converter), within
the 200 uA row but over the 194 uA that the plan's section 8 leaves for
wiring and spread. The table below sets the in-loop share of each block
(a deck of the converter at tt, C1 = C2 = 10 pF, with one supply source a
block, averaged over 40 to 120 us, on commit 3068a88, before the ramp
feedforward and the 300 kOhm network of comparator B; not kept as a bench
and not run again) against the plan's budget. The comparators' shares include the currents their outputs drive
into the reference network.

=========================== ============ ===========
Block                       In the loop  Plan budget
=========================== ============ ===========
Integrator with CMFB        104.2 uA     100 uA
Comparator A                21.6 uA      20 uA
Comparator B                20.0 uA      22 uA
Drive buffer                31.6 uA      25 uA
Reference network (rails)   11.2 uA      14 uA
Bias                        7.3 uA       7 uA
=========================== ============ ===========

The integrator keeps 4 uA over its budget for its output stage, which holds
45 uA for the 13 pF that the sensor parasitics may put on SNS_OUT. The drive
buffer keeps 6.6 uA over its budget: at 25 uA it settles in about 500 ns at
ff, 1.62 V, 85 C with passives high, where the constant-gm bias gives the
least current (design failures, section 37). With its tail now copied at
equal VDS (design failures, section 44) it settles there in 413 ns, over the
400 ns of drv_settle, a miss listed in signoff/pending. Comparator A draws
19.2 uA at tt on its own bench; the split gives it the 7 uA that comparator
B gave up. The shares added up to 196.0 uA; the converter of this design
draws 195.8 uA.

.. image:: int_bode.png

The Bode plot gives the integrator's differential and common-mode loop gain at
C1 = 5 pF, tt and ff_hot, with the core extracted, without sensor parasitics
and with 10 pF from SNS_DRV and from SNS_OUT to ground (stability bench,
``make plots-bode``, drawn by doc/bode.py): 78.5° and 85.4° differential and
66.7° and 70.3° common mode without them, 43.2° and 50.6° differential and
54.4° and 56.0° common mode with them. The lag network's doublet shows as the
shelf between 1 and 3 MHz. With 10 pF on all three sensor nodes the
common-mode margin is 47.7° at tt. Both loops miss the 55° rows with these
parasitics; section 13 gives the reason.

.. image:: ringing.png

The transfer at ff_hot, C1 = 5 pF, with 10 pF from SNS_DRV and from SNS_OUT
to ground, around a rising edge of comparator A (``make plots-ringing``,
drawn by doc/ringing.py): SNS_COM takes the charge step, overshoots once by
6 mV and settles within about 250 ns, and SNS_OUT follows without ringing.
The run reads a ratio error of −0.39 %FS. Before this design the same run
oscillated at about 35 MHz without end.

The drive buffer's gain error is measured with SNS_OUT held at VDD/2. In the
loop, comparator B decides where SNS_OUT equals SNS_DRV, so that network
carries no current at the decision.

Comparator A meets its 20 ns row at every corner and crossing (fourth
attempt, design failures, section 40): four small resistor-loaded pairs with
poles of 1 to 3.3 ns and a mirror stage of identical units, whose balance
holds when NMOS and PMOS are skewed. Its offset σ over 30 samples is within
the 1 mV row, but the margin is within the sampling spread of 30 samples.

6. Layout of the integrator core
--------------------------------

layout/gadmora_int.py draws gadmora_int with gdstk (``make layout``). The
rows, bottom to top, are the NMOS bias mirror folded into two rows, the CMFB
sense pair as a common-centroid quad with dummies beside its tail and control
sinks, the CMFB PMOS in its own well, the input pair as a common-centroid quad
(eight 16/1 fingers a side) with dummies and its cascodes, the output NMOS,
the PMOS cascodes with the class-AB pair and the output PMOS, the PMOS mirror
with the folding sources interdigitated, the four small MIM capacitors
mirrored about the centre, the two 40 × 160 um lag capacitors, and the
resistor runs. In the two output rows every pin of the class AB gate nodes
faces the one channel between them: the script contacts those devices' gates
above their diffusion where needed, so GPP carries 16.9 fF of wiring and GNP
9.7 fF (22.4 and 16.7 fF when the nodes crossed two channels; design
failures, section 31). Every row sits in its own tap ring inside an
outer substrate ring. Each net has one metal 2 track in the channel between
rows, and OUTP, OUTN and INN run between VSS shield tracks. The eleven ports,
among them DA and DB where the ramp feedforward enters, are labelled on metal 3. The sense and compensation capacitors' top plates are thin
metal 4 strips, so that little metal 4 lies over metal 3.

The table below gives the core's sign-off figures.

=============================== =========================================
Figure                          Value
=============================== =========================================
Size                            118.0 × 533.2 um (63,079 um² as signed off)
DRC, Magic full rules, KLayout  no violation
LVS                             84 devices and 11 ports match
Extracted wiring capacitance    1734 fF
Layout fault                    two gates of the input quad swapped, caught by LVS
=============================== =========================================

.. image:: gadmora_int_layout.png

The common-mode loop is broken for the stability bench between the ports CMS
(the CMFB sense node) and CMG (the CMFB amplifier's gate), which the top cell
joins, so the bench changes no device of the extracted core.

7. Start-up and power-down
--------------------------

The bias is a constant-gm beta multiplier with a start-up kick that turns off
once the core runs. From a 10 us supply ramp, with no initial condition, the
bias settles within 10 us and VMIX shows its first settled period within
54.8 us at the worst corner (startup bench).

EN low powers the converter down. The bias cell turns every bias current
off, and each block cuts its own static paths. The reference network opens
a high-Vt PMOS header over its three rail dividers (14 Ohm at ss_cold, so
0.15 mV of drop in operation, common to DREF, AN and VCMR). DREF's divider
current follows VA, so the drop carries 2 to 3 uV of ripple at the loop rate
into VCMI (refnet bench), where it was below 0.03 uV without the header;
that is under 10 ppm of comparator A's threshold. Both comparators
pull IB to VSS, hold the inputs of their output stages at a rail and drive
OUT and OUTB low, so the ramp network between VA and VAB and the divider
behind VBB carry no current, and every node of the reference network falls
to VSS. The drive buffer opens a high-Vt switch over its PMOS side and holds
SNS_DRV low. The top cell switches the integrator's supply with a high-Vt
PMOS header of 480/0.15 um (9 Ohm at ss_cold, 0.6 to 1.2 mV of drop in
operation), because its lvt output stages leak 2.3 uA at ff_hot with VDD
across them. Every device left off with VDD across it is an NMOS or a
high-Vt PMOS: at ff_hot a pfet_01v8 leaks 30 to 45 nA per um of width. VMIX
is held low by the AND gate.

The power_down bench runs the converter at C1 = C2 = 10 pF, takes EN low at
40 us and high again at 80 us. The table below gives the supply current
averaged over the second half of the low time (the current of the harness's
10 kOhm EN pull-up taken out), the highest VMIX while EN is low, and the
time from EN rising to the end of the first VMIX period within 1 % of the
final period of its own half (the two halves of a loop period differ by the
offsets and, at ff_hot, by up to 2.9 % through the ramp feedforward's DC
current; design failures, section 45).

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - supply current, EN low (power_down_current)
     - ≤ 1 uA
     - 0.0013 uA
     - 0.0012 uA
     - 0.020 uA
   * - VMIX, EN low (power_down_vmix)
     - ≤ 0.1 V
     - 3.6 uV
     - 4.0 uV
     - 2.5 uV
   * - restart after 40 us of EN low (restart_time)
     - ≤ 100 us
     - 42.6 us
     - 49.4 us
     - 36.3 us

At the crossings (make crossings) the current with EN low stays at or below
0.021 uA and the restart within 52.8 us.

8. Digital edge
---------------

The mixer is the XNOR of the comparator outputs VA and VB, gated by EN
(rtl/gadmora_mixer.sv). The transistor netlist builds it from the kit's
sky130_fd_sc_hd__xnor2_1 into sky130_fd_sc_hd__and2_1, the cells that the
flow's synthesis picks, and an Icarus check of the RTL against the routed gate
netlist finds no difference over all eight input combinations. VMIX has no
clock and comes straight from the comparators, so it is asynchronous to any
clock of the user. A user who samples it must pass it through a two-flop
synchroniser in the clock domain of the user and time T1 and T2 from the synchronised
edges, whose error is at most one clock period per edge and averages out over
many periods. The first VMIX periods after EN rises are start-up, so VMIX must
be ignored for 100 us after EN rises or after power-up with EN high.

The logic bench (``make logic``) drives VA, VB and EN in Icarus from the
model's T1 and T2 at C1 = 5, 10 and 15 pF, with EN-low stretches and toggles,
and checks VMIX at every step, its periods and its high times; during reset
and every EN-low stretch VA and VB are unknown and any X or Z on VMIX counts
as a failure. The flow (``make flow``) takes the RTL through the stock
OpenROAD flow on sky130hd with a 20 ns virtual clock (the comparators' delay
limit) and input and output delays of a fifth of it, and times the routed
mixer at ss_n40C_1v60 and ff_100C_1v95 with a 5 % derate.

9. Timing model
---------------

gadmora/model.py plays the loop half period by half period. Each half starts
at comparator A's output edge: SNS_DRV steps through the drive buffer's own
step response, the ramp current reverses with the lag of the X node, and a
one-pole integrator (ωu, A0 and the input capacitance of its AC bench) takes
both the charge jump through C1 and the ramp, with SNS_DRV following 0.21 %
of OUTP's swing through the buffer's output resistance, as comparator B's
network loads it. The ramp feedforward enters as ff·i at SNS_COM, i being the
ramp current. Comparator B decides where OUTP crosses SNS_DRV, advanced
by its lead network; comparator A where AP − AN reaches zero after B's edge,
with AP's lead on the ramp and the tail of A's own edge through the poly
lines of R1 and R2. Each edge follows its decision by the comparator's delay
at its input slope, t0 + k/√s + m/s. T1 and T2 are read once the halves
repeat. The decision instants are found with scipy's brentq on the exact
solution between time steps; offsets enter as thresholds of each
comparator in each half.

Every term comes from a block bench at the corner, run by the model bench
(a command in signoff/gadmora.toml) with the corner's header and netlist,
and model_parameters.json names the bench of each: int_ac for ωu (read at
100 kHz, below the lag network), A0, the input capacitance and the
feedforward's equivalent at INN of a current into DA; model_refnet for A's
levels, the ramp current and resistance, the feedforward's current, the X
node's lag, AP's response to A's edge (a transient, with its slowest time
constant fitted to the tail by scipy's curve_fit), A's lead on ramps of 40
and 120 mV/µs through its level, and B's lead; drvbuf_step at C1 = 5, 7.5,
10, 12.5 and 15 pF for SNS_DRV after the edge and its share of OUTP;
compa_delay and compb_delay at three input slopes each, at each comparator's
decision level in each half. No term comes from the converter's T1 and T2.
The model bench then runs the transfer at the five C1 of the ratio row, for
at least eight loop periods, and prints the difference of the model's T2/T1 from the
transistors' at each C1 and the model's own largest ratio error over
C1 = 5 to 15 pF in 0.1 pF steps.

At C1 = 5 to 12.5 pF the model agrees with the transistors within 0.020 to
0.055 % at tt (0.069 % at ss_cold, 0.049 % at ff_hot). At C1 = 15 pF, where
T2 is 0.62 µs, it is 0.254 % off at tt, 0.048 % at ss_cold and 0.279 % at
ff_hot, so model_agreement (0.5 % at tt) is met. With an earlier comparator
A it read 0.683 % at tt after three recorded attempts (design failures,
sections 33 to 35): the model's A decided about 6 ns late, from about 0.5 mV
of AP's large-signal response and 0.2 to 0.8 mV of OUTP after the charge
jump that no block bench holds. The model's largest ratio error, 0.081 /
0.326 / 0.612 %FS at tt / ss_cold / ff_hot, meets the design's row
model_ratio_error (1 %FS at tt), at which the planted fault
refnet_r5_digits_swapped is aimed (model bench at each corner, ``make
linearity`` on commit 6ec7077).

.. image:: linearity.png

``make linearity`` runs the model bench at the three corners and writes the
model's linearity over C1 = 5 to 15 pF in 0.1 pF steps and its zero-error
spread, beside the transistors' 30 zero samples, to the Model linearity and
zero-error spread record in doc/. The zero-error spread takes each
comparator's offset at both of its decision levels from the same mismatch
sample of its offset bench, so that the part that differs between the two
levels, which moves K1, is kept, and K1 itself with σ = 0.12 %. The
largest ratio error is 0.081 / 0.326 / 0.612 %FS at tt / ss_cold / ff_hot,
and its distance from a straight line at most 0.021 / 0.058 / 0.007 %FS.
Over the 30 samples the model's zero error has mean +0.084 %FS and σ
0.109 %FS (mean − 3σ −0.242, mean + 3σ +0.410 %FS), against +0.152 and
0.125 %FS of the transistors' 30 zero samples, which also hold the
integrator's and the delays' mismatch. K1's σ of 0.12 % alone gives
0.105 %FS in the model; each comparator's offset is nearly the same at its
two levels, so offsets add little.

10. Noise and resolution
------------------------

ngspice devices are silent in a transient run, so the jitter is an estimate
from .noise at the operating point (jitter_noise bench, ``make resolution``,
gadmora/noise.py), not a transient noise simulation. The integrator's noise at
SNS_OUT and each comparator's input-referred noise are integrated above the
loop frequency and divided by the ramp slope. At tt the edge jitter of
comparator B is 36.3 to 43.6 ns at C1 = 5 pF and 14.2 to 16.2 ns at 15 pF, the
two figures being a 25 MHz cut and the first stage's noise bandwidth. Averaged
over 256 loop periods, the ratio's noise is 0.163 to 0.196 %FS at 5 pF, 0.069
to 0.082 %FS at 10 pF (13.8 to 16.3 fF of C1 − C2) and 0.017 to 0.019 %FS at
15 pF; it falls as the square root of the count of periods. The resolution
record in doc/ gives every case. These figures are 1.7 to 2.3 times those of
the previous design, for two changes made at once: the bench now takes every
block's current from the bias cell, whose noise then reaches the comparators
and the integrator, and the integrator gained the lag network, whose 4.3 kΩ
adds current noise at the folding nodes. Their shares have not been
separated.

11. Supply and temperature
--------------------------

Every level is a res_high_po ratio of VDD, so T2/T1 follows the supply only
through the comparators' delays and the drivers of the dividers. From 1.62 to
1.98 V it moves by at most 0.078 % at C1 = 5 and 10 pF, but by 0.60 %
at −20 C and 0.71 % at 85 C at C1 = 15 pF, so the supply row fails at
C1 = 15 pF. There T2 is 0.62 µs, and the comparators' delays, whose output
stages run from VDD, move by 1 to 2 ns across the supply (design failures,
section 44). With 10 pF on the sensor nodes T1 and T2 move by at most
0.41 % (parasitic row, C1 = 5, 10 and 15 pF at −20 and 85 C). The loop
frequency moves with the passives and the corner, from 45.20 kHz at ss_cold
to 54.34 kHz at ff_hot. The zero error changes by 0.012 %FS from −20 to 85 C
(drift bench).

12. Verification
----------------

Each row of the specification has its own ngspice deck in benches/, run by
``signoff run signoff/gadmora.toml`` at the corners of the locked limits, with
gadmora_int taken as Magic's C-only extraction of the drawn core (the
cells.spice of each run holds it). The converter is simulated whole, every
block as transistors and the mixer as the kit's sky130_fd_sc_hd__xnor2_1 and
sky130_fd_sc_hd__and2_1 netlists. The sensor, its parasitics, the supply source resistance and the VMIX
load (a kit buffer) are bench parts. Each loop bench ramps the supply in 2 us
and averages T1 and T2 over two whole loop periods that start after 100 us,
the start-up row's limit, at reltol = 1e-5. Python post-processing (gadmora/bench.py) reads the
waveforms and prints each figure. The transfer, parasitics, supply and drift
benches print magnitudes, and the zero bench prints the signed error, because
its row has both bounds.

Every res_high_po whose nodes move within a loop period is a line of ten
separately contacted runs (gadmora_poly_line), because the kit's model puts a
resistor's poly capacitance at its two ends. The stability bench feeds SNS_DRV
from the drive buffer and measures loop gain by voltage and current injection.
Planted faults are caught by sign-off: the bias start-up kick wired to the
wrong node fails the row bias_ib_int, comparator B's lead capacitors drawn at a
tenth of their area fail the row ratio_error 2.83 %FS at C1 = 5 pF and tt, 3.22 %FS at ff_hot, the drive level's
resistor R5 with two digits swapped fails the model's row model_ratio_error,
XOR in place of XNOR in the
RTL fails the logic bench, and two swapped gates in the drawn input quad fail
LVS.

The crossings of the specification's ranges are run outside CI by ``make
crossings``, which writes the Crossings table in doc/ (run on commit
6ec7077). Comparator A decides within 13.9 to 17.6 ns there and comparator B
within 14.7 to 18.9 ns. The transfer reads −0.90 to +0.85 %FS, worst at fs,
1.98 V, 85 C (C1 = 5 pF) and at ss, 1.98 V, −20 C with passives high
(C1 = 5 pF). With EN low the converter draws at most 0.021 uA, and it
restarts within 52.8 us. With 10 pF on the sensor nodes the loops miss 55°
there too, down to 28.8° differential and 33.7° common mode at ss, 1.62 V,
−20 C with passives low, where 1/(R·C) puts ωu at 4.3·10^8 rad/s; their
rows stand open already. SNS_DRV settles in 413 ns at ff, 1.62 V, 85 C with
passives high, against 400 ns, and within 391 ns at the other crossings; the
miss stands in signoff/pending. ωu read at 1 MHz falls to 1.08·10^8 rad/s
at ff, 1.62 V, 85 C with passives high, where the lag network's doublet sits
lowest; int_wu is a row at the three sign-off corners only.

Every bench that holds a feedback amplifier (the integrator or the drive
buffer) takes its currents from gadmora_bias: stability, int_ac, drvbuf_ac,
drvbuf_step, jitter_noise and the converter benches. The comparator benches
(delay, offset, noise) and the model's block benches take theirs from it too.
Comparator A's delay and offset benches drive it through the network that
the converter puts at its inputs: AN behind 345 kΩ (RNT ∥ RNB ∥ R3) and INP
through R1 ∥ R2 with CL1 + CL2 = 2.28 pF, the network before the ramp
feedforward (now 1.73 pF).

The figures of this datasheet come from these runs, all of 2026-12-25 on
commit 6ec7077 unless named otherwise:

- ``.ci/run`` on a clean clone with an empty HOME (74 min 36 s, beside make
  crossings and make linearity on the same 8 cores, exit 0, 116 tests
  passed), whose ``signoff run signoff/gadmora.toml`` gives the table of
  section 4, the block figures, the model row at tt, the power-down figures
  and the plot of the transfer, and whose ``signoff run
  signoff/gadmora_int.toml`` gives the layout and int figures;
- ``make crossings`` on commit 6ec7077, the Crossings table and section 12's
  crossing figures;
- ``make linearity`` (the model bench at the three corners, the offset rows'
  30 samples, ``make plots-zero`` and doc/linearity.py), the model and
  linearity figures and the zero histogram;
- ``signoff sim signoff/gadmora.toml refnet --corner CORNER`` at the three
  corners and with ``--samples 30`` at tt, and ``transfer_vos --corner tt --at c1=15e-12 --at
  vos=-2.43e-3,0,2.43e-3``, the reference network's and the offset figures;
- a deck of the converter with one supply source a block at tt on commit
  3068a88, run by hand and not kept as a bench, the in-loop shares of
  section 5;
- ``make plots-bode``, ``make plots-ringing`` and ``make resolution`` of
  2026-12-24 on an earlier design (its integrator core and sensor nodes are
  as now, but the comparators, the drive buffer, comparator B's network, the
  lead capacitors, the ramp feedforward, the power-down and the integrator's
  supply header are not in those runs), the Bode plot, the ringing figure and
  the noise and resolution figures;
- the logic and flow benches, single runs on commit cb1b42b, whose figures
  the sign-off run above read again (failures 0, slack 8.34 ns, violations 0).

13. Open items
--------------

The items below stand in signoff/pending:

- the supply row at C1 = 15 pF: T2/T1 moves by 0.60 % at −20 C and 0.71 %
  at 85 C from 1.62 to 1.98 V, against 0.2 %, after three recorded attempts
  (design failures, section 44). The comparators' delays, whose conversion
  and output stages run from VDD, move by 1 to 2 ns across the supply, which
  is 0.2 to 0.3 % of T2/T1 a nanosecond where T2 is 0.62 us. The row holds at
  C1 = 5 and 10 pF (at most 0.078 %);
- the differential and common-mode loop phase margins with 10 pF on the
  sensor nodes (43.5° and 47.8° at tt against 55°), open after three
  recorded attempts (design failures, sections 29 to 31). The crossover is
  held up by the int_wu row at ss_cold and the 1/(R·C) spread of the bias
  cell (ωu at 1 MHz from 2.12 to 2.79·10^8 rad/s over the corners, 1.1 to 4.3·10^8 at the
  crossings), and the output pole by the 45 uA that the 200 uA supply row
  leaves the output stage for 13 pF;
- SNS_DRV's settling at the crossing ff, 1.62 V, 85 C with passives high
  (413 ns against 400 ns; design failures, sections 37 and 44).

Not a row, but short of the plan: the converter draws 195.8 uA at tt against
the 194 uA that the plan's section 8 leaves below the 200 uA row (section 5).
