Gadmora transfer with comparator B's offset held at {vos}
* ============================================================================
* transfer_vos.sp          Ratio error with a held comparator B offset
* ============================================================================
* The converter as spice/gadmora.sp connects it, with one change: a DC source
* of {vos} in series with comparator B's negative input stands for its offset.
.param tramp = 2u
.param cpar = 1e-18
.include $ROOT/spice/gadmora_bias.sp
.include $ROOT/spice/gadmora_int.sp
.include $ROOT/spice/gadmora_compa.sp
.include $ROOT/spice/gadmora_compb.sp
.include $ROOT/spice/gadmora_refnet.sp
.include $ROOT/spice/gadmora_drvbuf.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param tloop = {4*62.5k*(9*(20p - c1) - c1)}
* the two loop periods measured start after 100 us, as in the transfer bench
.csparam tstop = {100u + 2.5*tloop}
.options reltol=1e-5

.subckt gadmora_vos VDD VSS EN SNS_DRV SNS_COM SNS_OUT VMIX
Xbias    VDD VSS EN IB_INT IB_CA IB_CB IB_DRV       gadmora_bias
XMeni    ENB  EN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XMenp    ENB  EN   VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMhint   VDDI ENB  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=480  l=0.15 nf=48 ad=69.6 as=71.05 pd=571.4 ps=584.0
Xint     VDDI VSS IB_INT VCMI SNS_COM SNS_OUT OUTN CMS CMS FFA FFB  gadmora_int
Xcompa   VDD VSS IB_CA AP AN VA VAB EN                 gadmora_compa
Vos      BN       INNB  {vos}
Xcompb   VDD VSS IB_CB BP INNB VB VBB EN               gadmora_compb
Xref     VDD VSS VA VAB VBB SNS_OUT SNS_COM DREF AP AN VCMI SNS_DRV BP BN EN FFA FFB  gadmora_refnet
Xdrv     VDD VSS IB_DRV DREF SNS_DRV EN                gadmora_drvbuf
Xmix     VA VB VSS VSS VDD VDD MIX                  sky130_fd_sc_hd__xnor2_1
Xgate    MIX EN VSS VSS VDD VDD VMIX                sky130_fd_sc_hd__and2_1
Cw_va      VA       VSS  30f
Cw_vab     VAB      VSS  20f
Cw_vb      VB       VSS  30f
Cw_vbb     VBB      VSS  20f
Cw_out     SNS_OUT  VSS  50f
Cw_com     SNS_COM  VSS  30f
Cw_drv     SNS_DRV  VSS  50f
Cw_outn    OUTN     VSS  20f
Cw_vcmi    VCMI     VSS  20f
Cw_ffa     FFA      VSS  20f
Cw_ffb     FFB      VSS  20f
Cw_vddi    VDDI     VSS  50f
Cw_ib_int  IB_INT   VSS  20f
Cw_ib_ca   IB_CA    VSS  20f
Cw_ib_cb   IB_CB    VSS  20f
Cw_ib_drv  IB_DRV   VSS  20f
Cw_mix     MIX      VSS  10f
.ends gadmora_vos

* supply, sensor and load as in the harness
VSUP     vsup  0     pwl(0 0 {tramp} {vdd})
RSUP     vsup  vdd   0.5
REN      vdd   en    10k
XDUT     vdd 0 en sns_drv sns_com sns_out vmix  gadmora_vos
CS1      sns_drv  sns_com  {c1}
CS2      sns_com  sns_out  {20p - c1}
VLOAD    vload 0     pwl(0 0 {tramp} {vdd})
XLOAD    vmix 0 0 vload vload vmix_buffered  sky130_fd_sc_hd__buf_1

.control
save v(vmix) v(xdut.va)
tran 2n $&tstop 0 20n
let vmix = v(vmix)
let va = v(xdut.va)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop.txt vmix va
.endc
.end
