* ============================================================================
* gadmora_bias.sp          Constant-gm bias with start-up and power-down
* ============================================================================
.subckt gadmora_bias VDD VSS EN IB_INT IB_CA IB_CB IB_DRV
* enable inverter
XMpi   ENB  EN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ logic gate, no static current
XMni   ENB  EN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ logic gate, no static current
* power-down switches
XMpoff PB   EN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ EN low: PB to VDD, every PMOS off
XMnoff NB   ENB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ EN low: NB to VSS, core off
XMxoff X    ENB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ EN low: start-up held off
* beta multiplier NMOS
XMn1   NB   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 1 uA at 0.5 uA/sq: gm/ID 19, core density
XMn2a  PB   NB   RS   VSS  sky130_fd_pr__nfet_01v8 w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ K = 4 of XMn1: IR = dVGS sets gm
XMn2b  PB   NB   RS   VSS  sky130_fd_pr__nfet_01v8 w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ K = 4 of XMn1
XMn2c  PB   NB   RS   VSS  sky130_fd_pr__nfet_01v8 w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ K = 4 of XMn1
XMn2d  PB   NB   RS   VSS  sky130_fd_pr__nfet_01v8 w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ K = 4 of XMn1
XR     RS   VSS  VSS       sky130_fd_pr__res_high_po w=0.35 l=50                                      $ 50 kOhm: 51 mV at 1 uA, gm of XMn1 = 1.03/R
* beta multiplier PMOS
XMp1   PB   PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 1 uA unit at 0.5 uA/sq, L 2 for output resistance
XMp2   NB   PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit, feeds XMn1
* output mirrors
XMoi1  IB_INT PB VDD  VDD  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit: 1 uA of IB_INT
XMoi2  IB_INT PB VDD  VDD  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit: 1 uA of IB_INT
XMoa   IB_CA  PB VDD  VDD  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit: IB_CA 1 uA
XMob   IB_CB  PB VDD  VDD  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit: IB_CB 1 uA
XMod   IB_DRV PB VDD  VDD  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit: IB_DRV 1 uA
* start-up
XMs1a  SA   ENB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ weak pull-up: 0.2 uA, the only start-up current
XMs1b  SB   ENB  SA   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ stacked: L 60 in all
XMs1c  X    ENB  SB   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ stacked: L 60 in all
XMs2   X    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 2 uA at NB, 10x the pull-up: X low once running
XMs3   PB   X    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ kick: pulls PB low while the core is off
* wire loads
Cw_PB  PB   VSS  10f  $ estimated wire load
Cw_NB  NB   VSS  10f  $ estimated wire load
Cw_RS  RS   VSS  5f   $ estimated wire load
Cw_X   X    VSS  2f   $ estimated wire load
.ends gadmora_bias
