* ============================================================================
* harness.sp               Sensor, supply and load around the converter
* ============================================================================
* Included by the loop benches, which set {c1}, {tramp} and {cpar}.
.include $ROOT/spice/gadmora.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply through its source resistance
VSUP     vsup  0     pwl(0 0 {tramp} {vdd})
RSUP     vsup  vdd   0.5
REN      vdd   en    10k

* converter
XDUT     vdd 0 en sns_drv sns_com sns_out vmix  gadmora

* sensor and its parasitics
CS1      sns_drv  sns_com  {c1}
CS2      sns_com  sns_out  {20p - c1}
.param cpar_drv = {cpar}
.param cpar_com = {cpar}
.param cpar_out = {cpar}
CP_DRV   sns_drv  0        {cpar_drv}
CP_COM   sns_com  0        {cpar_com}
CP_OUT   sns_out  0        {cpar_out}

* load on VMIX, a kit buffer input on a supply of its own
VLOAD    vload 0     pwl(0 0 {tramp} {vdd})
XLOAD    vmix 0 0 vload vload vmix_buffered  sky130_fd_sc_hd__buf_1
