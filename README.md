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

The extracted column comes from the `signoff run signoff/gadmora.toml` of the
CI run of 2026-12-25 on a clean clone of commit 3068a88, the design with the
fourth comparator A and the power-down. The schematic column comes from
`signoff sim signoff/gadmora.toml transfer zero parasitics supply stability
current baseline startup drift --schematic` on the same design. Rows whose
benches hold no part of the core read the same in both. The model column
comes from the timing model (gadmora/model.py) with the parameters that the
model bench took from its block benches at each corner (`make linearity` on
the same design): its ratio error over C1 = 5 to 15 pF in 0.1 pF steps, and
its zero-error spread over the comparators' 30 offset samples and σ(K1) =
0.14 %. The logic rows come from the same sign-off run.

| Row | Limit | tt, extracted / schematic | ss_cold, extracted / schematic | ff_hot, extracted / schematic | Model, tt / ss_cold / ff_hot | Status |
|---|---|---|---|---|---|---|
| Ratio error, worst of C1 = 5 to 15 pF (%FS) | ≤ 1 | 0.21 / 0.22 | 0.57 / 0.61 | 0.50 / 0.50 | 0.107 / 0.581 / 0.577 | met |
| Zero error, mean − 3σ and mean + 3σ of 30 samples (%FS) | ±1.5 | −0.40, +0.54 / −0.38, +0.45 | – | – | −0.37, +0.38 | met |
| Parasitic shift of T1, T2 at −20 / 85 C (%) | ≤ 0.5 | 0.172, 0.164 / 0.170, 0.162 | – | – | – | met |
| Supply shift of T2/T1 at −20 / 85 C (%) | ≤ 0.2 | 0.133, 0.106 / 0.133, 0.106 | – | – | – | met |
| Differential phase margin, C1 = 5 / 15 pF, worst of 0 and 10 pF on each sensor node (°) | ≥ 55 | 43.3, 74.5 / 56.4, 75.0 | 48.2, 74.8 / 60.2, 76.9 | 50.8, 71.3 / 59.3, 71.7 | – | open |
| CMFB phase margin, same loads (°) | ≥ 55 | 47.8, 53.4 / 68.4, 72.4 | 56.2, 59.0 / 74.3, 75.7 | 52.8, 58.1 / 68.0, 72.9 | – | open |
| Drive buffer phase margin, C1 = 5 / 15 pF, 0 and 10 pF on SNS_DRV (°) | ≥ 55 | 72.0 | 69.7 | 72.0 | – | met |
| Supply current (µA) | ≤ 200 | 196.0 / 196.0 | – | – | – | met |
| Loop frequency, typical (kHz) | 45 to 55 | 49.04 / 49.04 | – | – | – | met |
| Loop frequency, corners (kHz) | 40 to 60 | 49.04 / 49.04 | 45.12 / 45.12 | 54.18 / 54.18 | – | met |
| Start-up from a 10 µs ramp (µs) | ≤ 100 | 46.4 / 46.8 | 55.0 / 54.0 | 41.0 / 41.8 | – | met |
| Zero drift, stretch (%FS) | ≤ 0.5 | 0.051 / 0.052 | – | – | – | met |
| Model against transistors, T2/T1 (%) | ≤ 0.5 at tt | – | – | – | 0.435 / 0.243 / 0.324 | met |
| Logic bench failures, routed slack (ns), violations | 0, ≥ 0, 0 | 0, 8.34, 0 | – | – | – | met |

A dash marks a corner that the specification does not name for that row.
The design's own rows (bias currents, comparator delays and offsets, drive
settling, comparator B's single edge, the power-down current, VMIX and
restart, the core's unity-gain frequency) are in the datasheet, sections 5
and 7. Comparator A now decides within 13.6 to 16.8 ns at the corners and
17.6 ns at the worst crossing (fourth attempt, design failures, section 40).
EN low cuts every static path: the converter draws 0.0012 / 0.0011 /
0.020 µA (tt / ss_cold / ff_hot) with VMIX held low, and restarts within
49.5 µs. The timing model, built from block benches alone, agrees with the
transistors within 0.435 % in T2/T1 at tt (0.023 to 0.062 % at C1 = 5 to
12.5 pF), so model_agreement is met.

Open and listed in signoff/pending: the two integrator loops' phase margins
with the 10 pF of sensor parasitic that the specification allows on each
sensor node, 43.3° differential and 47.8° common mode at tt on the extracted
core, after three recorded attempts (design failures, sections 29 to 31),
and SNS_DRV's settling at the crossing sf, 1.62 V, −20 C (441 ns against
400 ns). The core's ωu meets its 2·10^8 rad/s row on the bias cell's own
currents (`signoff run signoff/gadmora_int.toml`, SIGNOFF PASS). The supply
current, 196.0 µA at tt, meets the 200 µA row but not the 194 µA that the
plan's section 8 budgets; the drive buffer keeps the difference to settle at
the crossings (datasheet, section 5).

The CI run `.ci/run` of 2026-12-25 on a clean clone of commit 3068a88, with an
empty HOME, took 55 min 46 s on 8 cores shared with `make crossings`, the
schematic runs and `make linearity`, and exited 0: 113 tests passed, `make
run` recovered ratio +0.00086 at C1 = C2 = 10 pF (T1 10.195 us, T2
3.822 us), `signoff run signoff/gadmora.toml` ended in SIGNOFF OPEN (spec 28
of 30 with pm_differential and pm_common_mode open in signoff/pending; the
four planted faults caught) and `signoff run signoff/gadmora_int.toml` in
SIGNOFF PASS. The run was not timed alone on the machine; on commit 80d2257
it took 23 min 43 s alone. The commit that names this run changes only
documents and figures.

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
