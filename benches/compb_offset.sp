comparator B offset bench
* ============================================================================
* compb_offset.sp          Comparator B switching point at {cm} of VDD
* ============================================================================
* INP ramps at 16 mV/us from INN - 80 mV to INN + 80 mV and back, through the
* 1 kOhm; INN sits at {cm} of the supply behind 200 Ohm.
* offset_mv is the mean of the rising and falling switching points, so the
* ramp over the delay cancels.
.include $ROOT/spice/gadmora_compb.sp
.include $ROOT/spice/gadmora_bias.sp
.csparam vddval={vdd}
.param vinn={cm*vdd} span=0.08 tramp=10u

Vsup   vdd   0    {vdd}
* IB from the bias cell, as in the converter
Xbias  vdd 0 vdd 0 0 ib 0 gadmora_bias
Vinn   inns  0    {vinn}
Rinn   inns  inn  200
Vinp   inps  0    pwl(0 {vinn-span} 0.5u {vinn-span} {0.5u+tramp} {vinn+span} {1u+tramp} {vinn+span}
+                     {1u+2*tramp} {vinn-span})
Rinp   inps  inp  1k
Xdut   vdd 0 ib inp inn out outb vdd gadmora_compb

* next stage
Vhout  hout  0  {vdd/2}
Vhoutb houtb 0  {vdd/2}
XRout  out  hout  0 sky130_fd_pr__res_high_po w=0.35 l=546
XRoutb outb houtb 0 sky130_fd_pr__res_high_po w=0.35 l=546
Cout   out  0  20f
Coutb  outb 0  20f

.control
set num_threads=1
tran 1n 21.2u 0 5n
let half = vddval/2
meas tran trise when v(out)=$&half rise=1
meas tran tfall when v(out)=$&half fall=1
meas tran vrise find v(inps) at=trise
meas tran vfall find v(inps) at=tfall
meas tran vref  find v(inns) at=trise
let offset_mv = ((vrise+vfall)/2 - vref)*1e3
let hysteresis_mv = (vrise-vfall)*1e3
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
