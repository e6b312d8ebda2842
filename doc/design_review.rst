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
sign-off run named in section 6.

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
     - No capacitor on OUTN or SNS_COM; lead networks at comparators A and
       B, set once on the extracted core
     - transfer bench, three corners
     - 0.56 %FS worst of 15 runs (ff_hot, 12.5 pF); tt 0.26, ss_cold 0.40
   * - R2
     - ωu seen from SNS_COM to OUTP is half the differential figure
     - serious
     - ωu defined from SNS_COM to OUTP, at least 2·10^8 rad/s
     - int_ac bench
     - 2.25 / 2.13 / 2.31 ·10^8 rad/s (tt, ss_cold, ff_hot), extracted core
   * - R3
     - Parasitic row fails at C1 = 15 pF (3.2% against 0.5%)
     - blocking at the range end
     - The specification names no sensor value, so the row holds at C1 = 5,
       10 and 15 pF. A ramp feedforward from X into the integrator's input
       cascodes gives the Miller current, so SNS_COM no longer swings with
       each ramp
     - parasitics bench, −20 and 85 C, C1 = 5, 10, 15 pF
     - 0.410 % worst (−20 C, C1 = 15 pF); 0.219 % at 85 C
   * - R4
     - Comparator B compared OUTP with the loaded X node, −3.6 %FS
     - blocking
     - B compares OUTP with SNS_DRV. In this design the drive level that
       enters K1 is DREF, buffered onto SNS_DRV, while X only sets the ramp
       current and so only scales T1 and T2
     - refnet bench (K1, Vd)
     - K1 = 9.000, Vd = 39.99 mV at tt; K1 8.999 (ss_cold), 9.000 (ff_hot); refnet bench on commit c04197a
   * - R5
     - Switched divider current reversing into a VCM tap moves K1 from 9 to 1.2
     - blocking
     - No switched current returns into a node that sets a ratio: DREF and AN
       are held by rail dividers, the X chain runs from VA to VAB with a
       floating midpoint, VCMI feeds only the integrator and CMFB
     - refnet bench (ripple of VCMI and VCMR)
     - VCMI and VCMR ripple below 0.03 uV at every corner; refnet bench on commit c04197a
   * - R6
     - CN to an undecoupled VCMI put a pole in the loop, 17 to 25 degrees
     - serious
     - CN removed, VCMI decoupled by two RC sections of MIM
     - stability bench with the same VCMI network
     - 67.6° differential, 60.2° common mode, worst of six runs, extracted core
   * - R7
     - 70 dB of DC gain leaves +1.1 %FS of gain error at C1 = 5 pF
     - serious
     - At least 90 dB from SNS_COM to OUTP at VCM ± 0.4 V
     - int_ac bench
     - 90.6 / 92.8 / 81.7 dB at VCM − 0.4 V, extracted core; missed at ff_hot, ratio error 0.56 %FS there
   * - R8
     - Lead capacitor across R1 delays A's positive feedback, A chatters at
       ff_hot, C1 = 15 pF
     - serious
     - Capacitor across R2 (CL2) keeps the feedback immediate
     - transfer bench, A edges per loop period
     - 2 A edges in every loop period of all 15 transfer runs
   * - R9
     - 1 ns on each comparator costs 0.27% of T2/T1 at C1 = 15 pF; drivers
       move K1 across the supply
     - serious
     - Supply row at the baseline; dividers driven by rail outputs whose
       on-resistance is below 0.05% of the resistance they drive
     - supply bench; comparator delay benches
     - 0.141 % (−20 C), 0.104 % (85 C)
   * - R10
     - Output stage and current budget did not fit
     - serious
     - CN removed, class-AB OUTP stage, integrator allowed 110 uA
     - current bench; stability bench
     - 197.1 uA in all, integrator 106.5 uA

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
     - 1 edge per crossing at every corner over 6 crossings; the first-cut comparator without the network gave 3 at tt
   * - S2
     - A signed ratio error passes the max-only rows however negative it is
     - serious
     - The transfer, supply and parasitics benches print magnitudes, the zero
       bench prints the signed error; tests feed a known negative error
     - tests/test_waveform.py
     - 38 tests pass, a 0.5% long T2 reads −1.22 %FS signed and 1.22 %FS as magnitude

