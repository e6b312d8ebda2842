* ============================================================================
* gadmora_compb.sp         Fast comparator with dynamic hysteresis
* ============================================================================
.subckt gadmora_compb VDD VSS IB INP INN OUT OUTB

* bias
XMB0  IB         IB         VSS       VSS  sky130_fd_pr__nfet_01v8       w=2     l=2     ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 1 uA diode, L 2 for mirror accuracy
XMT1  tail1      IB         VSS       VSS  sky130_fd_pr__nfet_01v8       w=4     l=2     ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2x IB: 2 uA tail of the input stage
XMT2  tail2      IB         VSS       VSS  sky130_fd_pr__nfet_01v8       w=4     l=2     ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2 uA tail
XMT3  tail3      IB         VSS       VSS  sky130_fd_pr__nfet_01v8       w=4     l=2     ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2 uA tail
XMTH  hysttail   IB         VSS       VSS  sky130_fd_pr__nfet_01v8       w=0.5   l=2     ad=0.145 as=0.145 pd=1.58   ps=1.58   $ 0.25 uA hysteresis tail

* input stage
XM1   first_n    INP        tail1     VSS  sky130_fd_pr__nfet_01v8       w=2     l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 1 uA, gm/ID 22: gm 22 uS; WL 2 um2, a few mV sigma
XM2   first_p    INN        tail1     VSS  sky130_fd_pr__nfet_01v8       w=2     l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matched to XM1
XM3   first_n    first_n    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.6   ad=0.122 as=0.122 pd=1.42   ps=1.42   $ diode, gm/ID 9: gain 2.5, lag C/gm 0.5 ns
XM4   first_p    first_p    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.6   ad=0.122 as=0.122 pd=1.42   ps=1.42   $ matched to XM3

* second stage
XM5   second_n   first_p    tail2     VSS  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 1 uA, gm/ID 19: gm 19 uS; smallest gate for speed
XM6   second_p   first_n    tail2     VSS  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matched to XM5
XM7   second_n   second_n   VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.6   ad=0.122 as=0.122 pd=1.42   ps=1.42   $ diode, gm/ID 8: gain 2, lag C/gm 0.4 ns
XM8   second_p   second_p   VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.6   ad=0.122 as=0.122 pd=1.42   ps=1.42   $ matched to XM7

* third stage
XM9   third_n    second_p   tail3     VSS  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 1 uA, gm/ID 19: gm 19 uS; smallest gate for speed
XM10  third_p    second_n   tail3     VSS  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matched to XM9
XM11  third_n    third_n    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.6   ad=0.122 as=0.122 pd=1.42   ps=1.42   $ diode, gm/ID 8: gain 2, lag C/gm 0.4 ns
XM12  third_p    third_p    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.6   ad=0.122 as=0.122 pd=1.42   ps=1.42   $ matched to XM11

* conversion to one rail-to-rail node
XM13  drive      third_p    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=2.1   l=0.6   ad=0.609 as=0.609 pd=4.78   ps=4.78   $ 5x the diode: 10 uA to slew drive
XM14  copy       third_n    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=2.1   l=0.6   ad=0.609 as=0.609 pd=4.78   ps=4.78   $ matched to XM13
XM15  copy       copy       VSS       VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=1     ad=0.122 as=0.122 pd=1.42   ps=1.42   $ diode at the inverter threshold: balanced drive at the trip point
XM16  drive      copy       VSS       VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=1     ad=0.122 as=0.122 pd=1.42   ps=1.42   $ matched to XM15

* output inverters
XM17  shaped     drive      VSS       VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15  ad=0.17  as=0.17  pd=1.78   ps=1.78   $ small on the slewing node
XM18  shaped     drive      VDD       VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26   $ threshold near VDD/2
XM19  buffered   shaped     VSS       VSS  sky130_fd_pr__nfet_01v8     w=1.2   l=0.15  ad=0.35  as=0.35  pd=2.98   ps=2.98   $ taper x3
XM20  buffered   shaped     VDD       VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ taper x3
XM21  OUT        buffered   VSS       VSS  sky130_fd_pr__nfet_01v8     w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ on-resistance 213 Ohm at ss, 1.62 V, -20 C
XM22  OUT        buffered   VDD       VDD  sky130_fd_pr__pfet_01v8     w=20    l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ on-resistance 213 Ohm at ss, 1.62 V, -20 C
XM23  complement buffered   VSS       VSS  sky130_fd_pr__nfet_01v8     w=1.2   l=0.15  ad=0.35  as=0.35  pd=2.98   ps=2.98   $ taper x3
XM24  complement buffered   VDD       VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ taper x3
XM25  OUTB       complement VSS       VSS  sky130_fd_pr__nfet_01v8     w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ on-resistance 213 Ohm at ss, 1.62 V, -20 C
XM26  OUTB       complement VDD       VDD  sky130_fd_pr__pfet_01v8     w=20    l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ on-resistance 213 Ohm at ss, 1.62 V, -20 C

* dynamic hysteresis
XH1   first_n    hystp      hysttail  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.12  as=0.12  pd=1.42   ps=1.42   $ 0.25 uA switched over 22 uS: 10 mV input-referred
XH2   first_p    hystn      hysttail  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.12  as=0.12  pd=1.42   ps=1.42   $ matched to XH1
XCP   hystp      OUT                       sky130_fd_pr__cap_mim_m3_1  w=7     l=7                                             $ 100 fF coupling: 0.6 V step with XCSP
XCN   hystn      OUTB                      sky130_fd_pr__cap_mim_m3_1  w=7     l=7                                             $ matched to XCP
XCSP  hystp      VSS                       sky130_fd_pr__cap_mim_m3_1  w=10    l=10                                            $ 200 fF shunt divides the step by 3
XCSN  hystn      VSS                       sky130_fd_pr__cap_mim_m3_1  w=10    l=10                                            $ matched to XCSP
XRP   hystp      IB         VSS            sky130_fd_pr__res_high_po   w=0.35  l=1000                                         $ 0.9 MOhm x 0.3 pF: 0.3 us decay
XRN   hystn      IB         VSS            sky130_fd_pr__res_high_po   w=0.35  l=1000                                         $ matched to XRP

* estimated wire loads
Cw_tail1       tail1      VSS  5f   $ estimated wire load
Cw_first_n     first_n    VSS  2f   $ estimated wire load
Cw_first_p     first_p    VSS  2f   $ estimated wire load
Cw_second_n    second_n   VSS  2f   $ estimated wire load
Cw_second_p    second_p   VSS  2f   $ estimated wire load
Cw_third_n     third_n    VSS  2f   $ estimated wire load
Cw_third_p     third_p    VSS  2f   $ estimated wire load
Cw_drive       drive      VSS  3f   $ estimated wire load
Cw_copy        copy       VSS  2f   $ estimated wire load
Cw_shaped      shaped     VSS  3f   $ estimated wire load
Cw_buffered    buffered   VSS  5f   $ estimated wire load
Cw_complement  complement VSS  3f   $ estimated wire load
Cw_hystp       hystp      VSS  2f   $ estimated wire load
Cw_hystn       hystn      VSS  2f   $ estimated wire load
.ends gadmora_compb
