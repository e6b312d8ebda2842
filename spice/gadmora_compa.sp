* ============================================================================
* gadmora_compa.sp         Continuous-time comparator for the Schmitt trigger A
* ============================================================================
* Four resistor-loaded NMOS pairs (gain about 10, 3, 3, 3) and a symmetric
* current-mirror stage that drives the inverters from rail to rail. Every
* mirror is built from identical w=1 units in one model bin, so its ratio
* holds when NMOS and PMOS are skewed. EN low stops every tail, opens the
* high-Vt header over the front end (resistor loads and PMOS mirrors), holds
* drive low and A3 high, so OUT and OUTB both sit low; every device left
* off with VDD across it is high-Vt or NMOS.
.subckt gadmora_compa VDD VSS IB INP INN OUT OUTB EN

* enable inverter
XMEP  ENB    EN     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ minimum inverter, no static current
XMEN  ENB    EN     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ minimum inverter, no static current
XMSI  IB     ENB    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ EN low: IB to VSS, every tail off

* bias
XMB0  IB     IB     VSS    VSS  sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 1 uA diode, L 2 for mirror accuracy
XMT1  tail1  IB     VSS    VSS  sky130_fd_pr__nfet_01v8      w=10    l=2     ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 5.8 uA input tail (wide-device gain 1.16): 2.9 uA a side, gm 73 uS; held to the 194 uA supply budget
XMT2  tail2  IB     VSS    VSS  sky130_fd_pr__nfet_01v8      w=5     l=2     ad=1.45  as=1.45  pd=10.58  ps=10.58  $ 3 uA second-stage tail: 1.5 uA a side
XMT3  tail3  IB     VSS    VSS  sky130_fd_pr__nfet_01v8      w=5     l=2     ad=1.45  as=1.45  pd=10.58  ps=10.58  $ 3 uA third-stage tail: 1.5 uA a side
XMT4  tail4  IB     VSS    VSS  sky130_fd_pr__nfet_01v8      w=6     l=2     ad=1.74  as=1.74  pd=12.58  ps=12.58  $ 3.5 uA fourth-stage tail: stage 4 drives the conversion pair
XMT5  tail5  IB     VSS    VSS  sky130_fd_pr__nfet_01v8      w=3     l=2     ad=0.87  as=0.87  pd=6.58   ps=6.58   $ 1.65 uA conversion tail: the x1 down branch carries up to 1.3 tails in a hold, this keeps tt idd at 20.7 uA

* input pair, two nf=2 devices a side for a common-centroid quad
XM1A  casc_n   INP  tail1  VSS  sky130_fd_pr__nfet_01v8      w=20    l=1.5   nf=2  ad=2.9  as=5.8  pd=20.58  ps=41.16  $ WL 60 um2 a side: 0.61 mV sigma for the pair
XM1B  casc_n   INP  tail1  VSS  sky130_fd_pr__nfet_01v8      w=20    l=1.5   nf=2  ad=2.9  as=5.8  pd=20.58  ps=41.16  $ W/L 27: weak inversion, tail keeps 0.1 V at 0.42 VDD of 1.62 V
XM2A  casc_p   INN  tail1  VSS  sky130_fd_pr__nfet_01v8      w=20    l=1.5   nf=2  ad=2.9  as=5.8  pd=20.58  ps=41.16  $ matched to XM1A
XM2B  casc_p   INN  tail1  VSS  sky130_fd_pr__nfet_01v8      w=20    l=1.5   nf=2  ad=2.9  as=5.8  pd=20.58  ps=41.16  $ matched to XM1A
XMK1  s1a      VDD  casc_n  VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ gate at VDD: keeps the pair's Cgd off s1a, small drain load
XMK2  s1b      VDD  casc_p  VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matched to XMK1
XMQ1  casc_n   IB   VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=16    ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 0.1 uA bleed keeps XMK1 on: casc_n moves 0.1 V, not 0.25, so XCN2 kicks INN little
XMQ2  casc_p   IB   VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=16    ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matched to XMQ1; L 16 for 0.05 mV of offset
XCN1  INP    casc_p             sky130_fd_pr__cap_mim_m3_1  w=5.6   l=5.6                                           $ 66 fF = Cgd of one side: an input step reaches both drains alike
XCN2  INN    casc_n             sky130_fd_pr__cap_mim_m3_1  w=5.6   l=5.6                                           $ matched to XCN1
XR1   vfe    s1a    VSS         sky130_fd_pr__res_high_po    w=0.35  l=117                                           $ 115k: gain 10, 0.4 V drop
XR2   vfe    s1b    VSS         sky130_fd_pr__res_high_po    w=0.35  l=117                                           $ matched to XR1

* second stage
XM3   s2a    s1a    tail2  VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 2 um2: 3.3 mV sigma, 0.33 mV at the input
XM4   s2b    s1b    tail2  VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matched to XM3
XR3   vfe    s2a    VSS         sky130_fd_pr__res_high_po    w=0.35  l=109                                           $ 107k: gain 3.3, 0.16 V drop
XR4   vfe    s2b    VSS         sky130_fd_pr__res_high_po    w=0.35  l=109                                           $ matched to XR3

* third stage
XM5   s3a    s2a    tail3  VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ small gate: 1.5 uA, gm/ID 25
XM6   s3b    s2b    tail3  VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matched to XM5
XR5   vfe    s3a    VSS         sky130_fd_pr__res_high_po    w=0.35  l=102                                           $ 100k: gain 3, 0.15 V drop
XR6   vfe    s3b    VSS         sky130_fd_pr__res_high_po    w=0.35  l=102                                           $ matched to XR5

