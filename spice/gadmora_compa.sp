* ============================================================================
* gadmora_compa.sp         Two-stage comparator for the Schmitt trigger A
* ============================================================================
.subckt gadmora_compa VDD VSS IB INP INN OUT OUTB

* bias
XMB0  IB     IB     VSS    VSS  sky130_fd_pr__nfet_01v8  w=2    l=2     ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 1 uA diode, L 2 for mirror accuracy
XMT   TAIL   IB     VSS    VSS  sky130_fd_pr__nfet_01v8  w=16   l=2     ad=4.64  as=4.64  pd=32.58  ps=32.58  $ 8x: 8 uA tail
XMS   S2     IB     VSS    VSS  sky130_fd_pr__nfet_01v8  w=6    l=2     ad=1.74  as=1.74  pd=12.58  ps=12.58  $ 3x: 3 uA sink of stage 2

* input pair
XM1   N1     INP    TAIL   VSS  sky130_fd_pr__nfet_01v8  w=10   l=0.8   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 4 uA, gm/ID 18: gm 72 uS; 8 um2, 1.7 mV sigma cancels over a loop period
XM2   N2     INN    TAIL   VSS  sky130_fd_pr__nfet_01v8  w=10   l=0.8   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ matched to XM1

* mirror load
XM3   N1     N1     VDD    VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 4 uA diode, gm/ID 10; short for a light N2
XM4   N2     N1     VDD    VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ matched to XM3: gain 30 into N2

* stage 2
XM5   S2     N2     VDD    VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.5   ad=0.87  as=0.87  pd=6.58   ps=6.58   $ 3/4 of XM4 at the same VSG: 3 uA balances XMS, no systematic offset

* output inverters, OUTB path padded by a transmission gate so both outputs switch together
XMI1N A1     S2     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   $ small load on S2
XMI1P A1     S2     VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26   $ small load on S2
XMI2N A2     A1     VSS    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ taper x2.5
XMI2P A2     A1     VDD    VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ taper x2.5
XMTN  A3     VDD    A1     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ always-on gate: one inverter delay
XMTP  A3     VSS    A1     VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ always-on gate: one inverter delay
XMON  OUT    A2     VSS    VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58   $ 150 ohm at ss, 1.62 V: 0.01% of R5
XMOP  OUT    A2     VDD    VDD  sky130_fd_pr__pfet_01v8  w=8    l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 150 ohm at ss, 1.62 V
XMBN  OUTB   A3     VSS    VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58   $ matched to XMON
XMBP  OUTB   A3     VDD    VDD  sky130_fd_pr__pfet_01v8  w=8    l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ matched to XMOP

* estimated wire loads
Cw_tail  TAIL  VSS  5f   $ estimated wire load
Cw_n1    N1    VSS  3f   $ estimated wire load
Cw_n2    N2    VSS  3f   $ estimated wire load
Cw_s2    S2    VSS  3f   $ estimated wire load
Cw_a1    A1    VSS  3f   $ estimated wire load
Cw_a2    A2    VSS  3f   $ estimated wire load
Cw_a3    A3    VSS  3f   $ estimated wire load
.ends gadmora_compa
