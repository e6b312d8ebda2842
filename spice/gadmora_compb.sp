* ============================================================================
* gadmora_compb.sp         Fast comparator with dynamic hysteresis
* ============================================================================
.subckt gadmora_compb VDD VSS IB INP INN OUT OUTB EN

* bias
XMB0  IB     IB     VSS    VSS  sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 1 uA diode, L 2 for mirror accuracy
XMT1  tail1  IB     VSS    VSS  sky130_fd_pr__nfet_01v8      w=12    l=2     ad=3.48  as=3.48  pd=24.58  ps=24.58  $ 6 uA input tail: gm/ID 25 gives 75 uS a side, sized for 20 ns at ss_cold
XMT2  tail2  IB     VSS    VSS  sky130_fd_pr__nfet_01v8      w=8.5   l=2     ad=2.465 as=2.465 pd=17.58  ps=17.58  $ 4.25 uA second-stage tail: its C is small, so less current costs little delay
XMT3  tail3  IB     VSS    VSS  sky130_fd_pr__nfet_01v8      w=4.5   l=2     ad=1.305 as=1.305 pd=9.58   ps=9.58   $ 2.25 uA conversion tail; drawn twice with OUT high (XM7 and XM8)
XMTH  tailh  IB     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=2     ad=0.145 as=0.145 pd=1.58   ps=1.58   $ 0.25 uA hysteresis tail

* input pair, two nf=2 devices a side for a common-centroid quad
XM1A  casc_n   INP  tail1  VSS  sky130_fd_pr__nfet_01v8      w=20    l=1.5   nf=2  ad=2.9  as=5.8  pd=20.58  ps=41.16  $ WL 60 um2 a side: 0.61 mV sigma for the pair
XM1B  casc_n   INP  tail1  VSS  sky130_fd_pr__nfet_01v8      w=20    l=1.5   nf=2  ad=2.9  as=5.8  pd=20.58  ps=41.16  $ W/L 27: weak inversion, tail 0.2 V at 0.48 VDD of 1.62 V
XM2A  casc_p   INN  tail1  VSS  sky130_fd_pr__nfet_01v8      w=20    l=1.5   nf=2  ad=2.9  as=5.8  pd=20.58  ps=41.16  $ matched to XM1A
XM2B  casc_p   INN  tail1  VSS  sky130_fd_pr__nfet_01v8      w=20    l=1.5   nf=2  ad=2.9  as=5.8  pd=20.58  ps=41.16  $ matched to XM1A
XMK1  first_n  VDD  casc_n  VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ gate at VDD: keeps the pair's Cgd off first_n, so a fast input step is not fed forward
XMK2  first_p  VDD  casc_p  VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matched to XMK1
XCN1  INP    casc_p             sky130_fd_pr__cap_mim_m3_1  w=5.6   l=5.6                                           $ 66 fF = Cgd of one side (overlap and fringe, 1.65 fF/um x 40 um): an input step reaches both drains alike
XCN2  INN    casc_n             sky130_fd_pr__cap_mim_m3_1  w=5.6   l=5.6                                           $ matched to XCN1
XR1   VDD    first_n  VSS       sky130_fd_pr__res_high_po    w=0.35  l=87                                            $ 81k: gain 6, lag 3 ns with the small XM3; poly load adds 0.1 mV sigma where a PMOS load would add 0.4
XR2   VDD    first_p  VSS       sky130_fd_pr__res_high_po    w=0.35  l=87                                            $ matched to XR1

* second stage
XM3   second_n first_n tail2 VSS sky130_fd_pr__nfet_01v8     w=2     l=1.5   nf=2  ad=0.29 as=0.58 pd=2.58   ps=5.16   $ 2.1 uA, gm/ID 22: gain 5.5 into XR3; WL 3 um2 halves the load on first_n (lag 6 to 4 ns at ss_cold)
XM4   second_p first_p tail2 VSS sky130_fd_pr__nfet_01v8     w=2     l=1.5   nf=2  ad=0.29 as=0.58 pd=2.58   ps=5.16   $ matched to XM3
XR3   VDD    second_n VSS       sky130_fd_pr__res_high_po    w=0.35  l=127                                           $ 118k: 0.25 V drop keeps XM6 saturated at the inverter threshold
XR4   VDD    second_p VSS       sky130_fd_pr__res_high_po    w=0.35  l=127                                           $ matched to XR3

* conversion to one node
XM5   mirror   second_n tail3 VSS sky130_fd_pr__nfet_01v8    w=2     l=0.5   nf=2  ad=0.29  as=0.58 pd=2.58  ps=5.16   $ 1.1 uA, moderate inversion: more gm than at L 1 for the same gate area on second_n
XM6   drive    second_p tail3 VSS sky130_fd_pr__nfet_01v8    w=2     l=0.5   nf=2  ad=0.29  as=0.58 pd=2.58  ps=5.16   $ matched to XM5
XM7   mirror   mirror  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1     ad=0.122 as=0.122 pd=1.42   ps=1.42   $ low Vt for 1.62 V at ss -20 C; W/L 0.42 puts mirror near drive's threshold at tt (small Vds error), small gate for a fast mirror pole
XM8   drive    mirror  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1     ad=0.122 as=0.122 pd=1.42   ps=1.42   $ matched to XM7

* first inverter with a clamp on drive
XMI1N stage_a  drive   foot  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.122 as=0.122 pd=1.42   ps=1.42   $ L 1 keeps the idle current small
XMFT  foot     EN      VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ power-down foot: 3 kOhm on, far below XMI1N's channel; off so stage_a can sit at VDD
XMI1P stage_a  drive   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29  as=0.29  pd=2.58   ps=2.58   $ threshold above XM6's saturation limit
XMC1  stage_a  stage_a drive VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ drive held near the threshold while idle, so it slews a short way
XMC2  drive    drive   stage_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ other direction

