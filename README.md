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
   VB ------>| AN = VDD/2 + b*VB            VCMI (two RC sections)   CK edge cancelling   |
             +------+-------------------------+-----------------+--------------+----------+
                    | SNS_COM (virtual ground) | DREF            | VCMI         | AP, AN
      C1 (SNS_DRV to SNS_COM)   C2 (SNS_COM to SNS_OUT)           |              |
                    v                          v                  v              v
             gadmora_int (FD, CMFB) --SNS_OUT--+--> gadmora_compb (vs SNS_DRV) --> VB
                                               +--> R1 -> AP -> gadmora_compa ---> VA, VAB
             gadmora_drvbuf: DREF -> SNS_DRV                     XNOR2 (kit cell) -> VMIX
             gadmora_bias: constant-gm, start-up, EN -> every block
```

## Results

RESULTS_TABLE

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
| tests/ | unit tests, tests/faults/ planted faults |
| doc/ | datasheet, design review and design failures |
