* ============================================================================
* gadmora_drvbuf.sp        Cascoded class-AB complementary follower for the sensor plate
* ============================================================================
.subckt gadmora_drvbuf VDD VSS IB IN OUT EN
* enable inverter
XMpi  ENB        EN         VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58    $ minimum logic gate, no static current
XMni  ENB        EN         VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42    $ minimum logic gate, no static current
* power-down switches
XMsw     PS        ENB        VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=80   l=0.15 ad=23.2  as=23.2  pd=160.58 ps=160.58  $ hvt for low leakage when off: cuts VDD from the whole PMOS side; run: VSD a few mV
XMoff_x  X         ENB        VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42   ps=1.42    $ EN low: X to VSS, lvt cascodes see no drain-source voltage
XMoff_cp cascode_p ENB        VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42   ps=1.42    $ EN low: both cascode gates low through XRdg, NMOS cascodes off
XMoff_m  mirror    EN         VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42   ps=1.42    $ EN low: XMmd and XMms off
XMoff_ib IB        ENB        VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42   ps=1.42    $ EN low: IB held at VSS, every NMOS source off
XMoff_o  OUT       ENB        VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42   ps=1.42    $ EN low: SNS_DRV held low; 25 pF plate discharged in about 1 us
* bias reference
XMb   NB         IB         VSS   VSS  sky130_fd_pr__nfet_01v8     w=4   l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 1 uA at 0.5 uA/sq: gm/ID 19, VDSsat 0.1 V
XMbc  IB         OUT        NB    VSS  sky130_fd_pr__nfet_01v8     w=7   l=1   ad=2.03  as=2.03  pd=14.58  ps=14.58  $ the pairs' 0.14 uA/um at 1 uA: XMb's drain at OUT - VGS = NT, so XMt no longer gains 2.8% from its VDS over 1.62 to 1.98 V
* tail sink
XMt   NT         IB         VSS   VSS  sky130_fd_pr__nfet_01v8     w=103  l=2   ad=29.87 as=29.87 pd=206.58 ps=206.58  $ 25.75x XMb, copied at equal VDS through XMbc: 31.4 uA buffer at tt; 27.6 to 28.8 uA at tt, -20 C, 1.62 to 1.98 V
* NMOS input pair
XM1   x_n        IN         NT    VSS  sky130_fd_pr__nfet_01v8     w=96  l=1   ad=27.84 as=27.84 pd=192.58 ps=192.58  $ 14 uA at 0.15 uA/sq: gm/ID 22, gm 0.31 mS; small gate so DREF sees little kickback
XM2   out_n      OUT        NT    VSS  sky130_fd_pr__nfet_01v8     w=96  l=1   ad=27.84 as=27.84 pd=192.58 ps=192.58  $ matches XM1
* PMOS input pair
XM3   x_p        IN         PT    VDD  sky130_fd_pr__pfet_01v8_lvt w=96  l=1   ad=27.84 as=27.84 pd=192.58 ps=192.58  $ 14 uA at 0.15 uA/sq: gm/ID 15; well at VDD lifts VSG for the cascode at ff_hot
XM4   out_p      OUT        PT    VDD  sky130_fd_pr__pfet_01v8_lvt w=96  l=1   ad=27.84 as=27.84 pd=192.58 ps=192.58  $ matches XM3
* input pair cascodes
XM1c  X          cascode_n  x_n   VSS  sky130_fd_pr__nfet_01v8     w=21    l=0.5 ad=6.09  as=6.09  pd=42.58  ps=42.58     $ 0.38 uA/sq: leaves XM2 0.12 V VDS at ss_cold, X at 0.47 V
XM2c  OUT        cascode_n  out_n VSS  sky130_fd_pr__nfet_01v8     w=21    l=0.5 ad=6.09  as=6.09  pd=42.58  ps=42.58     $ matches XM1c; gm ro 70 raises the NMOS side output resistance
XM3c  X          cascode_p  x_p   PT   sky130_fd_pr__pfet_01v8_lvt w=84    l=0.5 ad=24.36 as=24.36 pd=168.58 ps=168.58   $ 0.1 uA/sq: gate at NT + VGS(XMdn) puts XM4 VSD near 0.21 V at 1.62 V, -20 C
XM4c  OUT        cascode_p  out_p PT   sky130_fd_pr__pfet_01v8_lvt w=84    l=0.5 ad=24.36 as=24.36 pd=168.58 ps=168.58   $ matches XM3c
* self-biased tail source
XMpt  PT         X          PS    VDD  sky130_fd_pr__pfet_01v8     w=220 l=1.1  ad=63.8  as=63.8  pd=440.58 ps=440.58  $ 29 uA: L 1.1 holds X near 0.50 V at 1.62 V, -20 C, where XMpt is near triode, so XM1c keeps 0.11 V of VDS; L 0.75 read 0.59% gain error at ff_hot
* cascode bias mirror
XMm   mirror     IB         VSS   VSS  sky130_fd_pr__nfet_01v8     w=4   l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 1 uA copy of XMb
XMmd  mirror     mirror     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8   l=2   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 1 uA at 0.25 uA/sq: VSD headroom 0.3 V at ss_cold
XMms  cascode_n  mirror     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8   l=2   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ matches XMmd: 1 uA into the diode stack, returned through NT
* cascode bias stack
XRdg  cascode_n  cascode_p  VSS        sky130_fd_pr__res_high_po   w=0.35 l=450  $ 450 kOhm at 1 uA: drop near 0.4 V raises the NMOS cascode gate, XM2 VDS 0.20 V at 1.62 V, -20 C, so its gds moves the gain little with VDD
XMdn  cascode_p  cascode_p  NT    VSS  sky130_fd_pr__nfet_01v8_lvt w=10  l=2   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 0.2 uA/sq, VGS about 25 mV below a w = 4 diode: XM4 VSD 0.21 V at 1.62 V, -20 C, XM4c keeps 0.165 V over its 0.10 V VDSsat at ff_hot
* wire loads
Cw_X         X         VSS  10f  $ estimated wire load
Cw_NT        NT        VSS  10f  $ estimated wire load
Cw_NB        NB        VSS  2f   $ estimated wire load
Cw_PT        PT        VSS  10f  $ estimated wire load
Cw_PS        PS        VSS  5f   $ estimated wire load
Cw_cascode_n cascode_n VSS  5f   $ estimated wire load
Cw_cascode_p cascode_p VSS  5f   $ estimated wire load
.ends gadmora_drvbuf