* fourth stage
XM7   s4a    s3a    tail4  VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ small gate: 1.5 uA, gm/ID 25
XM8   s4b    s3b    tail4  VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matched to XM7
XR7   vfe    s4a    VSS         sky130_fd_pr__res_high_po    w=0.35  l=102                                           $ 100k: gain 3, 0.15 V drop
XR8   vfe    s4b    VSS         sky130_fd_pr__res_high_po    w=0.35  l=102                                           $ matched to XR7

* conversion to one node, rail to rail
XM9   pa     s4a    tail5  VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.25  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 0.8 uA a side
XM10  pb     s4b    tail5  VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.25  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matched to XM9
XMPA  pa     pa     vfe    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ low Vt: pair keeps its Vds at 1.62 V, -20 C
XMPB  pb     pb     vfe    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matched to XMPA
XMUP  drive  pa     vfe    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ x5 as five units of XMPA: ratio holds at every corner
XMPC  nm     pb     vfe    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ x1 unit of XMPB into the NMOS mirror
XMNM  nm     nm     VSS    VSS  sky130_fd_pr__nfet_01v8      w=1.1   l=0.25  ad=0.319 as=0.319 pd=2.78   ps=2.78   $ diode 1.1 units: down gain 4.5 centres the up/down balance over corners; fast pole
XMDN  drive  nm     VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.25  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ x5 as five units of XMNM: matches XMUP
XMSP  pa     EN     vfe    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ EN low: pull-up mirror off (pa tied to vfe)
XMSD  drive  ENB    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ EN low: drive held low
XMSN  nm     ENB    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ EN low: pull-down mirror gate held low, no drift

* first inverter
XMI1N stage_a  drive  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ minimum gate on drive
XMI1P stage_a  drive  VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26   $ minimum gate on drive

* output inverters, OUTB path padded by a transmission gate so both outputs switch together
XMI2N A1     stage_a VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ small load on stage_a
XMI2P A1     stage_a VDD   VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ small load on stage_a; high Vt: off with VDD across in power-down
XMI3N A2     A1     VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ taper x2.5
XMI3P A2     A1     VDD    VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ taper x2.5
XMTN  A3     EN     A1     VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ on while EN high: one inverter delay
XMTP  A3     ENB    A1     VDD  sky130_fd_pr__pfet_01v8_hvt  w=2.4   l=0.15  ad=0.70  as=0.70  pd=5.38   ps=5.38   $ on while EN high: one inverter delay; high Vt, 1.2x width: off with VDD across in power-down
XMSA  A3     EN     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ EN low: A3 high, OUTB low
XMDA  A2     VDD    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ off dummy: matches XMSA's load on A2
XMON  OUT    A2     VSS    VSS  sky130_fd_pr__nfet_01v8      w=3     l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58   $ 150 ohm at ss, 1.62 V: 0.01% of R5
XMOP  OUT    A2     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  w=10    l=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58  $ high Vt, 1.25x width: on-resistance of the old w=8 pfet at ss, 1.62 V (517 vs 532 ohm at 50 mV); leaks 0.06 nA at ff, 85 C, not 0.36 uA
XMBN  OUTB   A3     VSS    VSS  sky130_fd_pr__nfet_01v8      w=3     l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58   $ matched to XMON
XMBP  OUTB   A3     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  w=10    l=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58  $ matched to XMOP

* header over the front end, and units 2 to 5 of the x5 mirrors (listed last)
XMHD  vfe    ENB    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ front-end header: about 1.3 kOhm at ss, 1.62 V, a drop common to every load; high Vt leaks 0.1 nA at ff, 85 C
XMUPb drive  pa     vfe    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit 2 of XMUP
XMUPc drive  pa     vfe    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit 3 of XMUP
XMUPd drive  pa     vfe    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit 4 of XMUP
XMUPe drive  pa     vfe    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit 5 of XMUP
XMDNb drive  nm     VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.25  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit 2 of XMDN
XMDNc drive  nm     VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.25  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit 3 of XMDN
XMDNd drive  nm     VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.25  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit 4 of XMDN
XMDNe drive  nm     VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.25  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit 5 of XMDN

* estimated wire loads
Cw_ENB       ENB       VSS  2f   $ estimated wire load
Cw_vfe       vfe       VSS  5f   $ estimated wire load
Cw_tail1     tail1     VSS  5f   $ estimated wire load
Cw_tail2     tail2     VSS  2f   $ estimated wire load
Cw_tail3     tail3     VSS  2f   $ estimated wire load
Cw_tail4     tail4     VSS  2f   $ estimated wire load
Cw_tail5     tail5     VSS  2f   $ estimated wire load
Cw_casc_n    casc_n    VSS  3f   $ estimated wire load
Cw_casc_p    casc_p    VSS  3f   $ estimated wire load
Cw_s1a       s1a       VSS  3f   $ estimated wire load
Cw_s1b       s1b       VSS  3f   $ estimated wire load
Cw_s2a       s2a       VSS  2f   $ estimated wire load
Cw_s2b       s2b       VSS  2f   $ estimated wire load
Cw_s3a       s3a       VSS  2f   $ estimated wire load
Cw_s3b       s3b       VSS  2f   $ estimated wire load
Cw_s4a       s4a       VSS  2f   $ estimated wire load
Cw_s4b       s4b       VSS  2f   $ estimated wire load
Cw_pa        pa        VSS  2f   $ estimated wire load
Cw_pb        pb        VSS  2f   $ estimated wire load
Cw_nm        nm        VSS  2f   $ estimated wire load
Cw_drive     drive     VSS  2f   $ estimated wire load
Cw_stage_a   stage_a   VSS  2f   $ estimated wire load
Cw_A1        A1        VSS  3f   $ estimated wire load
Cw_A2        A2        VSS  3f   $ estimated wire load
Cw_A3        A3        VSS  3f   $ estimated wire load
.ends gadmora_compa
