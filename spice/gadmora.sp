* ============================================================================
* gadmora.sp               Differential capacitance-to-time converter, top cell
* ============================================================================

.subckt gadmora VDD VSS EN SNS_DRV SNS_COM SNS_OUT VMIX

* bias
Xbias    VDD VSS EN IB_INT IB_CA IB_CB IB_DRV       gadmora_bias

* integrator, SNS_COM is its virtual ground
Xint     VDD VSS IB_INT VCMI SNS_COM SNS_OUT OUTN CMS CMS  gadmora_int

* comparators
Xcompa   VDD VSS IB_CA AP AN VA VAB                 gadmora_compa
Xcompb   VDD VSS IB_CB BP BN VB VBB                 gadmora_compb

* ratio network and sensor drive
Xref     VDD VSS VA VAB VBB SNS_OUT SNS_COM DREF AP AN VCMI SNS_DRV BP BN  gadmora_refnet
Xdrv     VDD VSS IB_DRV DREF SNS_DRV                gadmora_drvbuf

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
Cw_ib_int  IB_INT   VSS  20f   $ estimated wire load
Cw_ib_ca   IB_CA    VSS  20f   $ estimated wire load
Cw_ib_cb   IB_CB    VSS  20f   $ estimated wire load
Cw_ib_drv  IB_DRV   VSS  20f   $ estimated wire load
Cw_mix     MIX      VSS  10f   $ estimated wire load

.ends gadmora