3. Cases of the review of the first cut
---------------------------------------

The first cut's netlists, benches and sign-off configuration were reviewed,
with simulations of the as-built circuit beside the review. The table below
gives each case, its fix and the run that now covers it. The figures come from
the runs named in section 6.

.. list-table::
   :header-rows: 1
   :widths: 5 30 28 18 19

   * - Case
     - Failing case
     - Fix
     - Covered by
     - Figure
   * - T1
     - The stability bench drove SNS_DRV from an ideal 50 Ω source, whose
       impedance differs from the buffer's at crossover
     - SNS_DRV is driven by gadmora_drvbuf from the reference network's
       DREF; the 50 Ω case is printed as pm_dm_50ohm_deg
     - stability bench, rows pm_differential and pm_common_mode
     - 67.6° DM, 60.2° CM worst (ff_hot, 5 pF, extracted core)
   * - T2
     - Offset benches swept ±20 mV and some samples never switched
     - The offset benches sweep ±80 mV (over 5σ of the first cut) up and
       down, and a sample with no switching point voids its run
     - compa_offset and compb_offset rows, 30 samples at both levels
     - σ 0.83 mV (A), 0.81 mV (B); largest single offset about 2 mV
   * - T3
     - gadmora/design.py restated the network by hand
     - A test solves the DC network read from spice/gadmora_refnet.sp and
       holds a, b, c, K1 and R7 of design.py to it
     - tests/test_design.py
     - K1 9.0011 against 8.9998 from the netlist; a 0.9% change of R1 fails it
   * - T4
     - The fixture's README misquoted the reference's title and its source
     - Exact title; the nine numbers are said to be typed in from section 3.1
     - the README of tests/fixtures
     - –
   * - T5
     - EN low still draws current, and VMIX sits at VDD
     - Stated in the datasheet, section 6; a full power-down is later work
     - power_down bench
     - see the datasheet, section 6
   * - T6, T12
     - DREF settled slowly, and R5 simulated lumped where it is a 6.6 mm
       distributed line: −5.77 %FS at ss_cold, C1 = 15 pF
     - Every moving resistor is a line of ten contacted runs; R5 = 1.075 MΩ
       at w = 0.5 against 50 kΩ of rail dividers; a faster buffer
     - row drv_settle; transfer rows; held-offset transfer at ±3σ
     - drv_settle 299 / 345 / 377 ns; ratio error within 0.56 %FS
   * - T7
     - Comparators decided at common modes their benches never tested
     - Two-stage comparators sized for 0.42 and 0.58 VDD (A) and VCM ± Vd (B)
       at ss_cold 1.62 V; delay and offset benched at both levels
     - compa_delay, compb_delay, compa_offset, compb_offset rows at {cm}
     - B delay 18.3 ns worst; A delay 34.0 ns (open, three attempts)
   * - T8
     - A dead bias "settled" against leakage, and no row bounded the currents
     - Rows on the four bias currents at every corner; settling measured
       against the design value; the bias fault aimed at bias_ib_int
     - rows bias_ib_int, bias_ib_ca, bias_ib_cb, bias_ib_drv; fault
     - 0.79 to 1.34 uA unit currents; fault caught
   * - T9
     - The CM loop break altered a device by its instance name
     - The CMFB sense node and gate are ports CMS and CMG of gadmora_int,
       joined in the top cell; the bench injects between them
     - stability bench on the extracted core
     - pm_cm_deg 60.2° worst
   * - T10
     - int_ac used loads that no longer existed
     - int_ac loads the integrator with the reference network, both
       comparators, the drive buffer and the sensor, and opens the loop at
       INN
     - row int_wu of the core's own configuration
     - 2.13 / 2.25 / 2.31·10^8 rad/s (ss_cold / tt / ff_hot, extracted)
   * - T11
     - The parasitic bench loaded all three nodes at once
     - It also loads each node alone and prints the largest shift
     - parasitic_shift row; tests/test_waveform.py
     - 0.249 % (−20 C), set by SNS_COM

4. Cases of the review of the drawn converter
---------------------------------------------

