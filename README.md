# Gadmora

Gadmora is a differential capacitance-to-time converter IP for SKY130 at 1.8 V.
It reads a three-terminal sensor (C1, C2 and a common plate) and produces a
square wave VMIX whose period T1 and high time T2 carry the ratio
(C1 − C2)/(C1 + C2). The ratio follows from T2/T1 and one resistor ratio K1, so
it does not depend on the supply or on the absolute value of any resistor or
capacitor. The loop runs near 50 kHz with a 10 pF baseline.

The circuit is the multiple-feedback relaxation oscillator of De Marcellis,
Reig and Cubells-Beltrán, "A Capacitance-to-Time Converter-Based Electronic
Interface for Differential Capacitive Sensors", Electronics 8(1), 80, 2019,
section 2, moved to one supply. Every block is a hand-written transistor
netlist on the kit's devices.

## Block diagram

```
             +-------------------- gadmora_refnet (res_high_po, MIM) ---------------------+
   VA, VAB ->| X chain -> R7 -> SNS_COM     DREF = VDD/2 +- Vd       AP = R1/R2 + lead    |
   VBB ----->| AN = VDD/2 + b*VBB           VCMI (two RC sections)   CK edge cancelling   |
             +------+-------------------------+-----------------+--------------+----------+
                    | SNS_COM (virtual ground) | DREF            | VCMI         | AP, AN
      C1 (SNS_DRV to SNS_COM)   C2 (SNS_COM to SNS_OUT)           |              |
                    v                          v                  v              v
             gadmora_int (FD, CMFB) --SNS_OUT--+--> gadmora_compb (vs SNS_DRV) --> VB, VBB
                                               +--> R1 -> AP -> gadmora_compa ---> VA, VAB
             gadmora_drvbuf: DREF -> SNS_DRV                     XNOR2 (kit cell) -> VMIX
             gadmora_bias: constant-gm, start-up, EN -> every block
```

## Results

The figures below are from the schematic with estimated wire loads, simulated
by the sign-off run `signoff run signoff/gadmora.toml` of 2026-12-24 on the design of commit 8ab7d4e. None comes from an extracted layout or from the model, neither of
which exists yet. Each figure is the worst over the row's other conditions (C1,
temperature) at that corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Ratio error, worst of C1 = 5 to 15 pF (%FS) | ≤ 1 | 0.68 | 0.50 | 0.67 | met |
| Zero error, \|mean\| + 3σ of 30 samples (%FS) | ≤ 1.5 | 1.19 | – | – | met |
| Parasitic shift of T1, T2 at −20 / 85 C (%) | ≤ 0.5 | 0.26 / 0.24 | – | – | met |
| Supply shift of T2/T1 at −20 / 85 C (%) | ≤ 0.2 | 0.114 / 0.063 | – | – | met |
| Differential phase margin, C1 = 5 / 15 pF (°) | ≥ 55 | 73.6 / 88.0 | 79.5 / 89.0 | 64.5 / 86.1 | met |
| CMFB phase margin, C1 = 5 / 15 pF (°) | ≥ 55 | 74.3 / 72.6 | 75.6 / 74.3 | 71.6 / 69.3 | met |
| Supply current (µA) | ≤ 200 | 171.9 | – | – | met |
| Loop frequency, typical (kHz) | 45 to 55 | 49.66 | – | – | met |
| Loop frequency, corners (kHz) | 40 to 60 | 49.66 | 45.62 | 54.99 | met |
| Start-up from a 10 µs ramp (µs) | ≤ 100 | 39.8 | 43.9 | 34.2 | met |
| Model against transistors (%) | ≤ 0.5 | model not built | – | – | open |
| Logic bench, slack, violations | 0, ≥ 0 ns, 0 | logic not built | – | – | open |
| Zero drift, stretch (%FS) | ≤ 0.5 | bench not built | – | – | open |

A dash marks a corner that the specification does not name for that row.

After that run, the stability bench was changed to take the reference network
as the design's subcircuit instead of a copy of its values (commit a0f8ab0).
`signoff sim signoff/gadmora.toml stability` at the three corners, old deck
against new, moves the phase margins by 0.04° at most; at ss_cold, C1 = 5 pF,
the differential margin becomes 79.4° (79.44 against 79.46).

The CI run `.ci/run` of 2026-12-24 on a clean clone of commit 653355c, with an
empty HOME, ended `signoff run signoff/gadmora.toml` with SIGNOFF OPEN: its four
failing items are parts not built yet (the model and the mixer logic and flow),
and each stands in signoff/pending. That whole CI run took 1 min 53 s on 8 cores.

![Transfer](doc/transfer.png)


## Use

Two commands do all the set-up on a fresh machine with the tools listed below.
The first runs the main job, the typical transfer at C1 = C2 = 10 pF, and prints
T1, T2 and the recovered ratio. The second runs the tests.

    make run
    make test

`make signoff` runs the sign-off of every configuration in signoff/, and
`make blocks` runs the block benches at the three corners.

## Sign-off

The project needs `signoff`, the sign-off tool of this machine, which simulates
every bench at the corners of the locked limits and holds each figure to the
specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN
means that every failing item is listed in signoff/pending with its reason;
signoff/gadmora.limits.toml is the locked copy of the specification's limits.

## Tools

ngspice 45, the sky130A kit under $PDK_ROOT, signoff, GNU make and Python 3
with numpy, scipy, pytest and matplotlib (`make setup` installs the Python
packages from requirements.txt). `.ci/run` runs the tests and then
`signoff run` on each configuration; it fails on SIGNOFF FAIL.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top cell gadmora.sp |
| benches/ | ngspice decks, one a specification row or block measurement |
| gadmora/ | Python: design values, the inversion of T1 and T2, bench figures |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests; tests/cases/ inputs written for them, tests/fixtures/ figures from the reference, tests/faults/ planted faults |
| doc/ | datasheet, design review and design failures |
