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
runs from one supply of 1.62 to 1.98 V between −20 and 85 C and draws about
170 uA.

Every figure in this document comes from the schematic with estimated wire
loads, simulated by the sign-off run named in section 7. No layout has been
drawn yet, and no figure comes from an extracted netlist or from the model.

2. Ports
--------

The top cell gadmora has the following ports.

======== ========= =========================================================
Port     Direction Description
======== ========= =========================================================
VDD      supply    1.62 to 1.98 V
VSS      supply    ground
EN       input     high runs the converter, low powers the bias down
SNS_DRV  output    sensor C1 plate, driven to VDD/2 ± Vd
SNS_COM  inout     sensor common plate, integrator virtual ground
SNS_OUT  output    sensor C2 plate, integrator output
VMIX     output    XNOR of comparators A and B, full swing
======== ========= =========================================================

3. Operation
------------

An integrator holds SNS_COM at VCMI and ramps SNS_OUT with a current set by the
ramp drive X and R7. Comparator A, a Schmitt trigger formed by R1, R2 and the
reference AN, reverses the ramp at ±VthA = ±0.2·VDD about VDD/2, and at the
same instant the buffered drive level SNS_DRV steps by 2·Vd, so C1 injects a
charge step. Comparator B marks the moment SNS_OUT passes SNS_DRV. VMIX, the
XNOR of A and B, is high from A's edge to B's edge:

    T1 = 2·R7·(K1·C2 − C1)        T2 = R7·((K1 − 1)·C2 − 2·C1)

with K1 = VthA/Vd = (a + b)/((1 − a)·c) = 9, R7 = 62.5 kOhm (the resistance
that carries the ramp current from the level Vd), a = 0.4, b = −0.16 and
c = 2/45. The inverse, implemented in gadmora/inversion.py, is

    C1 + C2 = (T1/2 − T2)/R7        C1 = (K1·(C1 + C2) − T1/(2·R7))/(K1 + 1)

T1 and T2 are averaged over an even number of VMIX periods, so the offsets of
both comparators and of the integrator cancel to first order. Nominal timing
with C1 + C2 = 20 pF is given in the table below.

========= ========= ========= =======
C1 (pF)   T1 (us)   T2 (us)   T2/T1
========= ========= ========= =======
5         16.25     6.88      0.423
10        10.00     3.75      0.375
15        3.75      0.63      0.167
========= ========= ========= =======

A lead network across R1 (CL1 = 1.6 pF) advances comparator A by about 130 ns.
It cancels the lag of the integrator and of the comparators, which would
otherwise read as an offset of the ratio. It is a fixed design value set from
the transfer bench, not a trim.

4. Electrical characteristics
-----------------------------

The rows below are the specification's, each with its conditions and the
figure of the sign-off run. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
−20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low).

.. list-table::
   :header-rows: 1
   :widths: 28 34 12 16 10

   * - Row
     - Conditions
     - Limit
     - Result
     - Source
   * - Ratio error, zero error included
     - C1 = 5, 7.5, 10, 12.5, 15 pF, C1 + C2 = 20 pF, three corners
     - ≤ 1 %FS
     - 0.68 %FS (tt, 15 pF); ss_cold 0.50, ff_hot 0.67
     - schematic
   * - Zero error with mismatch
     - C1 = C2 = 10 pF, 30 fixed-seed samples, tt, \|mean\| + 3σ
     - ≤ 1.5 %FS
     - 1.19 %FS (mean 0.41, σ 0.26)
     - schematic
   * - Shift of T1 or T2 with parasitics
     - 10 pF to VSS on SNS_DRV, SNS_COM and SNS_OUT, C1 = C2, tt, −20 and 85 C
     - ≤ 0.5 %
     - 0.26 % (−20 C), 0.24 % (85 C)
     - schematic
   * - Shift of T2/T1 with supply
     - 1.62 against 1.98 V, C1 = C2, tt, −20 and 85 C
     - ≤ 0.2 %
     - 0.114 % (−20 C), 0.063 % (85 C)
     - schematic
   * - Differential loop phase margin
     - C1 = 5 and 15 pF, three corners
     - ≥ 55°
     - 64.5° (ff_hot, 5 pF); tt 73.6°
     - schematic
   * - Common-mode loop phase margin
     - C1 = 5 and 15 pF, three corners
     - ≥ 55°
     - 69.3° (ff_hot, 15 pF); tt 72.6°
     - schematic
   * - Supply current
     - C1 = C2, tt, averaged over whole loop periods
     - ≤ 200 uA
     - 171.9 uA
     - schematic
   * - Loop frequency
     - C1 = C2, tt
     - 45 to 55 kHz
     - 49.66 kHz
     - schematic
   * - Loop frequency
     - C1 = C2, three corners
     - 40 to 60 kHz
     - 45.62 (ss_cold) to 54.99 kHz (ff_hot)
     - schematic
   * - Start-up
     - 10 us supply ramp from 0 V, no initial condition
     - ≤ 100 us
     - 39.8 (tt), 43.9 (ss_cold), 34.2 us (ff_hot)
     - schematic
   * - Model against transistors
     - T2/T1, tt
     - ≤ 0.5 %
     - not built
     - none
   * - Zero drift (stretch)
     - −20 to 85 C
     - ≤ 0.5 %FS
     - not built
     - none

