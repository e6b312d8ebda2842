Gadmora refnet: switching level of comparator A, drive level X and K1
* ============================================================================
* refnet.sp                Levels and K1 of the ratio network
* ============================================================================
.include $ROOT/spice/gadmora_refnet.sp
.csparam vddval = {vdd}

* comparator drivers, about 40 ohm each
VSUP     vdd   0     {vdd}
VA       va0   0     {vdd}
VAB      vab0  0     0
VB       vb0   0     0
VBB      vbb0  0     {vdd}
RA       va0   va    40
RAB      vab0  vab   40
RB       vb0   vb    40
RBB      vbb0  vbb   40

* integrator output and virtual ground
VOUT     outp  0     {vdd/2}
VCOM     com   0     {vdd/2}

XREF     vdd 0 va vab vbb outp com dref ap an vcmi outp bp bn vdd com com  gadmora_refnet

* the same network switching at 50 kHz, for the ripple of its reference nodes
VSA      sa0   0     pulse(0 {vdd} 2u 2n 2n 10u 20u)
VSAB     sab0  0     pulse({vdd} 0 2u 2n 2n 10u 20u)
VSB      sb0   0     pulse(0 {vdd} 6u 2n 2n 10u 20u)
VSBB     sbb0  0     pulse({vdd} 0 6u 2n 2n 10u 20u)
RSA      sa0   sa    40
RSAB     sab0  sab   40
RSB      sb0   sb    40
RSBB     sbb0  sbb   40
XSW      vdd 0 sa sab sbb outp com sdref sap san svcmi outp sbp sbn vdd com com  gadmora_refnet

.control
* A high, B low: A's lower switching level
dc vout 0.2 1.6 0.5m
meas dc out_low when v(ap)=v(an)
set out_low = $&out_low
op
let level = v(dref)
set drive_high = $&level
let level = v(vcmi)
set vcmi_level = $&level

* A low, B high: A's upper switching level
alter va dc = 0
alter vab dc = $&vddval
alter vb dc = $&vddval
alter vbb dc = 0
dc vout 0.2 1.6 0.5m
meas dc out_high when v(ap)=v(an)
set out_high = $&out_high
op
let level = v(dref)
set drive_low = $&level

* ramp drive X, loaded by R7 into the virtual ground
op
let level = v(xref.x)
set x_low = $&level
alter va dc = $&vddval
alter vab dc = 0
op
let level = v(xref.x)
set x_high = $&level
let x_mv = 1e3*($x_high - $x_low)/2
echo "x_mv = $&x_mv"

* ripple over the last loop period of a 200 us run
tran 20n 200u
meas tran vcmi_pp pp v(svcmi) from=180u to=200u
meas tran vcmr_pp pp v(xsw.vcmr) from=180u to=200u
let vcmi_ripple_uv = 1e6*vcmi_pp
let vcmr_ripple_uv = 1e6*vcmr_pp
echo "vcmi_ripple_uv = $&vcmi_ripple_uv"
echo "vcmr_ripple_uv = $&vcmr_ripple_uv"

let vtha_mv = 1e3*($out_high - $out_low)/2
let vd_mv = 1e3*($drive_high - $drive_low)/2
let k1 = vtha_mv/vd_mv
let vtha_per_vdd = vtha_mv/1e3/vddval
let vcmi_offset_mv = 1e3*($vcmi_level - vddval/2)
echo "vtha_mv = $&vtha_mv"
echo "vd_mv = $&vd_mv"
echo "k1 = $&k1"
echo "vtha_per_vdd = $&vtha_per_vdd"
echo "vcmi_offset_mv = $&vcmi_offset_mv"
.endc
.end
