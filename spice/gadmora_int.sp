* ============================================================================
* gadmora_int.sp           Fully differential integrator with CMFB
* ============================================================================
.subckt gadmora_int VDD VSS IB VCMI INN OUTP OUTN CMS CMG DA DB
* bias core
XRbn1    IB     RBN    VSS         sky130_fd_pr__res_high_po   w=0.35  l=79.51                                                        $ 2 uA x 155 k in two runs: NMOS cascode gate 0.3 V above VBN
XRbn2    RBN    VBN    VSS         sky130_fd_pr__res_high_po   w=0.35  l=79.51                                                        $ second run; l keeps the total with two heads
XMnb     VBN    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.8   l=2    nf=2   ad=0.522   as=0.522   pd=4.18    ps=4.18    $ IB diode, gm/ID 14 at 1.1 uA/um
XMpb     VBP    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8     w=9.2   l=2    nf=2   ad=2.668   as=2.668   pd=18.98   ps=18.98   $ PMOS reference, gm/ID 14 at 0.22 uA/um
XMnbp    VBP    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.8   l=2    nf=2   ad=0.522   as=0.522   pd=4.18    ps=4.18    $ sink for PMOS reference
XRbp1    VDD    RBP    VSS         sky130_fd_pr__res_high_po   w=0.35  l=64.51                                                        $ 2 uA x 127 k in two runs: 0.25 V for PMOS sources
XRbp2    RBP    YPC    VSS         sky130_fd_pr__res_high_po   w=0.35  l=64.51                                                        $ second run; l keeps the total with two heads
XMpcr    VBPC   VBPC   YPC    VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=0.75        ad=1.16    as=1.16    pd=8.58    ps=8.58    $ PMOS cascode replica at 1/5 current
XMnbc    VBPC   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.8   l=2    nf=2   ad=0.522   as=0.522   pd=4.18    ps=4.18    $ sink for cascode reference
* class AB bias
XMabns   VABN   VBP    VDD    VDD  sky130_fd_pr__pfet_01v8     w=13.8  l=2    nf=3   ad=4.002   as=4.002   pd=28.18   ps=28.18   $ 3 uA source for NMOS stack
XMdn2    VABN   VABN   SN     VSS  sky130_fd_pr__nfet_01v8_lvt w=0.45   l=0.15         ad=0.1305   as=0.1305   pd=1.48    ps=1.48  $ replica of floating NMOS XMabna, same density and L
XMdn1    SN     SN     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42   l=0.15         ad=0.1218   as=0.1218   pd=1.42    ps=1.42  $ OUTP NMOS replica at the output's L 0.15: Iq = 10 x 3 uA plus DIBL, 35 to 45 uA
XMdp1    SP     SP     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.56   l=0.35         ad=0.1624   as=0.1624   pd=1.7    ps=1.7  $ OUTP PMOS replica at the output's L 0.35, 1/10 of XMopp
XMdp2    VABP   VABP   SP     VDD  sky130_fd_pr__pfet_01v8_lvt w=4.62   l=0.35         ad=1.34   as=1.34   pd=9.82   ps=9.82  $ replica of floating PMOS XMabpa, same density and L
XMabps   VABP   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=2.7   l=2    nf=3   ad=0.783   as=0.783   pd=5.98    ps=5.98    $ 3 uA sink for PMOS stack
* input pair
XMtail   TAIL   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=14.4  l=2    nf=16  ad=4.176   as=4.176   pd=29.38   ps=29.38   $ 16 uA tail, Vdsat 0.14 V
XMin1    DB     INN    TAIL   VSS  sky130_fd_pr__nfet_01v8_lvt w=128    l=1    nf=8   ad=37.12    as=37.12    pd=256.6   ps=256.6  $ 8 uA at 0.06 uA/um, deep weak inversion: gm/ID 24, gm1 tracks 1/R of the bias cell
XMin2    DA     VCMI   TAIL   VSS  sky130_fd_pr__nfet_01v8_lvt w=128    l=1    nf=8   ad=37.12    as=37.12    pd=256.6   ps=256.6  $ matches XMin1
* input cascodes
* DA and DB are ports: the ramp feedforward of the reference network enters
* here, so the Miller current of each ramp needs no swing at INN.
XMica    FA     VBIC   DA     VSS  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.5  nf=4   ad=4.64    as=4.64    pd=32.58   ps=32.58   $ gm/ID 20 at 8 uA, hides input drain from FA
XMicb    FB     VBIC   DB     VSS  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.5  nf=4   ad=4.64    as=4.64    pd=32.58   ps=32.58   $ gm/ID 20 at 8 uA, hides input drain from FB
XMsfs    VBIC   VBP    VDD    VDD  sky130_fd_pr__pfet_01v8     w=9.2   l=2    nf=2   ad=2.668   as=2.668   pd=18.98   ps=18.98   $ 2 uA follower bias
XMsf     VSS    VCMI   VBIC   VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=1           ad=1.16    as=1.16    pd=8.58    ps=8.58    $ PMOS follower: cascode gate at VCMI + 0.45 V
* folding sources
XMtopa   FA     VBP    VDD    VDD  sky130_fd_pr__pfet_01v8     w=82.8  l=2    nf=18  ad=24.01   as=24.01   pd=166.2   ps=166.2   $ 18 uA, gm/ID 14, L 2 for output resistance
XMtopb   FB     VBP    VDD    VDD  sky130_fd_pr__pfet_01v8     w=82.8  l=2    nf=18  ad=24.01   as=24.01   pd=166.2   ps=166.2   $ 18 uA, gm/ID 14, L 2 for output resistance
* lag network: Rz + Cz from each folding node to VSS
* The loop crossover is beta*wu with beta up to 1 (SNS_DRV floats above the
* drive buffer's 3 to 6 MHz), and with 10 pF on SNS_OUT (CL to 13 pF) the
* output pole gm2*Cc/(Cg*CL) sits near 2e8 rad/s: a 35 to 45 MHz crossover
* leaves 5 to 20 degrees. The row wants wu >= 2e8 at 1 MHz at ss_cold, and
* 1/(R*C) spreads 1.6x from ss_cold to ff_hot, so the gain is taken down
* above 1 MHz instead: the signal current at FA splits between the cascode
* (1/gmp = 7.7 k) and Rz + 1/(s*Cz). Pole at 1/(Cz*(Rz + 1/gmp)) =
* 1/(13 pF * 12 k) = 1 MHz, zero at 1/(Rz*Cz) = 1/(4.3 k * 13 pF) = 2.9 MHz,
* gain above the zero Rz/(Rz + 1/gmp) = 0.36: the crossover falls to 7 to
* 17 MHz, where the doublet costs 7 degrees. No DC path: no offset.
XRza     FA     FZA    VSS         sky130_fd_pr__res_high_po   w=1     l=12                                                           $ Rz 4.3 k: 325*(12+0.25)/1 + 346/1.16 ohm
XCza     FZA    VSS                sky130_fd_pr__cap_mim_m3_1  w=40    l=160                                                          $ Cz 13 pF: doublet at 1 and 2.9 MHz, below a 7 MHz crossover
XRzb     FB     FZB    VSS         sky130_fd_pr__res_high_po   w=1     l=12                                                           $ as XRza
XCzb     FZB    VSS                sky130_fd_pr__cap_mim_m3_1  w=40    l=160                                                          $ as XCza
* PMOS cascodes
XMpca    GPP    VBPC   FA     VDD  sky130_fd_pr__pfet_01v8_lvt w=20    l=0.75 nf=4   ad=5.8     as=5.8     pd=40.58   ps=40.58  $ gm/ID 13 at 10 uA: 1/gmp 7.7 k, the source impedance the lag network divides against
XMpcb    GPN    VBPC   FB     VDD  sky130_fd_pr__pfet_01v8_lvt w=20    l=0.75 nf=4   ad=5.8     as=5.8     pd=40.58   ps=40.58   $ gm/ID 13 at 10 uA, L 0.75: less FA load, gain 30
* floating class AB control
XMabpa   GNP    VABP   GPP    VDD  sky130_fd_pr__pfet_01v8_lvt w=7.7    l=0.35  nf=2   ad=2.233    as=2.233    pd=15.98   ps=15.98  $ 5 uA, L 0.35 (lvt minimum): 30 % less capacitance on GPP/GNP
XMabna   GPP    VABN   GNP    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.75   l=0.15         ad=0.2175   as=0.2175   pd=2.08    ps=2.08  $ 5 uA, L 0.15: least capacitance on GPP/GNP
XMabpb   GNN    VABP   GPN    VDD  sky130_fd_pr__pfet_01v8_lvt w=7.7    l=0.35  nf=2   ad=2.233    as=2.233    pd=15.98   ps=15.98  $ as XMabpa
XMabnb   GPN    VABN   GNN    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.75   l=0.15         ad=0.2175   as=0.2175   pd=2.08    ps=2.08  $ as XMabna
* NMOS cascodes
XMnca    GNP    IB     SA     VSS  sky130_fd_pr__nfet_01v8     w=5    l=0.5  nf=2   ad=1.45     as=1.45     pd=10.58   ps=10.58  $ gm/ID 20 at 10 uA: gmc 0.2 mS into SA, half the drain area on GNP
XMncb    GNN    IB     SB     VSS  sky130_fd_pr__nfet_01v8     w=5    l=0.5  nf=2   ad=1.45     as=1.45     pd=10.58   ps=10.58  $ as XMnca
* branch sinks
XMsa     SA     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=7.2   l=2    nf=8   ad=2.088   as=2.088   pd=14.98   ps=14.98  $ 8 uA fixed part of the 10 uA branch
XMsb     SB     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=7.2   l=2    nf=8   ad=2.088   as=2.088   pd=14.98   ps=14.98  $ 8 uA fixed part of the 10 uA branch
XMctla   SA     VCMFB  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=1    nf=2   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ 2 uA CMFB-controlled part: half the CM loop gain, CM crossover 11 to 22 MHz
XMctlb   SB     VCMFB  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=1    nf=2   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ 2 uA CMFB-controlled part
* OUTP class AB stage
XMopp    OUTP   GPP    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=5.6    l=0.35  nf=2   ad=1.624    as=1.624    pd=11.78   ps=11.78  $ 10 x replica, L 0.35: gm2/Cg (its fT) sets the output pole with 10 pF on SNS_OUT
XMonp    OUTP   GNP    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=4.2  l=0.15  nf=2   ad=1.218   as=1.218   pd=8.98   ps=8.98  $ 10 x replica, L 0.15: fT 4 x that of L 0.5 at gm/ID 12, gain still 30
XCcp     SA     OUTP               sky130_fd_pr__cap_mim_m3_1  w=10.6  l=10.6  $ Cc 0.25 pF into cascode source: wu = gm1/(2 Cc) at 1 MHz, 2.2e8 at ss_cold on the bias cell
* OUTN class AB stage
XMopn    OUTN   GPN    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.62     l=0.35         ad=0.1798    as=0.1798    pd=1.82    ps=1.82  $ 1/9 of OUTP stage: OUTN drives only the CMFB sense
XMonn    OUTN   GNN    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.47  l=0.15         ad=0.1363  as=0.1363  pd=1.52    ps=1.52  $ 1/9 of OUTP stage
XCcn     SB     OUTN               sky130_fd_pr__cap_mim_m3_1  w=10.6  l=10.6  $ Cc as on OUTP side
* CMFB sense
XRsp1    OUTP   RSP1   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ 1000 k as ten contacted runs of 95.5 k: light load on OUTP
XRsp2    RSP1   RSP2   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XRsp3    RSP2   RSP3   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XRsp4    RSP3   RSP4   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XRsp5    RSP4   RSP5   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XRsp6    RSP5   RSP6   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XRsp7    RSP6   RSP7   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XRsp8    RSP7   RSP8   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XRsp9    RSP8   RSP9   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XRsp10   RSP9   VSNS   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XRsn1    OUTN   RSN1   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ 1000 k as ten contacted runs of 95.5 k: light load on OUTN
XRsn2    RSN1   RSN2   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XRsn3    RSN2   RSN3   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XRsn4    RSN3   RSN4   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XRsn5    RSN4   RSN5   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XRsn6    RSN5   RSN6   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XRsn7    RSN6   RSN7   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XRsn8    RSN7   RSN8   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XRsn9    RSN8   RSN9   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XRsn10   RSN9   VSNS   VSS         sky130_fd_pr__res_high_po   w=0.35  l=101.82                                                       $ next run of the line
XCsp     VSNS   OUTP               sky130_fd_pr__cap_mim_m3_1  w=10    l=10                                                           $ 0.21 pF: sense capacitive at high frequency
XCsn     VSNS   OUTN               sky130_fd_pr__cap_mim_m3_1  w=10    l=10                                                           $ 0.21 pF: sense capacitive at high frequency
XRcmg    VSNS   CMS    VSS         sky130_fd_pr__res_high_po   w=1     l=30                                                           $ 10 k gate stopper; CMS joins CMG in the top cell
* CMFB amplifier
XMcmt    TCM    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=3.6   l=2    nf=4   ad=1.044   as=1.044   pd=7.78    ps=7.78    $ 4 uA CMFB tail
XMcm1    DCM1   CMG    TCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  nf=4   ad=1.16    as=1.16    pd=8.58    ps=8.58    $ gm/ID 20 at 2 uA
XMcm2    DCM    VCMI   TCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  nf=4   ad=1.16    as=1.16    pd=8.58    ps=8.58    $ gm/ID 20 at 2 uA
XMcmd1   DCM1   DCM1   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.25  l=0.5         ad=0.3625  as=0.3625  pd=3.08    ps=3.08    $ 2 uA diode, balances the pair
XMcmd2   DCM    DCM    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.25  l=0.5         ad=0.3625  as=0.3625  pd=3.08    ps=3.08    $ 2 uA diode, short L for a fast node
XMcmm    VCMFB  DCM    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.25  l=0.5         ad=0.3625  as=0.3625  pd=3.08    ps=3.08    $ 2 uA mirror to NMOS side
XMcmn    VCMFB  VCMFB  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=1    nf=2   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ 2 uA diode, 2 uA/um, drives CMFB sinks
* power down without IB
XMpdl    PD     VSS    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20          ad=0.145   as=0.145   pd=1.58    ps=1.58    $ weak load, 0.4 uA: PD high when IB is 0
XMpdn    PD     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.8   l=2    nf=2   ad=0.522   as=0.522   pd=4.18    ps=4.18    $ 2 uA sink beats the load: PD low with IB
XMpbp    PDB    PD     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=1           ad=0.145   as=0.145   pd=1.58    ps=1.58    $ minimum inverter, static
XMpbn    PDB    PD     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58    ps=1.58    $ minimum inverter, static
XMoffpp  GPP    PDB    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=0.5         ad=0.145   as=0.145   pd=1.58    ps=1.58    $ minimum switch, OUTP PMOS off without IB
XMoffnp  GNP    PD     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58    ps=1.58    $ minimum switch, OUTP NMOS off without IB
XMoffpn  GPN    PDB    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=0.5         ad=0.145   as=0.145   pd=1.58    ps=1.58    $ minimum switch, OUTN PMOS off without IB
XMoffnn  GNN    PD     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58    ps=1.58    $ minimum switch, OUTN NMOS off without IB
.ends gadmora_int
