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

SPEC_TABLE

.. image:: transfer.png

The figure shows T1 and T2 at tt against the closed forms, and the ratio error
at the three corners (transfer bench of the same sign-off run, drawn by
doc/plots.py).

5. Blocks
---------

The table below gives each block's current and its main figures from the block
benches (``make blocks``) at tt, ss_cold and ff_hot.

BLOCK_TABLE

6. Start-up and power-down
--------------------------

The bias is a constant-gm beta multiplier with a start-up kick that turns off
once the core runs. From a 10 us supply ramp, with no initial condition, the
bias settles within 10 us and VMIX shows its first settled period within
STARTUP_US us at the worst corner. EN low turns every bias current off (below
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

RUNS_LINE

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

OPEN_MISSES
