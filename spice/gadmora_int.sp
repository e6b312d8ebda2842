* ============================================================================
* gadmora_int.sp           Fully differential integrator with CMFB
* ============================================================================
.subckt gadmora_int VDD VSS IB VCMI INN OUTP OUTN CMS CMG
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
XMdn2    VABN   VABN   SN     VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.5         ad=0.435   as=0.435   pd=3.58    ps=3.58    $ replica of floating NMOS, same density
XMdn1    SN     SN     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.7   l=0.5         ad=0.203   as=0.203   pd=1.98    ps=1.98    $ OUTP NMOS replica, 1/15: Iq 45 uA
XMdp1    SP     SP     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.8   l=0.5         ad=0.232   as=0.232   pd=2.18    ps=2.18    $ OUTP PMOS replica, 1/15: Iq 45 uA
XMdp2    VABP   VABP   SP     VDD  sky130_fd_pr__pfet_01v8_lvt w=6.6   l=0.5         ad=1.914   as=1.914   pd=13.78   ps=13.78   $ replica of floating PMOS, same density
XMabps   VABP   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=2.7   l=2    nf=3   ad=0.783   as=0.783   pd=5.98    ps=5.98    $ 3 uA sink for PMOS stack
* input pair
XMtail   TAIL   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=14.4  l=2    nf=16  ad=4.176   as=4.176   pd=29.38   ps=29.38   $ 16 uA tail, Vdsat 0.14 V
XMin1    DB     INN    TAIL   VSS  sky130_fd_pr__nfet_01v8_lvt w=32    l=1    nf=4   ad=9.28    as=9.28    pd=64.58   ps=64.58   $ gm/ID 21 at 8 uA: gm1 0.17 mS
XMin2    DA     VCMI   TAIL   VSS  sky130_fd_pr__nfet_01v8_lvt w=32    l=1    nf=4   ad=9.28    as=9.28    pd=64.58   ps=64.58   $ gm/ID 21 at 8 uA: gm1 0.17 mS
* input cascodes
XMica    FA     VBIC   DA     VSS  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.5  nf=4   ad=4.64    as=4.64    pd=32.58   ps=32.58   $ gm/ID 20 at 8 uA, hides input drain from FA
XMicb    FB     VBIC   DB     VSS  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.5  nf=4   ad=4.64    as=4.64    pd=32.58   ps=32.58   $ gm/ID 20 at 8 uA, hides input drain from FB
XMsfs    VBIC   VBP    VDD    VDD  sky130_fd_pr__pfet_01v8     w=9.2   l=2    nf=2   ad=2.668   as=2.668   pd=18.98   ps=18.98   $ 2 uA follower bias
XMsf     VSS    VCMI   VBIC   VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=1           ad=1.16    as=1.16    pd=8.58    ps=8.58    $ PMOS follower: cascode gate at VCMI + 0.45 V
* folding sources
XMtopa   FA     VBP    VDD    VDD  sky130_fd_pr__pfet_01v8     w=82.8  l=2    nf=18  ad=24.01   as=24.01   pd=166.2   ps=166.2   $ 18 uA, gm/ID 14, L 2 for output resistance
XMtopb   FB     VBP    VDD    VDD  sky130_fd_pr__pfet_01v8     w=82.8  l=2    nf=18  ad=24.01   as=24.01   pd=166.2   ps=166.2   $ 18 uA, gm/ID 14, L 2 for output resistance
* PMOS cascodes
XMpca    GPP    VBPC   FA     VDD  sky130_fd_pr__pfet_01v8_lvt w=20    l=0.75 nf=4   ad=5.8     as=5.8     pd=40.58   ps=40.58   $ gm/ID 13 at 10 uA, L 0.75: less FA load, gain 30
XMpcb    GPN    VBPC   FB     VDD  sky130_fd_pr__pfet_01v8_lvt w=20    l=0.75 nf=4   ad=5.8     as=5.8     pd=40.58   ps=40.58   $ gm/ID 13 at 10 uA, L 0.75: less FA load, gain 30
* floating class AB control
XMabpa   GNP    VABP   GPP    VDD  sky130_fd_pr__pfet_01v8_lvt w=11    l=0.5  nf=2   ad=3.19    as=3.19    pd=22.58   ps=22.58   $ 5 uA, gm/ID 16, sets OUTP PMOS gate
XMabna   GPP    VABN   GNP    VSS  sky130_fd_pr__nfet_01v8_lvt w=2.5   l=0.5         ad=0.725   as=0.725   pd=5.58    ps=5.58    $ 5 uA, gm/ID 18, sets OUTP NMOS gate
XMabpb   GNN    VABP   GPN    VDD  sky130_fd_pr__pfet_01v8_lvt w=11    l=0.5  nf=2   ad=3.19    as=3.19    pd=22.58   ps=22.58   $ 5 uA, gm/ID 16, sets OUTN PMOS gate
XMabnb   GPN    VABN   GNN    VSS  sky130_fd_pr__nfet_01v8_lvt w=2.5   l=0.5         ad=0.725   as=0.725   pd=5.58    ps=5.58    $ 5 uA, gm/ID 18, sets OUTN NMOS gate
* NMOS cascodes
XMnca    GNP    IB     SA     VSS  sky130_fd_pr__nfet_01v8     w=10    l=0.5  nf=2   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ gm/ID 18 at 10 uA: low impedance SA for Cc
XMncb    GNN    IB     SB     VSS  sky130_fd_pr__nfet_01v8     w=10    l=0.5  nf=2   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ gm/ID 18 at 10 uA: low impedance SA for Cc
* branch sinks
XMsa     SA     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=5.4   l=2    nf=6   ad=1.566   as=1.566   pd=11.38   ps=11.38   $ 6 uA fixed part of branch current
XMsb     SB     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=5.4   l=2    nf=6   ad=1.566   as=1.566   pd=11.38   ps=11.38   $ 6 uA fixed part of branch current
XMctla   SA     VCMFB  VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=1    nf=4   ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 4 uA CMFB-controlled part, 2 uA/um
XMctlb   SB     VCMFB  VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=1    nf=4   ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 4 uA CMFB-controlled part, 2 uA/um
* OUTP class AB stage
XMopp    OUTP   GPP    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.5  nf=2   ad=3.48    as=3.48    pd=24.58   ps=24.58   $ 15 x replica: Iq 45 uA, gm/ID 7, gm2 for phase margin
XMonp    OUTP   GNP    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=10.5  l=0.5  nf=2   ad=3.045   as=3.045   pd=21.58   ps=21.58   $ gm/ID 14 at 45 uA: gm 0.64 mS, L 0.5 for gain
XCcp     SA     OUTP               sky130_fd_pr__cap_mim_m3_1  w=13.4  l=13.4                                                         $ Cc 0.37 pF into cascode source: wu = gm1/(2 Cc), sized on the extracted core
* OUTN class AB stage
XMopn    OUTN   GPN    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5         ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 1/6 of OUTP stage, small load
XMonn    OUTN   GNN    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.75  l=0.5         ad=0.5075  as=0.5075  pd=4.08    ps=4.08    $ 1/6 of OUTP stage, small load
XCcn     SB     OUTN               sky130_fd_pr__cap_mim_m3_1  w=13.4  l=13.4                                                         $ Cc as on OUTP side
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