.. image:: transfer.png

The figure shows T1 and T2 at tt against the closed forms, and the ratio error
at the three corners (transfer bench of the same sign-off run, drawn by
doc/plots.py).

5. Blocks
---------

The table below gives each block's current and its main figures from the block
benches (``make blocks``) at tt, ss_cold and ff_hot.

The rows below give each figure at tt / ss_cold / ff_hot. Currents are
typical static currents of the block alone.

.. list-table::
   :header-rows: 1
   :widths: 14 40 20 26

   * - Block
     - Figure (bench)
     - Plan budget
     - tt / ss_cold / ff_hot
   * - bias
     - supply current including its four outputs (bias_startup)
     - ≤ 8 uA
     - 7.3 / 5.6 / 9.7 uA
   * - bias
     - settling from the start of a 10 us ramp; output with EN low
     - ≤ 30 us
     - 10.0 / 10.0 / 8.5 us; below 0.01 nA
   * - int
     - supply current (int_ac)
     - ≤ 120 uA
     - 107.1 / 98.0 / 111.7 uA
   * - int
     - ωu from SNS_COM to OUTP (int_ac)
     - ≥ 2·10^8 rad/s
     - 2.10 / 2.04 / 2.11 ·10^8 rad/s
   * - int
     - DC gain, OUTP at VCM − 0.4 V and + 0.4 V (int_ac)
     - ≥ 90 dB
     - 90.5, 91.6 / 92.5, 94.0 / 82.0, 83.3 dB (missed at ff_hot)
   * - int
     - settling of an 80 mV DRV step to 1 mV, C1 = 15 pF (int_ac)
     - about 100 ns
     - 109 / 115 / 105 ns
   * - comp A
     - supply current (compa_delay)
     - ≤ 12 uA
     - 11.7 / 12.2 / 11.9 uA
   * - comp A
     - delay rise, fall at 32 mV/us (compa_delay)
     - ≤ 20 ns
     - 16.9, 24.6 / 28.1, 21.6 / 6.3, 32.9 ns (missed)
   * - comp A
     - change of the worse delay from 1.62 to 1.98 V
     - ≤ 2 ns
     - 4.4 / 5.1 / 6.2 ns (missed)
   * - comp B
     - supply current (compb_delay)
     - ≤ 18 uA
     - 17.1 / 18.3 / 17.3 uA
   * - comp B
     - delay rise, fall at 43 mV/us (compb_delay)
     - ≤ 6 ns
     - 12.4, 5.1 / 25.4, −3.7 / 2.3, 15.8 ns (missed)
   * - comp B
     - change of the worse delay from 1.62 to 1.98 V
     - ≤ 2 ns
     - 9.0 / 13.1 / 3.7 ns (missed)
   * - comp B
     - most edges in one noisy crossing; shift of a crossing 3.7 us after
       the last (compb_noise)
     - 1
     - 1, 0.03 ns / 1, 0.12 ns / 1, 0.13 ns
   * - drvbuf
     - supply current; settling to 80 uV with 15 pF and 25 pF (drvbuf_step)
     - ≤ 0.5 us at 16 pF
     - 19.9 / 20.1 / 19.5 uA; 423, 529 / 419, 561 / 431, 534 ns
   * - drvbuf
     - gain error; offset (drvbuf_step)
     -
     - 0.11 / 0.19 / 0.15 %; −0.11 / −0.31 / 0.12 mV
   * - drvbuf
     - phase margin with 2 pF and 30 pF (drvbuf_ac)
     - ≥ 60°
     - 62.6, 87.5 / 61.2, 86.9 / 63.5, 87.7°
   * - refnet
     - K1 and Vd (refnet)
     - 9, 40 mV at 1.8 V
     - 8.999, 39.99 / 8.998, 35.99 / 8.998, 43.99 mV
   * - refnet
     - sigma of K1, 30 samples at tt (refnet)
     - ≤ 0.3 %
     - 0.15 %
   * - refnet
     - ripple of VCMI and VCMR over a 50 kHz loop period (refnet)
     - small
     - below 0.03 uV
   * - refnet
     - current: X chain 4.5, DREF 4.5, AN 2.25, VCMR 2.25 uA
     - ≤ 30 uA
     - 13.5 uA

