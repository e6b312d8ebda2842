* ============================================================================
* gadmora_drvbuf.sp        Class-AB complementary follower for the sensor plate
* ============================================================================
.subckt gadmora_drvbuf VDD VSS IB IN OUT
* bias reference
XMb   IB   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=4   l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 1 uA at 0.5 uA/sq: gm/ID 19, VDSsat 0.1 V
* tail sink
XMt   NT   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=68  l=2   ad=19.72 as=19.72 pd=136.58 ps=136.58  $ 17x XMb: 18.8 uA (wide bin runs 10% high), VDS 0.25 V at ss_cold
* NMOS input pair
XM1   X    IN   NT   VSS  sky130_fd_pr__nfet_01v8     w=144 l=1.5 ad=41.76 as=41.76 pd=288.58 ps=288.58  $ 9.4 uA at 0.1 uA/sq: gm/ID 23, gm 0.22 mS; L 1.5 for gain
XM2   OUT  OUT  NT   VSS  sky130_fd_pr__nfet_01v8     w=144 l=1.5 ad=41.76 as=41.76 pd=288.58 ps=288.58  $ matches XM1
* PMOS input pair
XM3   X    IN   PT   PT   sky130_fd_pr__pfet_01v8_lvt w=144 l=1.5 ad=41.76 as=41.76 pd=288.58 ps=288.58  $ 9.4 uA at 0.1 uA/sq: gm/ID 16, VSG 0.64 V at ss_cold; own well
XM4   OUT  OUT  PT   PT   sky130_fd_pr__pfet_01v8_lvt w=144 l=1.5 ad=41.76 as=41.76 pd=288.58 ps=288.58  $ matches XM3
* self-biased tail source
XMpt  PT   X    VDD  VDD  sky130_fd_pr__pfet_01v8     w=144 l=1.5 ad=41.76 as=41.76 pd=288.58 ps=288.58  $ 18.8 uA at 0.2 uA/sq: VSG near VDD/2 puts X near OUT
* wire loads
Cw_X   X    VSS  10f  $ estimated wire load
Cw_NT  NT   VSS  10f  $ estimated wire load
Cw_PT  PT   VSS  10f  $ estimated wire load
.ends gadmora_drvbuf
