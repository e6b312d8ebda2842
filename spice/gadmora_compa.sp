* ============================================================================
* gadmora_compa.sp         Preamplifier-chain comparator for the Schmitt trigger A
* ============================================================================
.subckt gadmora_compa VDD VSS IB INP INN OUT OUTB

* bias
XMB0  IB         IB         VSS       VSS  sky130_fd_pr__nfet_01v8       w=2     l=2     ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 1 uA diode, L 2 for mirror accuracy
XMT1  tail1      IB         VSS       VSS  sky130_fd_pr__nfet_01v8       w=4     l=2     ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2x IB: 2 uA tail of the input stage
XMT2  tail2      IB         VSS       VSS  sky130_fd_pr__nfet_01v8       w=3     l=2     ad=0.87  as=0.87  pd=6.58   ps=6.58   $ 1.5 uA tail
XMT3  tail3      IB         VSS       VSS  sky130_fd_pr__nfet_01v8       w=3     l=2     ad=0.87  as=0.87  pd=6.58   ps=6.58   $ 1.5 uA tail
XMT4  tail4      IB         VSS       VSS  sky130_fd_pr__nfet_01v8       w=3     l=2     ad=0.87  as=0.87  pd=6.58   ps=6.58   $ 1.5 uA tail

* input stage
XM1   first_n    INP        tail1     VSS  sky130_fd_pr__nfet_01v8       w=2     l=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 1 uA, gm/ID 22: gm 22 uS; WL 1 um2: a few mV sigma, little gate charge into first_n
XM2   first_p    INN        tail1     VSS  sky130_fd_pr__nfet_01v8       w=2     l=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matched to XM1
XM3   first_n    first_n    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.6   ad=0.122 as=0.122 pd=1.42   ps=1.42   $ diode, gm/ID 9: gain 2.5, lag C/gm 0.5 ns
XM4   first_p    first_p    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.6   ad=0.122 as=0.122 pd=1.42   ps=1.42   $ matched to XM3
XCT   tail1      VSS                       sky130_fd_pr__cap_mim_m3_1  w=10    l=10                                            $ 200 fF: tail holds still when INP jumps, the pair switches the right way

* second stage
XM5   second_n   first_p    tail2     VSS  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 0.75 uA, gm/ID 20: gm 15 uS; smallest gate for speed
XM6   second_p   first_n    tail2     VSS  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matched to XM5
XM7   second_n   second_n   VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.6   ad=0.122 as=0.122 pd=1.42   ps=1.42   $ diode, gm/ID 9: gain 2, lag C/gm 0.5 ns
XM8   second_p   second_p   VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.6   ad=0.122 as=0.122 pd=1.42   ps=1.42   $ matched to XM7

* third stage
XM9   third_n    second_p   tail3     VSS  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 0.75 uA, gm/ID 20: gm 15 uS; smallest gate for speed
XM10  third_p    second_n   tail3     VSS  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matched to XM9
XM11  third_n    third_n    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.6   ad=0.122 as=0.122 pd=1.42   ps=1.42   $ diode, gm/ID 9: gain 2, lag C/gm 0.5 ns
XM12  third_p    third_p    VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.6   ad=0.122 as=0.122 pd=1.42   ps=1.42   $ matched to XM11

* fourth stage
XM13  fourth_n   third_p    tail4     VSS  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 0.75 uA, gm/ID 20: gm 15 uS; smallest gate for speed
XM14  fourth_p   third_n    tail4     VSS  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matched to XM13
XM15  fourth_n   fourth_n   VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.6   ad=0.122 as=0.122 pd=1.42   ps=1.42   $ diode, gm/ID 9: gain 2, lag C/gm 0.5 ns
XM16  fourth_p   fourth_p   VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.6   ad=0.122 as=0.122 pd=1.42   ps=1.42   $ matched to XM15

* conversion to one rail-to-rail node
XM17  drive      fourth_p   VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=1.26  l=0.6   ad=0.365 as=0.365 pd=3.1    ps=3.1    $ 3x the diode: 4.5 uA to slew drive
XM18  copy       fourth_n   VDD       VDD  sky130_fd_pr__pfet_01v8_lvt   w=1.26  l=0.6   ad=0.365 as=0.365 pd=3.1    ps=3.1    $ matched to XM17
XM19  copy       copy       VSS       VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=1     ad=0.122 as=0.122 pd=1.42   ps=1.42   $ diode at the inverter threshold: balanced drive at the trip point
XM20  drive      copy       VSS       VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=1     ad=0.122 as=0.122 pd=1.42   ps=1.42   $ matched to XM19

* output inverters, OUTB path padded by a transmission gate so both outputs switch together
XMI1N A1     drive  VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   $ small load on drive
XMI1P A1     drive  VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26   $ small load on drive
XMI2N A2     A1     VSS    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ taper x2.5
XMI2P A2     A1     VDD    VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ taper x2.5
XMTN  A3     VDD    A1     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ always-on gate: one inverter delay
XMTP  A3     VSS    A1     VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ always-on gate: one inverter delay
XMON  OUT    A2     VSS    VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58   $ 150 ohm at ss, 1.62 V: 0.01% of R5
XMOP  OUT    A2     VDD    VDD  sky130_fd_pr__pfet_01v8  w=8    l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 150 ohm at ss, 1.62 V
XMBN  OUTB   A3     VSS    VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58   $ matched to XMON
XMBP  OUTB   A3     VDD    VDD  sky130_fd_pr__pfet_01v8  w=8    l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ matched to XMOP

* regenerative edge
XCF   A2     drive                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2                                             $ 9 fF regeneration: A2 pushes drive past the trip point and holds it a few ns

* estimated wire loads
Cw_tail1       tail1      VSS  5f   $ estimated wire load
Cw_first_n     first_n    VSS  2f   $ estimated wire load
Cw_first_p     first_p    VSS  2f   $ estimated wire load
Cw_second_n    second_n   VSS  2f   $ estimated wire load
Cw_second_p    second_p   VSS  2f   $ estimated wire load
Cw_third_n     third_n    VSS  2f   $ estimated wire load
Cw_third_p     third_p    VSS  2f   $ estimated wire load
Cw_fourth_n    fourth_n   VSS  2f   $ estimated wire load
Cw_fourth_p    fourth_p   VSS  2f   $ estimated wire load
Cw_drive       drive      VSS  3f   $ estimated wire load
Cw_copy        copy       VSS  2f   $ estimated wire load
Cw_A1          A1         VSS  3f   $ estimated wire load
Cw_A2          A2         VSS  3f   $ estimated wire load
Cw_A3          A3         VSS  3f   $ estimated wire load
.ends gadmora_compa