The third review read the design with its core drawn, its model and its
logic, and ran single benches on the extracted core. U2, U3, U4 and U6 are
answered by this design. U1 is built but its two phase-margin rows stay
open, and U5 is answered but for SNS_DRV's settling at one crossing, both
named in their rows. The figures of U1, U2 and U4 come from the runs of
section 6; those of U3, U5 and U6 from the sign-off run of the CI on commit
3068a88 and from ``make crossings`` on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 14 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - U1
     - With the 10 pF that the specification allows from each sensor node to
       ground, the integrator's loops lost their margin: −3.1° differential
       and −7.5° common mode at ff_hot, C1 = 5 pF, with 10 pF on SNS_DRV and
       SNS_OUT, and the transfer oscillated at about 35 MHz
     - blocking
     - Output stage and floating class AB pair at short channel, a lag
       network (4.3 kΩ and 13 pF from each folding node to VSS) that takes
       the loop gain down above 2.9 MHz, half the CMFB loop gain, the class
       AB gate nodes redrawn into one channel (design failures, sections 29
       to 31). The rows now sweep 0 and 10 pF on SNS_OUT, SNS_COM and
       SNS_DRV in every combination
     - stability bench, 48 combinations at each corner (pm_differential,
       pm_common_mode)
     - open: 43.2° differential, 47.7° common mode, both at tt, extracted
       core; 50.6° and 48.1° worst at ff_hot and ss_cold; rows stand in
       signoff/pending after three attempts
   * - U2
     - The stability and integrator benches ran on ideal bias currents, and
       int_wu failed on the bias cell's own 1.57 µA at ss_cold
       (1.72·10^8 rad/s)
     - serious
     - int_ac, stability and drvbuf_ac instantiate gadmora_bias; the input
       pair runs in deep weak inversion (128 µm, gm/ID 24) and Cc is
       0.25 pF
     - int_ac bench (int_wu, gadmora_int configuration)
     - 2.77 / 2.11 / 2.64 ·10^8 rad/s (tt, ss_cold, ff_hot), extracted core,
       on 2.02 / 1.56 / 2.66 µA from the bias cell
   * - U3
     - The model's agreement cannot fail on the comparator and drive terms,
       which are residuals solved where agreement is judged
     - serious
     - The model plays the loop half by half from block benches alone
       (int_ac, model_refnet, drvbuf_step, compa_delay and compb_delay at
       three slopes each), with no term from T1 and T2, and is judged at the
       five C1 of the ratio row; a new row model_ratio_error bounds its
       linearity and the planted fault refnet_r5_digits_swapped aims at it.
       model_agreement missed at 15 pF after three attempts (design
       failures, sections 33 to 35); with the faster comparator A it is met
     - model bench at tt, ss_cold, ff_hot (make linearity); tests/test_model.py
     - 0.435 % at tt at 15 pF, 0.023 to 0.062 % at 5 to 12.5 pF (sign-off run of the CI on commit 3068a88); met
   * - U4
     - The drive buffer is a feedback amplifier with no stability row
     - serious
     - Locked row pm_drive_buffer; drvbuf_ac loads the buffer with C1 into
       a held SNS_COM, comparator B's network from gadmora_refnet, both
       comparators' gates, the wire load and cpar on SNS_DRV, on the bias
       cell's current
     - drvbuf_ac bench (pm_drive_buffer), C1 = 5 and 15 pF, cpar 0 and
       10 pF
     - 69.8° worst (ss_cold, 5 pF, cpar 0), up to 75.9°
   * - U5
     - Comparator A takes 27.6 to 33.8 ns against 20 ns, and the crossing
       with passives low fails the main row; SNS_DRV settles in 435 ns at
       sf, 1.62 V, −20 C
     - serious
     - A new comparator A: four short-pole resistor-loaded pairs and a
       mirror stage of identical units (design failures, section 40); the
       lead at A set again (CL1 1.9 pF); comparator B within 22 µA; the
       drive buffer at a 27x tail (sections 37 and 39)
     - compa_delay and compa_offset benches, make crossings
     - comparator A 13.6 to 16.8 ns at the corners, at most 17.6 ns at the
       crossings; transfer at ss, 1.62 V, −20 C, passives low −0.85 %FS at
       C1 = 5 pF; open: SNS_DRV at sf, 1.62 V, −20 C, 441 ns, in
       signoff/pending
   * - U6
     - EN low leaves 43.4 µA flowing
     - serious for a sensor IP
     - EN low cuts every static path: a high-Vt header over the reference
       network's rail dividers, a switched integrator supply, comparator
       and drive-buffer outputs held low, every off device with VDD across
       it an NMOS or a high-Vt PMOS (design failures, sections 36 and 38)
     - power_down bench (power_down_current, power_down_vmix,
       restart_time), at the corners and the crossings
     - 0.0012 / 0.0011 / 0.020 µA with EN low (tt / ss_cold / ff_hot), at most 0.021 µA at the crossings; VMIX at most 4.3 µV; restart 43.0 / 49.5 / 36.9 µs, at most 53.8 µs at the crossings

