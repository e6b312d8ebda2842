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
             | X -> Rff -> FFA, FFB: the ramp feedforward into DA, DB of gadmora_int      |
             +------+-------------------------+-----------------+--------------+----------+
                    | SNS_COM (virtual ground) | DREF, FFA, FFB  | VCMI         | AP, AN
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
core extracted.

The transistor columns come from the `signoff run signoff/gadmora.toml` of the
CI run of 2026-12-25 on a clean clone of commit 6ec7077, the design with the
ramp feedforward into the integrator and the 300 kΩ network of comparator B.
The schematic core was not run again on this design. The model column comes
from the timing model (gadmora/model.py) with the parameters that the model
bench took from its block benches at each corner (`make linearity` on the
same design): its ratio error over C1 = 5 to 15 pF in 0.1 pF steps, and its
zero-error spread over the comparators' 30 offset samples and σ(K1) =
0.12 %. The logic rows come from the same sign-off run.

| Row | Limit | tt | ss_cold | ff_hot | Model, tt / ss_cold / ff_hot | Status |
|---|---|---|---|---|---|---|
| Ratio error, worst of C1 = 5 to 15 pF (%FS) | ≤ 1 | 0.21 | 0.50 | 0.52 | 0.081 / 0.326 / 0.612 | met |
| Zero error, mean − 3σ and mean + 3σ of 30 samples (%FS) | ±1.5 | −0.22, +0.53 | – | – | −0.24, +0.41 | met |
| Parasitic shift of T1, T2 at −20 / 85 C, C1 = 5, 10, 15 pF (%) | ≤ 0.5 | 0.150, 0.229, 0.410 / 0.126, 0.179, 0.219 | – | – | – | met |
| Supply shift of T2/T1 at −20 / 85 C, C1 = 5, 10, 15 pF (%) | ≤ 0.2 | 0.043, 0.078, 0.599 / 0.031, 0.066, 0.705 | – | – | – | fails at C1 = 15 pF |
| Differential phase margin, C1 = 5 / 15 pF, worst of 0 and 10 pF on each sensor node (°) | ≥ 55 | 43.5, 74.2 | 48.6, 74.0 | 50.7, 71.3 | – | open |
| CMFB phase margin, same loads (°) | ≥ 55 | 47.8, 53.5 | 56.3, 59.2 | 52.9, 58.1 | – | open |
| Drive buffer phase margin, C1 = 5 / 15 pF, 0 and 10 pF on SNS_DRV (°) | ≥ 55 | 73.3 | 72.4 | 73.6 | – | met |
| Supply current (µA) | ≤ 200 | 195.8 | – | – | – | met |
| Loop frequency, typical (kHz) | 45 to 55 | 49.16 | – | – | – | met |
| Loop frequency, corners (kHz) | 40 to 60 | 49.16 | 45.20 | 54.34 | – | met |
| Start-up from a 10 µs ramp (µs) | ≤ 100 | 46.1 | 54.8 | 40.6 | – | met |
| Zero drift, stretch (%FS) | ≤ 0.5 | 0.012 | – | – | – | met |
| Model against transistors, T2/T1 (%) | ≤ 0.5 at tt | – | – | – | 0.254 / 0.069 / 0.279 | met |
| Logic bench failures, routed slack (ns), violations | 0, ≥ 0, 0 | 0, 8.34, 0 | – | – | – | met |

A dash marks a corner that the specification does not name for that row.
The design's own rows (bias currents, comparator delays and offsets, drive
settling, comparator B's single edge, the power-down current, VMIX and
restart, the core's unity-gain frequency) are in the datasheet, sections 5
and 7. The integrator takes the Miller current of each ramp from a ramp
feedforward (X through two 5.45 MΩ lines into the sources of its input
cascodes) rather than from a swing of SNS_COM, so 10 pF on SNS_COM moves T2
by at most 0.41 % over the sensor range (design failures, section 42). EN low cuts every static path: the converter
draws 0.0013 / 0.0012 / 0.020 µA (tt / ss_cold / ff_hot) with VMIX held low,
and restarts within 49.4 µs. The timing model, built from block benches
alone, agrees with the transistors within 0.254 % in T2/T1 at tt (0.020 to
0.055 % at C1 = 5 to 12.5 pF), so model_agreement is met.

The supply row fails at C1 = 15 pF: T2/T1 moves by 0.60 % at −20 C and
0.71 % at 85 C from 1.62 to 1.98 V, against 0.2 %, after three recorded
attempts (design failures, section 44). T2 is 0.62 µs there, and the
comparators' delays, whose output stages run from VDD, move by 1 to 2 ns
across the supply. The row holds at C1 = 5 and 10 pF. It stands in
signoff/pending, with the two integrator loops' phase margins with the 10 pF
of sensor parasitic that the specification allows on each sensor node
(43.5° differential and 47.8° common mode at tt on the extracted core, after
three recorded attempts, design failures, sections 29 to 31) and SNS_DRV's
settling at the crossing ff, 1.62 V, 85 C, passives high (413 ns against
400 ns). The core's ωu meets its 2·10^8 rad/s row on the bias cell's own
currents (`signoff run signoff/gadmora_int.toml`, SIGNOFF PASS). The supply
current, 195.8 µA at tt, meets the 200 µA row but not the 194 µA that the
plan's section 8 budgets; the drive buffer keeps the difference to settle
within 400 ns at the other crossings (datasheet, section 5).

The CI run `.ci/run` of 2026-12-25 on a clean clone of commit 6ec7077, with an
empty HOME, took 74 min 36 s on 8 cores shared with `make crossings` and
`make linearity`, and exited 0: 116 tests passed, `make run` recovered ratio
+0.00151 at C1 = C2 = 10 pF (T1 10.172 us, T2 3.812 us), `signoff run
signoff/gadmora.toml` ended in SIGNOFF OPEN (spec 27 of 30 with
supply_shift, pm_differential and pm_common_mode open in signoff/pending; the
four planted faults caught) and `signoff run signoff/gadmora_int.toml` in
SIGNOFF PASS. The run was not timed alone on the machine; on commit 80d2257
it took 23 min 43 s alone. The commit that names this run changes only
documents and figures, the K1 spread that doc/linearity.py takes from the
refnet bench, and one netlist comment.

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
