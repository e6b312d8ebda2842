* ============================================================================
* gadmora.sp               Differential capacitance-to-time converter, top cell
* ============================================================================

.subckt gadmora VDD VSS EN SNS_DRV SNS_COM SNS_OUT VMIX

* bias
Xbias    VDD VSS EN IB_INT IB_CA IB_CB IB_DRV       gadmora_bias

* integrator supply, cut with EN low
* The lvt output stages leak 2.3 uA at ff_hot with VDD across them, more than
* the power-down row allows, so the core's supply is switched. 9 Ohm carries
* the integrator's 63 to 165 uA with 0.6 to 1.2 mV of drop.
XMeni    ENB  EN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ logic gate, no static current
XMenp    ENB  EN   VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ logic gate, no static current
XMhint   VDDI ENB  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=480  l=0.15 nf=48 ad=69.6 as=71.05 pd=571.4 ps=584.0  $ 9 Ohm at ss, 1.62 V, -20 C; high Vt leaks 3 nA at ff_hot

* integrator, SNS_COM is its virtual ground
Xint     VDDI VSS IB_INT VCMI SNS_COM SNS_OUT OUTN CMS CMS FFA FFB  gadmora_int

* comparators
Xcompa   VDD VSS IB_CA AP AN VA VAB EN                 gadmora_compa
Xcompb   VDD VSS IB_CB BP BN VB VBB EN                 gadmora_compb

* ratio network and sensor drive
Xref     VDD VSS VA VAB VBB SNS_OUT SNS_COM DREF AP AN VCMI SNS_DRV BP BN EN FFA FFB  gadmora_refnet
Xdrv     VDD VSS IB_DRV DREF SNS_DRV EN                gadmora_drvbuf

* mixer, held low while EN is low
Xmix     VA VB VSS VSS VDD VDD MIX                  sky130_fd_sc_hd__xnor2_1
Xgate    MIX EN VSS VSS VDD VDD VMIX                sky130_fd_sc_hd__and2_1

* estimated wire loads
Cw_va      VA       VSS  30f   $ estimated wire load
Cw_vab     VAB      VSS  20f   $ estimated wire load
Cw_vb      VB       VSS  30f   $ estimated wire load
Cw_vbb     VBB      VSS  20f   $ estimated wire load
Cw_out     SNS_OUT  VSS  50f   $ estimated wire load
Cw_com     SNS_COM  VSS  30f   $ estimated wire load
Cw_drv     SNS_DRV  VSS  50f   $ estimated wire load
Cw_outn    OUTN     VSS  20f   $ estimated wire load
Cw_vcmi    VCMI     VSS  20f   $ estimated wire load
Cw_ffa     FFA      VSS  20f   $ estimated wire load
Cw_ffb     FFB      VSS  20f   $ estimated wire load
Cw_vddi    VDDI     VSS  50f   $ estimated wire load
Cw_ib_int  IB_INT   VSS  20f   $ estimated wire load
Cw_ib_ca   IB_CA    VSS  20f   $ estimated wire load
Cw_ib_cb   IB_CB    VSS  20f   $ estimated wire load
Cw_ib_drv  IB_DRV   VSS  20f   $ estimated wire load
Cw_mix     MIX      VSS  10f   $ estimated wire load

.ends gadmora