Comparator delays are quoted as measured, rising and falling apart. Their
difference is a systematic offset of a fraction of a millivolt, which cancels
over a loop period like any comparator offset. The misses above are budgets of
the plan. The specification's rows, which they were meant to protect, are met
(section 4).

6. Start-up and power-down
--------------------------

The bias is a constant-gm beta multiplier with a start-up kick that turns off
once the core runs. From a 10 us supply ramp, with no initial condition, the
bias settles within 10 us and VMIX shows its first settled period within
44 us at the worst corner. EN low turns every bias current off (below
10 nA). The converter then stops, and its outputs are not defined.

7. Verification
---------------

Each row of the specification has its own ngspice deck in benches/, run by
``signoff run signoff/gadmora.toml`` at the corners of the locked limits. The
converter is simulated whole, every block as transistors and the mixer as the
kit's sky130_fd_sc_hd__xnor2_1 netlist. The sensor, its parasitics, the supply
source resistance and the VMIX load (a kit buffer) are bench parts. Each loop
bench ramps the supply in 2 us, lets the loop settle for two loop periods and
averages T1 and T2 over two more, at reltol = 1e-5. Python post-processing
(gadmora/bench.py) reads the waveforms and prints each figure. The transfer,
parasitics and supply benches print magnitudes, and the zero bench prints the
signed error, because its row has both bounds.

The zero bench runs 30 fixed-seed mismatch samples at tt. The stability bench
breaks the differential loop at SNS_OUT and the common-mode loop inside the
CMFB, and measures loop gain by voltage and current injection. Comparator B's
noise bench adds seeded random noise of 0.5 mV rms with 5 ns steps at its
slowest crossing and counts its edges. A planted fault
(tests/faults/bias_kick_on_nb.patch) wires the bias start-up kick to the wrong
node; the bias bench then never settles, and sign-off counts that as caught.

The figures of this datasheet come from the sign-off run ``signoff run
signoff/gadmora.toml`` of 2026-12-24 on the design of commit 8ab7d4e (2 min 40 s
on 8 cores), whose spec table is reproduced in section 4, and from the block
benches of ``make blocks`` on the same design. After that run the stability
bench was changed to take the reference network as its subcircuit instead of a
copy of its values (commit a0f8ab0); ``signoff sim signoff/gadmora.toml
stability`` at the three corners, old deck against new, moves the phase margins
by 0.04 degrees at most (ss_cold, C1 = 5 pF: 79.46 to 79.44 degrees).

8. Open items
-------------

The items below are not built yet and stand in signoff/pending:

- the Python model of the delay, offset and noise errors, and its comparison
  with the transistors;
- the mixer as SystemVerilog gated by EN, its self-checking bench and its
  OpenROAD flow;
- the drawn integrator core with its extraction, so every figure is from the
  schematic;
- the zero-drift bench of the stretch row;
- the planted faults that come with the model, the layout and the logic.

No binding row of the specification is missed on the schematic. Block budgets
of the plan that are missed are listed with the block table in section 5.
