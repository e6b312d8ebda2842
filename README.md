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
   SNS_DRV ->| BP, BN = SNS_OUT against SNS_DRV, with the lead of comparator B            |
             +------+-------------------------+-----------------+--------------+----------+
                    | SNS_COM (virtual ground) | DREF            | VCMI         | AP, AN
      C1 (SNS_DRV to SNS_COM)   C2 (SNS_COM to SNS_OUT)           |              |
                    v                          v                  v              v
             gadmora_int (FD, CMFB) --SNS_OUT--+--> BP, BN -> gadmora_compb ------> VB, VBB
                                               +--> R1 -> AP -> gadmora_compa ---> VA, VAB
             gadmora_drvbuf: DREF -> SNS_DRV          XNOR2 AND EN (kit cells) -> VMIX
             gadmora_bias: constant-gm, start-up, EN -> every block
```

## Results

The integrator core gadmora_int is drawn (layout/gadmora_int.py) and passes
Magic's and KLayout's DRC and an LVS match; its C-only extraction replaces the
schematic in every converter bench. The other blocks are schematics with
estimated wire loads. The table below gives each row of the specification at
each corner, worst over the row's other conditions (C1, temperature), with the
core extracted and, where the core takes part, with its schematic.

The extracted column comes from `signoff run signoff/gadmora.toml` of
2026-12-24 on the design with the integrator's lag network and redrawn output
rows; the run of 2026-12-25 on the same circuits with the block-built model
reads the same figures for these rows, and gives the model row. The schematic column comes from `signoff sim
signoff/gadmora.toml transfer zero parasitics supply stability current
baseline startup drift --schematic` on the same design. Rows whose benches
hold no part of the core read the same in both. The model column comes from
the timing model (gadmora/model.py) with the parameters that the model bench
took from its block benches at each corner (`make linearity`, 2026-12-25):
its ratio error over C1 = 5 to 15 pF in 0.1 pF steps, and its zero-error
spread over the comparators' 30 offset samples and σ(K1) = 0.14 %. The logic
rows come from the same sign-off run.

| Row | Limit | tt, extracted / schematic | ss_cold, extracted / schematic | ff_hot, extracted / schematic | Model, tt / ss_cold / ff_hot | Status |
|---|---|---|---|---|---|---|
| Ratio error, worst of C1 = 5 to 15 pF (%FS) | ≤ 1 | 0.25 / 0.25 | 0.71 / 0.77 | 0.59 / 0.60 | 0.131 / 0.701 / 0.662 | met |
| Zero error, mean − 3σ and mean + 3σ of 30 samples (%FS) | ±1.5 | −0.43, +0.41 / −0.40, +0.45 | – | – | −0.41, +0.30 | met |
| Parasitic shift of T1, T2 at −20 / 85 C (%) | ≤ 0.5 | 0.172, 0.164 / 0.169, 0.162 | – | – | – | met |
| Supply shift of T2/T1 at −20 / 85 C (%) | ≤ 0.2 | 0.130, 0.106 / 0.130, 0.106 | – | – | – | met |
| Differential phase margin, C1 = 5 / 15 pF, worst of 0 and 10 pF on each sensor node (°) | ≥ 55 | 43.2, 74.5 / 56.3, 74.9 | 48.1, 74.8 / 60.1, 76.7 | 50.6, 71.4 / 59.3, 71.7 | – | open |
| CMFB phase margin, same loads (°) | ≥ 55 | 47.7, 53.3 / 68.3, 72.3 | 56.1, 59.0 / 74.3, 75.6 | 52.8, 58.0 / 67.9, 72.8 | – | open |
| Drive buffer phase margin, C1 = 5 / 15 pF, 0 and 10 pF on SNS_DRV (°) | ≥ 55 | 72.1 | 69.8 | 71.8 | – | met |
| Supply current (µA) | ≤ 200 | 193.8 / 193.8 | – | – | – | met |
| Loop frequency, typical (kHz) | 45 to 55 | 49.02 / 49.03 | – | – | – | met |
| Loop frequency, corners (kHz) | 40 to 60 | 49.02 / 49.03 | 45.11 / 45.11 | 54.15 / 54.15 | – | met |
| Start-up from a 10 µs ramp (µs) | ≤ 100 | 46.0 / 46.9 | 54.0 / 52.3 | 41.1 / 41.5 | – | met |
| Zero drift, stretch (%FS) | ≤ 0.5 | 0.019 / 0.020 | – | – | – | met |
| Model against transistors, T2/T1 (%) | ≤ 0.5 at tt | – | – | – | 0.683 / 0.536 / 0.506 | open |
| Logic bench failures, routed slack (ns), violations | 0, ≥ 0, 0 | 0, 8.34, 0 | – | – | – | met |

A dash marks a corner that the specification does not name for that row.
The design's own rows (bias currents, comparator delays and offsets, drive
settling, comparator B's single edge, the core's unity-gain frequency) are in
the datasheet, section 5. Open and listed in signoff/pending: comparator A's
delay, 27.6 to 33.8 ns against 20 ns, and the two integrator loops' phase
margins with the 10 pF of sensor parasitic that the specification allows on
each sensor node, 43.2° differential and 47.7° common mode at tt on the
extracted core, each after three recorded attempts (design failures,
sections 21 and 29 to 31). Before this design the same loads gave −3.1° and
−7.5° at ff_hot and the loop oscillated; the transfer now converts with them
(−0.39 %FS at ff_hot, C1 = 5 pF, 10 pF on SNS_DRV and SNS_OUT, doc/ringing.png).
The core's ωu meets its 2·10^8 rad/s row on the bias cell's own currents
(2.11·10^8 at ss_cold, `signoff run signoff/gadmora_int.toml`, SIGNOFF PASS).
The timing model is built from block benches alone (datasheet, section 9):
it agrees with the transistors within 0.027 to 0.072 % in T2/T1 at C1 = 5 to
12.5 pF at tt, but is 0.683 % off at 15 pF, so model_agreement (0.5 % at tt)
stays open in signoff/pending after three recorded attempts (design
failures, sections 33 to 35).

The CI run `.ci/run` of 2026-12-25 on a clean clone of commit 80d2257, with an
empty HOME, took 23 min 43 s on 8 cores and exited 0: 110 tests passed, `make
run` recovered ratio +0.00037 at C1 = C2 = 10 pF (T1 10.199 us, T2 3.824 us),
`signoff run signoff/gadmora.toml` ended in SIGNOFF OPEN (22 min 8 s; spec 23
of 27 with pm_differential, pm_common_mode, compa_delay and model_agreement
open in signoff/pending; the four planted faults caught) and `signoff run
signoff/gadmora_int.toml` in SIGNOFF PASS. An earlier run on commit ecafbf6
(23 min 48 s) read the same. The commit that names this run changes only the
README and the datasheet.

![Transfer](doc/transfer.png)

![Ratio error, model and transistors](doc/ratio_error.png)

![Transfer around an edge of comparator A, ff_hot, 10 pF on SNS_DRV and SNS_OUT](doc/ringing.png)

![Integrator core](doc/gadmora_int_layout.png)


## Use

Two commands do all the set-up on a fresh machine with the tools listed below.
The first installs the Python packages, draws the integrator core into
build/gds/, runs the main job, the typical transfer at C1 = C2 = 10 pF, and
prints T1, T2 and the recovered ratio. The second runs the tests.

    make run
    make test

`make signoff` runs the sign-off of every configuration in signoff/, `make
blocks` runs the block benches at the three corners, `make layout` draws the
integrator core into build/gds/, and `make crossings` runs the block benches
and the transfer at the crossings of the supply, temperature and process
ranges (outside CI; it writes the Crossings table in doc/). `make model` runs
the model against the transistors at tt, `make linearity` runs it at the three
corners and writes the model's linearity and zero-error spread to doc/, `make
resolution` writes the noise estimate, `make plots` draws the Bode plot, the
zero-error histogram and the transfer around an edge of comparator A, `make logic` runs the mixer's Icarus bench and `make
flow` takes the mixer through the OpenROAD flow.

## Sign-off

The project needs `signoff`, the sign-off tool of this machine, which simulates
every bench at the corners of the locked limits and holds each figure to the
specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN
means that every failing item is listed in signoff/pending with its reason;
signoff/gadmora.limits.toml is the locked copy of the specification's limits.

## Tools

ngspice 45, the sky130A kit under $PDK_ROOT, Magic, Netgen and KLayout (for the
core's sign-off), Icarus Verilog, Yosys and OpenROAD with the
OpenROAD-flow-scripts under $FLOW_HOME (for the mixer), signoff, GNU make and Python 3 with numpy, scipy, pytest,
matplotlib and gdstk (`make setup` installs the Python
packages from requirements.txt). `.ci/run` runs the tests, draws the core,
runs `make run` and then `signoff run` on each configuration; it fails if `make
run` fails or on SIGNOFF FAIL.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top cell gadmora.sp |
| layout/ | the gdstk script of the drawn integrator core and its picture script |
| benches/ | ngspice decks, one a specification row or block measurement |
| rtl/ | the mixer in SystemVerilog |
| flow/ | the mixer's OpenROAD flow script, constraints and timing script |
| gadmora/ | Python: design values, the inversion of T1 and T2, bench figures, the timing model, the noise estimate, the logic bench |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests; tests/cases/ inputs written for them, tests/fixtures/ figures from the reference, tests/faults/ planted faults |
| doc/ | datasheet, design review and design failures |
