* ============================================================================
* gadmora_compb.sp         Fast comparator with dynamic hysteresis
* ============================================================================
.subckt gadmora_compb VDD VSS IB INP INN OUT OUTB

* bias
XMB0  IB         IB         VSS       VSS  sky130_fd_pr__nfet_01v8     w=2     l=2     ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 1 uA diode, L 2 for mirror accuracy
XMT1  tail1      IB         VSS       VSS  sky130_fd_pr__nfet_01v8     w=5.0   l=2     ad=1.45  as=1.45  pd=10.58  ps=10.58  $ 2.5x IB: 2.5 uA tail of the input stage
XMT2  tail2      IB         VSS       VSS  sky130_fd_pr__nfet_01v8     w=3.5   l=2     ad=1.01  as=1.01  pd=7.58   ps=7.58   $ 1.75 uA tail
XMT3  tail3      IB         VSS       VSS  sky130_fd_pr__nfet_01v8     w=3.5   l=2     ad=1.01  as=1.01  pd=7.58   ps=7.58   $ 1.75 uA tail
XMT4  tail4      IB         VSS       VSS  sky130_fd_pr__nfet_01v8     w=3.5   l=2     ad=1.01  as=1.01  pd=7.58   ps=7.58   $ 1.75 uA tail
XMT5  tail5      IB         VSS       VSS  sky130_fd_pr__nfet_01v8     w=3.5   l=2     ad=1.01  as=1.01  pd=7.58   ps=7.58   $ 1.75 uA tail
XMT6  tail6      IB         VSS       VSS  sky130_fd_pr__nfet_01v8     w=3.5   l=2     ad=1.01  as=1.01  pd=7.58   ps=7.58   $ 1.75 uA tail
XMT7  hysttail   IB         VSS       VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=2     ad=0.14  as=0.14  pd=1.58   ps=1.58   $ 0.25 uA hysteresis tail

* input stage
XM1   first_n    INP        tail1     VSS  sky130_fd_pr__nfet_01v8     w=4     l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 1.25 uA, gm/ID 20: gm 25 uS; WL 4 um2 for matching
XM2   first_p    INN        tail1     VSS  sky130_fd_pr__nfet_01v8     w=4     l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58   $ matched to XM1
XM3   first_n    first_n    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=1.26  l=1.5   ad=0.37  as=0.37  pd=3.1    ps=3.1    $ diode, gm/ID 7: gain 3, Vsg 0.9 V at ss, WL 1.9 um2
XM4   first_p    first_p    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=1.26  l=1.5   ad=0.37  as=0.37  pd=3.1    ps=3.1    $ matched to XM3

* second stage
XM5   second_n   first_p    tail2     VSS  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 0.9 uA, gm/ID 20: gm 18 uS; WL 1 um2, offset divided by 3
XM6   second_p   first_n    tail2     VSS  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matched to XM5
XM7   second_n   second_n   VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.6   ad=0.12  as=0.12  pd=1.42   ps=1.42   $ diode, gm/ID 7: gain 3, lag C/gm 0.7 ns
XM8   second_p   second_p   VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.6   ad=0.12  as=0.12  pd=1.42   ps=1.42   $ matched to XM7

* third stage
XM9   third_n    second_p   tail3     VSS  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 0.9 uA, gm/ID 20: gm 18 uS; smallest gate for speed
XM10  third_p    second_n   tail3     VSS  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matched to XM9
XM11  third_n    third_n    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.6   ad=0.12  as=0.12  pd=1.42   ps=1.42   $ diode, gm/ID 7: gain 3, lag C/gm 0.7 ns
XM12  third_p    third_p    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.6   ad=0.12  as=0.12  pd=1.42   ps=1.42   $ matched to XM11

* fourth stage
XM13  fourth_n   third_p    tail4     VSS  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 0.9 uA, gm/ID 20: gm 18 uS; smallest gate for speed
XM14  fourth_p   third_n    tail4     VSS  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matched to XM13
XM15  fourth_n   fourth_n   VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.6   ad=0.12  as=0.12  pd=1.42   ps=1.42   $ diode, gm/ID 7: gain 3, lag C/gm 0.7 ns
XM16  fourth_p   fourth_p   VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.6   ad=0.12  as=0.12  pd=1.42   ps=1.42   $ matched to XM15

* fifth stage
XM17  fifth_n    fourth_p   tail5     VSS  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 0.9 uA, gm/ID 20: gm 18 uS; smallest gate for speed
XM18  fifth_p    fourth_n   tail5     VSS  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matched to XM17
XM19  fifth_n    fifth_n    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.6   ad=0.12  as=0.12  pd=1.42   ps=1.42   $ diode, gm/ID 7: gain 3, lag C/gm 0.7 ns
XM20  fifth_p    fifth_p    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.6   ad=0.12  as=0.12  pd=1.42   ps=1.42   $ matched to XM19

