* ============================================================================
* gadmora_compa.sp         Continuous-time comparator for the Schmitt trigger A
* ============================================================================
.subckt gadmora_compa VDD VSS IB INP INN OUT OUTB

* bias
XMB0  IB     IB     VSS    VSS  sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 1 uA diode, L 2 for mirror accuracy
XMT1  tail1  IB     VSS    VSS  sky130_fd_pr__nfet_01v8      w=7     l=2     ad=2.03  as=2.03  pd=14.58  ps=14.58  $ 3.5 uA input tail: gm/ID 25 gives 44 uS a side
XMT2  tail2  IB     VSS    VSS  sky130_fd_pr__nfet_01v8      w=5     l=2     ad=1.45  as=1.45  pd=10.58  ps=10.58  $ 2.5 uA second-stage tail
XMT3  tail3  IB     VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2 uA conversion tail

* input pair, two nf=2 devices a side for a common-centroid quad
XM1A  casc_n   INP  tail1  VSS  sky130_fd_pr__nfet_01v8      w=20    l=1.5   nf=2  ad=2.9  as=5.8  pd=20.58  ps=41.16  $ WL 60 um2 a side: 0.61 mV sigma for the pair
XM1B  casc_n   INP  tail1  VSS  sky130_fd_pr__nfet_01v8      w=20    l=1.5   nf=2  ad=2.9  as=5.8  pd=20.58  ps=41.16  $ W/L 27: Vgs 0.58 V at ss -20 C leaves the tail 0.1 V at 0.42 VDD of 1.62 V
XM2A  casc_p   INN  tail1  VSS  sky130_fd_pr__nfet_01v8      w=20    l=1.5   nf=2  ad=2.9  as=5.8  pd=20.58  ps=41.16  $ matched to XM1A
XM2B  casc_p   INN  tail1  VSS  sky130_fd_pr__nfet_01v8      w=20    l=1.5   nf=2  ad=2.9  as=5.8  pd=20.58  ps=41.16  $ matched to XM1A
XMK1  first_n  VDD  casc_n  VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ gate at VDD: keeps the pair's Cgd off first_n, so a fast input step is not fed forward
XMK2  first_p  VDD  casc_p  VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matched to XMK1
XCN1  INP    casc_p             sky130_fd_pr__cap_mim_m3_1  w=5.6   l=5.6                                           $ 66 fF = Cgd of one side (overlap and fringe, 1.65 fF/um x 40 um): an input step reaches both drains alike
XCN2  INN    casc_n             sky130_fd_pr__cap_mim_m3_1  w=5.6   l=5.6                                           $ matched to XCN1
XR1   VDD    first_n  VSS       sky130_fd_pr__res_high_po    w=0.35  l=130                                           $ 122k: gain 5, lag 6 ns; poly load adds 0.1 mV sigma where a PMOS load would add 0.4
XR2   VDD    first_p  VSS       sky130_fd_pr__res_high_po    w=0.35  l=130                                           $ matched to XR1

* second stage
XM3   second_n first_n tail2 VSS sky130_fd_pr__nfet_01v8     w=4     l=1.5   nf=2  ad=0.58 as=1.16 pd=4.58   ps=9.16   $ 1.25 uA, gm/ID 20: gain 6 into XR3
XM4   second_p first_p tail2 VSS sky130_fd_pr__nfet_01v8     w=4     l=1.5   nf=2  ad=0.58 as=1.16 pd=4.58   ps=9.16   $ matched to XM3
XR3   VDD    second_n VSS       sky130_fd_pr__res_high_po    w=0.35  l=250                                           $ 233k: 0.3 V drop keeps XM6 saturated at the inverter threshold
XR4   VDD    second_p VSS       sky130_fd_pr__res_high_po    w=0.35  l=250                                           $ matched to XR3

* conversion to one node
XM5   mirror   second_n tail3 VSS sky130_fd_pr__nfet_01v8    w=1     l=1     nf=2  ad=0.145 as=0.29 pd=1.58  ps=3.16   $ strong inversion: lower tail3, XM6 saturated
XM6   drive    second_p tail3 VSS sky130_fd_pr__nfet_01v8    w=1     l=1     nf=2  ad=0.145 as=0.29 pd=1.58  ps=3.16   $ matched to XM5
XM7   mirror   mirror  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=2     ad=0.58  as=0.58  pd=4.58   ps=4.58   $ low Vt for 1.62 V at ss -20 C; L 2 for small Vds error
XM8   drive    mirror  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=2     ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matched to XM7

* first inverter with a clamp on drive
XMI1N stage_a  drive   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=2     ad=0.122 as=0.122 pd=1.42   ps=1.42   $ L 2: the clamp holds drive at this threshold, so its idle current is static
XMI1P stage_a  drive   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=2     ad=0.29  as=0.29  pd=2.58   ps=2.58   $ threshold above XM6's saturation limit
XMC1  stage_a  stage_a drive VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ drive held near the threshold while idle, so it slews a short way
XMC2  drive    drive   stage_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ other direction

* output inverters, OUTB path padded by a transmission gate so both outputs switch together
XMI2N A1     stage_a VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ small load on stage_a
XMI2P A1     stage_a VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26   $ small load on stage_a
XMI3N A2     A1     VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ taper x2.5
XMI3P A2     A1     VDD    VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ taper x2.5
XMTN  A3     VDD    A1     VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ always-on gate: one inverter delay
XMTP  A3     VSS    A1     VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ always-on gate: one inverter delay
XMON  OUT    A2     VSS    VSS  sky130_fd_pr__nfet_01v8      w=3     l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58   $ 150 ohm at ss, 1.62 V: 0.01% of R5
XMOP  OUT    A2     VDD    VDD  sky130_fd_pr__pfet_01v8      w=8     l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 150 ohm at ss, 1.62 V
XMBN  OUTB   A3     VSS    VSS  sky130_fd_pr__nfet_01v8      w=3     l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58   $ matched to XMON
XMBP  OUTB   A3     VDD    VDD  sky130_fd_pr__pfet_01v8      w=8     l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ matched to XMOP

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
.ends gadmora_compa