5. Findings of this design
--------------------------

Simulation of the first cut found further faults in the plan's circuits. Each
is described, with its run, in the design failures document. The figures in
this table are those of the first cut, from the sign-off run on commit
8ab7d4e; later changes to the same blocks are in sections 1 and 3.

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
     - settling 423 ns at 15 pF, 529 ns at 25 pF (tt), gain error 0.11 %
   * - D2
     - A floating-midpoint chain amplifies R5 mismatch six times,
       sigma(Vd) = 0.46%
     - serious
     - Drive level from a rail-referenced divider
     - refnet bench with 30 samples
     - sigma(K1) = 0.15 % over 30 samples
   * - D3
     - CL2 and CL1 pass 1.4 pC from each VA edge into OUTP, A switches three
       times
     - blocking
     - XCK from VAB to OUTP, and OUT and OUTB of A aligned by a transmission
       gate
     - transfer bench, A edges per loop period
     - 2 A edges per loop period in all 15 transfer runs
   * - D4
     - Complementary AN chain returned its mismatch current into VCMR, up to
       1 mV of ripple that moved b and VCMI with VB, zero error sigma 0.48 %FS
     - serious
     - AN held by a rail divider, VCMR carries no switched current
     - zero bench; refnet bench ripple
     - zero error σ 0.26 %FS, \|mean\| + 3σ = 1.19 %FS
   * - D5
     - The DRV buffer's 40 dB loop gain scaled Vd by 0.991, raising K1 by
       0.9% and tilting the transfer by 0.8 %FS; its first cascoded version
       lost gain at 1.62 V and moved T2/T1 by 0.224% across the supply
     - serious
     - Cascoded input pairs with the NMOS cascode gate set by a resistor drop
       from the tail node
     - drvbuf_step bench (gain error); supply bench
     - gain error 0.11 / 0.19 / 0.15 %; supply shift 0.114 %
   * - D6
     - Lead network memory: its settling of about 2 us bent the transfer at
       C1 = 15 pF, where a half period is 3.75 us
     - serious
     - a = 0.4 with b = −0.16 taken from VBB, so CL2 = CL1/5 keeps the
       feedback immediate and the lead settles in about 0.55 us
     - transfer bench
     - 0.07 to 0.68 %FS at tt over C1 = 5 to 15 pF

6. Runs
-------

The figures of sections 1 and 3 come from the sign-off run ``signoff run
signoff/gadmora.toml`` of 2026-12-24 on the design of commit 5c723be, with the
integrator core extracted, from ``signoff run signoff/gadmora_int.toml`` on
the same design, and from ``make test``. Those of section 2 and of the first
table rows that were not rerun are named where they stand. The comparison
without the hysteresis network (S1) was run once on the first comparator B,
from a scratch copy outside the project.

The figures of U1, U2 and U4 in section 4 come from the runs of 2026-12-24
on the design with the integrator's lag network and redrawn output rows:
``signoff run signoff/gadmora.toml`` (stability, drvbuf_ac and the other
rows, core extracted), ``signoff run signoff/gadmora_int.toml`` (int_wu,
SIGNOFF PASS) and ``signoff sim signoff/gadmora.toml model --corner tt``
after the model took its ωu at 100 kHz. Those of U3, U5 and U6 come from
the ``signoff run signoff/gadmora.toml`` of the CI run of 2026-12-25 on a
clean clone of commit 3068a88 and from ``make crossings`` on the same
commit. Sections 1 and 3 keep the figures of commit 5c723be but for R3,
whose figure, over C1 = 5, 10 and 15 pF, comes from the sign-off run of the
CI on commit 6ec7077; the datasheet holds those of this design.