* sixth stage
XM21  sixth_n    fifth_p    tail6     VSS  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 0.9 uA, gm/ID 20: gm 18 uS; smallest gate for speed
XM22  sixth_p    fifth_n    tail6     VSS  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matched to XM21
XM23  sixth_n    sixth_n    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.6   ad=0.12  as=0.12  pd=1.42   ps=1.42   $ diode, gm/ID 7: gain 3, lag C/gm 0.7 ns
XM24  sixth_p    sixth_p    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.6   ad=0.12  as=0.12  pd=1.42   ps=1.42   $ matched to XM23

* stage 2
XM25  drive      sixth_p    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=0.97  l=0.6   ad=0.28  as=0.28  pd=2.52   ps=2.52   $ 2.3x the diode: pull-up
XM26  copy       sixth_n    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=0.97  l=0.6   ad=0.28  as=0.28  pd=2.52   ps=2.52   $ 2.3x the diode: copy of the other side
XM27  copy       copy       VSS       VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ diode, 2 uA, gm/ID 12
XM28  drive      copy       VSS       VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ pull-down, matched to the diode

* output inverters
XM29  shaped     drive      VSS       VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15  ad=0.17  as=0.17  pd=1.78   ps=1.78   $ small on the slewing node
XM30  shaped     drive      VDD       VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26   $ threshold near VDD/2
XM31  buffered   shaped     VSS       VSS  sky130_fd_pr__nfet_01v8     w=1.2   l=0.15  ad=0.35  as=0.35  pd=2.98   ps=2.98   $ taper x3
XM32  buffered   shaped     VDD       VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ taper x3
XM33  OUT        buffered   VSS       VSS  sky130_fd_pr__nfet_01v8     w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ on-resistance 213 Ohm at ss, 1.62 V, -20 C
XM34  OUT        buffered   VDD       VDD  sky130_fd_pr__pfet_01v8     w=20    l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ on-resistance 213 Ohm at ss, 1.62 V, -20 C
XM35  complement buffered   VSS       VSS  sky130_fd_pr__nfet_01v8     w=1.2   l=0.15  ad=0.35  as=0.35  pd=2.98   ps=2.98   $ taper x3
XM36  complement buffered   VDD       VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ taper x3
XM37  OUTB       complement VSS       VSS  sky130_fd_pr__nfet_01v8     w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ on-resistance 213 Ohm at ss, 1.62 V, -20 C
XM38  OUTB       complement VDD       VDD  sky130_fd_pr__pfet_01v8     w=20    l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ on-resistance 213 Ohm at ss, 1.62 V, -20 C

* dynamic hysteresis
XH1   first_n    hystp      hysttail  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.12  as=0.12  pd=1.42   ps=1.42   $ 0.25 uA switched over 25 uS: 10 mV input-referred
XH2   first_p    hystn      hysttail  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.12  as=0.12  pd=1.42   ps=1.42   $ matched to XH1
XCP   hystp      OUT                       sky130_fd_pr__cap_mim_m3_1  w=7     l=7                                             $ 100 fF coupling: 0.6 V step with XCSP
XCN   hystn      OUTB                      sky130_fd_pr__cap_mim_m3_1  w=7     l=7                                             $ matched to XCP
XCSP  hystp      VSS                       sky130_fd_pr__cap_mim_m3_1  w=10    l=10                                            $ 200 fF shunt divides the step by 3
XCSN  hystn      VSS                       sky130_fd_pr__cap_mim_m3_1  w=10    l=10                                            $ matched to XCSP
XRP   hystp      IB         VSS            sky130_fd_pr__res_high_po   w=0.35  l=1000                                         $ 0.9 MOhm x 0.3 pF: 0.3 us decay
XRN   hystn      IB         VSS            sky130_fd_pr__res_high_po   w=0.35  l=1000                                         $ matched to XRP

* wire loads
Cw_tail1        tail1        VSS  5f   $ estimated wire load
Cw_first_n      first_n      VSS  3f   $ estimated wire load
Cw_first_p      first_p      VSS  3f   $ estimated wire load
Cw_second_n     second_n     VSS  2f   $ estimated wire load
Cw_second_p     second_p     VSS  2f   $ estimated wire load
Cw_third_n      third_n      VSS  2f   $ estimated wire load
Cw_third_p      third_p      VSS  2f   $ estimated wire load
Cw_fourth_n     fourth_n     VSS  2f   $ estimated wire load
Cw_fourth_p     fourth_p     VSS  2f   $ estimated wire load
Cw_fifth_n      fifth_n      VSS  2f   $ estimated wire load
Cw_fifth_p      fifth_p      VSS  2f   $ estimated wire load
Cw_sixth_n      sixth_n      VSS  2f   $ estimated wire load
Cw_sixth_p      sixth_p      VSS  2f   $ estimated wire load
Cw_copy         copy         VSS  2f   $ estimated wire load
Cw_drive        drive        VSS  3f   $ estimated wire load
Cw_shaped       shaped       VSS  3f   $ estimated wire load
Cw_buffered     buffered     VSS  5f   $ estimated wire load
Cw_complement   complement   VSS  3f   $ estimated wire load
Cw_hystp        hystp        VSS  2f   $ estimated wire load
Cw_hystn        hystn        VSS  2f   $ estimated wire load
.ends gadmora_compb