* output gates, nand2 with EN
XMI2N A1     stage_a a1s   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ small load on stage_a; threshold kept high for the slow rise at ss_cold
XMI2E a1s    EN     VSS    VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ nand2 with EN: five times XMI2N, so A1 falls nearly as fast as before
XMI2D A1     EN     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ nand2 with EN: A1 high in power-down, so A3 high and OUTB low
XMI2P A1     stage_a VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26   $ small load on stage_a
XMI3N A2     A1     a2s    VSS  sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58   ps=3.58   $ taper x2.5; 1.5 with XMI3E pulls A2 down as 1 alone did
XMI3E a2s    EN     VSS    VSS  sky130_fd_pr__nfet_01v8      w=3     l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58   $ nand2 with EN: off the signal path, twice XMI3N
XMI3D A2     EN     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ nand2 with EN: A2 high in power-down, so OUT low; XMI3P then has no voltage across it
XMI3P A2     A1     VDD    VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ taper x2.5
XMTN  A3     VDD    A1     VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ always-on gate: one inverter delay
XMTP  A3     VSS    A1     VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ always-on gate: one inverter delay
XMON  OUT    A2     VSS    VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ xnor2 gate and 0.1 pF of hysteresis coupling
XMOP  OUT    A2     vddo   VDD  sky130_fd_pr__pfet_01v8      w=6     l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58  $ xnor2 gate and 0.1 pF of hysteresis coupling; 6 with XMHO pulls up as 5 alone did
XMBN  OUTB   A3     VSS    VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matched to XMON
XMBP  OUTB   A3     vddo   VDD  sky130_fd_pr__pfet_01v8      w=6     l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58  $ matched to XMOP
XMHO  vddo   ENB    VDD    VDD  sky130_fd_pr__pfet_01v8      w=20    l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ power-down head of both outputs, one rises at a time; off it stacks their 160 nA leak each at ff_hot

* dynamic hysteresis
XH1   first_n  hyst_p  tailh  VSS  sky130_fd_pr__nfet_01v8    w=1     l=1     ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 0.25 uA switched over 75 uS: 3 mV input-referred; at L 4 it made B chatter in the delay bench
XH2   first_p  hyst_n  tailh  VSS  sky130_fd_pr__nfet_01v8    w=1     l=1     ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matched to XH1
XCP   hyst_p   OUT                sky130_fd_pr__cap_mim_m3_1  w=7     l=7                                             $ 100 fF coupling: 0.6 V step with XCSP
XCN   hyst_n   OUTB               sky130_fd_pr__cap_mim_m3_1  w=7     l=7                                             $ matched to XCP
XCSP  hyst_p   VSS                sky130_fd_pr__cap_mim_m3_1  w=10    l=10                                            $ 200 fF shunt divides the step by 3
XCSN  hyst_n   VSS                sky130_fd_pr__cap_mim_m3_1  w=10    l=10                                            $ matched to XCSP
XRP   hyst_p   IB     VSS         sky130_fd_pr__res_high_po   w=0.35  l=1000                                          $ 0.9 MOhm x 0.3 pF: 0.3 us decay
XRN   hyst_n   IB     VSS         sky130_fd_pr__res_high_po   w=0.35  l=1000                                          $ matched to XRP

* power-down to the rails
XMEP  ENB    EN     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ minimum inverter for ENB, no static current
XMEN  ENB    EN     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ minimum inverter for ENB, no static current
XMDB  IB     ENB    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ IB and the hysteresis gates to VSS: every tail off
XMDM  mirror EN     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ mirror to VDD: XM7, XM8 off; minimum size, 0.5 fF on mirror
XMDD  drive  EN     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ drive to VDD with mirror: XM5, XM6 see no voltage, XMI1P off
XMDS  stage_a EN    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ stage_a to VDD with drive: clamps at 0 V, XMI2P off with no voltage across it

* estimated wire loads
Cw_tail1     tail1     VSS  5f   $ estimated wire load
Cw_tail2     tail2     VSS  2f   $ estimated wire load
Cw_tail3     tail3     VSS  2f   $ estimated wire load
Cw_casc_n    casc_n    VSS  3f   $ estimated wire load
Cw_casc_p    casc_p    VSS  3f   $ estimated wire load
Cw_first_n   first_n   VSS  3f   $ estimated wire load
Cw_first_p   first_p   VSS  3f   $ estimated wire load
Cw_second_n  second_n  VSS  2f   $ estimated wire load
Cw_second_p  second_p  VSS  2f   $ estimated wire load
Cw_mirror    mirror    VSS  2f   $ estimated wire load
Cw_drive     drive     VSS  2f   $ estimated wire load
Cw_stage_a   stage_a   VSS  2f   $ estimated wire load
Cw_A1        A1        VSS  3f   $ estimated wire load
Cw_A2        A2        VSS  3f   $ estimated wire load
Cw_A3        A3        VSS  3f   $ estimated wire load
Cw_tailh     tailh     VSS  2f   $ estimated wire load
Cw_hyst_p    hyst_p    VSS  2f   $ estimated wire load
Cw_hyst_n    hyst_n    VSS  2f   $ estimated wire load
Cw_ENB       ENB       VSS  2f   $ estimated wire load
Cw_foot      foot      VSS  1f   $ estimated wire load
Cw_a1s       a1s       VSS  1f   $ estimated wire load
Cw_a2s       a2s       VSS  1f   $ estimated wire load
Cw_vddo      vddo      VSS  3f   $ estimated wire load
.ends gadmora_compb
