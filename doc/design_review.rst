.. ============================================================================
.. design_review.rst       Review findings and the runs that cover them
.. ============================================================================

Design review
=============

1. Findings of the plan review
------------------------------

The plan was reviewed before design work by reviewers who worked concrete
cases through it. The table below lists each finding with its failing case,
its severity, the fix and the bench that now covers it, with the figure of the
sign-off run named in section 4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 14 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - R1
     - Integrator lag and virtual-ground swing left out of the ratio budget:
       −2.3 to −3.4 %FS at C1 = 15 pF with a 50 pF load on OUTN
     - blocking
     - No capacitor on OUTN or SNS_COM; lead network at comparator A, set
       once from the typical transfer bench
     - transfer bench, three corners
     - FIG_R1
   * - R2
     - ωu seen from SNS_COM to OUTP is half the differential figure
     - serious
     - ωu defined from SNS_COM to OUTP, at least 2·10^8 rad/s
     - int_ac bench
     - FIG_R2
   * - R3
     - Parasitic row fails at C1 = 15 pF (3.2% against 0.5%)
     - blocking at the range end
     - Row held at the 10 pF baseline, as the specification states it
     - parasitics bench, −20 and 85 C
     - FIG_R3
   * - R4
     - Comparator B compared OUTP with the loaded X node, −3.6 %FS
     - blocking
     - B compares OUTP with SNS_DRV. In this design the drive level that
       enters K1 is DREF, buffered onto SNS_DRV, while X only sets the ramp
       current and so only scales T1 and T2
     - refnet bench (K1, Vd)
     - FIG_R4
   * - R5
     - Switched divider current reversing into a VCM tap moves K1 from 9 to 1.2
     - blocking
     - No switched current returns into a node that sets a ratio: DREF and AN
       are held by rail dividers, the X chain runs from VA to VAB with a
       floating midpoint, VCMI feeds only the integrator and CMFB
     - refnet bench (ripple of VCMI and VCMR)
     - FIG_R5
   * - R6
     - CN to an undecoupled VCMI put a pole in the loop, 17 to 25 degrees
     - serious
     - CN removed, VCMI decoupled by two RC sections of MIM
     - stability bench with the same VCMI network
     - FIG_R6
   * - R7
     - 70 dB of DC gain leaves +1.1 %FS of gain error at C1 = 5 pF
     - serious
     - At least 90 dB from SNS_COM to OUTP at VCM ± 0.4 V
     - int_ac bench
     - FIG_R7
   * - R8
     - Lead capacitor across R1 delays A's positive feedback, A chatters at
       ff_hot, C1 = 15 pF
     - serious
     - Capacitor across R2 (CL2) keeps the feedback immediate
     - transfer bench, A edges per loop period
     - FIG_R8
   * - R9
     - 1 ns on each comparator costs 0.27% of T2/T1 at C1 = 15 pF; drivers
       move K1 across the supply
     - serious
     - Supply row at the baseline; dividers driven by rail outputs whose
       on-resistance is below 0.05% of the resistance they drive
     - supply bench; comparator delay benches
     - FIG_R9
   * - R10
     - Output stage and current budget did not fit
     - serious
     - CN removed, class-AB OUTP stage, integrator allowed 110 uA
     - current bench; stability bench
     - FIG_R10

2. Cases of the second review
-----------------------------

Two further cases were raised by reading the plan. Each was checked with a
short simulation or test.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 14 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - S1
     - Comparator B without hysteresis toggles several times at one slow
       crossing under input noise, and the XNOR passes every edge
     - serious
     - Dynamic hysteresis inside comparator B: an auxiliary pair driven from
       OUT and OUTB through MIM capacitors, about 10 mV decaying in 0.3 us,
       so the next crossing is not shifted
     - compb_noise bench with seeded noise at 43 mV/us, row
       compb_single_edge
     - FIG_S1
   * - S2
     - A signed ratio error passes the max-only rows however negative it is
     - serious
     - The transfer, supply and parasitics benches print magnitudes, the zero
       bench prints the signed error; tests feed a known negative error
     - tests/test_waveform.py
     - FIG_S2

3. Findings of this design
--------------------------

Simulation of the first cut found further faults in the plan's circuits. Each
is described, with its run, in the design failures document.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 14 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - D1
     - Sensor charge returns through the small leg of the DRV divider into
       its common-mode node, several %FS at C1 = 15 pF
     - blocking
     - Class-AB unity-gain buffer drives SNS_DRV from the unloaded tap DREF
     - drvbuf_step bench
     - FIG_D1
   * - D2
     - A floating-midpoint chain amplifies R5 mismatch six times,
       sigma(Vd) = 0.46%
     - serious
     - Drive level from a rail-referenced divider
     - refnet bench with 30 samples
     - FIG_D2
   * - D3
     - CL2 and CL1 pass 1.4 pC from each VA edge into OUTP, A switches three
       times
     - blocking
     - XCK from VAB to OUTP, and OUT and OUTB of A aligned by a transmission
       gate
     - transfer bench, A edges per loop period
     - FIG_D3
   * - D4
     - Complementary AN chain returned its mismatch current into VCMR, up to
       1 mV of ripple that moved b and VCMI with VB, zero error sigma 0.48 %FS
     - serious
     - AN held by a rail divider, VCMR carries no switched current
     - zero bench; refnet bench ripple
     - FIG_D4
   * - D5
     - Lead network memory: its settling of 1 to 2 us bends the transfer at
       C1 = 15 pF, where a half period is 3.75 us
     - serious
     - Not fixed; the lead is limited to the value that balances both ends
     - transfer bench
     - FIG_D5

4. Runs
-------

RUNS_TEXT
