bias startup
* ============================================================================
* bias_startup.sp          Bias start-up from a supply ramp and power-down
* ============================================================================
.csparam vddval={vdd}
.include $ROOT/spice/gadmora_bias.sp
* supply ramp 0 to VDD in 10 us, 10 ohm source
Vsup  sup   0     pwl(0 0 10u {vdd})
Rsup  sup   vdd   10
Von   vdd   vdda  0
Voff  vdd   vddb  0
* enable tied to VDD, disable tied to VSS
Ren   vdd   en    10k
Rdis  dis   0     10k
* bias on
Xon   vdda  0  en   ia  ca  cb  dr  gadmora_bias
Vma   ia    la    0
Vmb   ca    lb    0
Vmc   cb    lc    0
Vmd   dr    ld    0
XLa   la    la    0  0  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb   lb    lb    0  0  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLc   lc    lc    0  0  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLd   ld    ld    0  0  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bias off
Xoff  vddb  0  dis  ja  jb  jc  jd  gadmora_bias
Vna   ja    ka    0
Vnb   jb    kb    0
Vnc   jc    kc    0
Vnd   jd    kd    0
XKa   ka    ka    0  0  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKb   kb    kb    0  0  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKc   kc    kc    0  0  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKd   kd    kd    0  0  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.options reltol=1e-4
.control
tran 10n 60u 0 50n
meas tran fa AVG i(Vma) FROM=55u TO=60u
meas tran fb AVG i(Vmb) FROM=55u TO=60u
meas tran fc AVG i(Vmc) FROM=55u TO=60u
meas tran fd AVG i(Vmd) FROM=55u TO=60u
* settling error against the design values (2, 1, 1, 1 uA), so a bias that
* never starts has nothing to settle to and its measure fails
let ea = abs(i(Vma) - fa)/2u
let eb = abs(i(Vmb) - fb)/1u
let ec = abs(i(Vmc) - fc)/1u
let ed = abs(i(Vmd) - fd)/1u
meas tran ta WHEN ea=0.02 CROSS=LAST
meas tran tb WHEN eb=0.02 CROSS=LAST
meas tran tc WHEN ec=0.02 CROSS=LAST
meas tran td WHEN ed=0.02 CROSS=LAST
let settle_us = 1e6*max(max(ta, tb), max(tc, td))
let ib_int_ua = 1e6*fa
let ib_ca_ua = 1e6*fb
let ib_cb_ua = 1e6*fc
let ib_drv_ua = 1e6*fd
meas tran iavg AVG i(Von) FROM=55u TO=60u
let idd_ua = 1e6*iavg
meas tran oa MAX i(Vna) FROM=55u TO=60u
meas tran ob MAX i(Vnb) FROM=55u TO=60u
meas tran oc MAX i(Vnc) FROM=55u TO=60u
meas tran od MAX i(Vnd) FROM=55u TO=60u
let off_na = 1e9*max(max(oa, ob), max(oc, od))
echo "settle_us = $&settle_us"
echo "ib_int_ua = $&ib_int_ua"
echo "ib_ca_ua = $&ib_ca_ua"
echo "ib_cb_ua = $&ib_cb_ua"
echo "ib_drv_ua = $&ib_drv_ua"
echo "idd_ua = $&idd_ua"
echo "off_na = $&off_na"
.endc
.end
