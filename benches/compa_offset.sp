comparator A offset bench
* ============================================================================
* compa_offset.sp          Comparator A switching point at {cm} of VDD
* ============================================================================
* INP ramps at 16 mV/us from INN - 80 mV to INN + 80 mV and back, through the
* R1/R2 source network; INN sits at {cm} of the supply behind 345 kOhm (RNT || RNB || R3).
* offset_mv is the mean of the rising and falling switching points, so the
* ramp over the delay cancels.
.include $ROOT/spice/gadmora_compa.sp
.include $ROOT/spice/gadmora_bias.sp
.csparam vddval={vdd}
.param vinn={cm*vdd} span=0.08 tramp=10u

Vsup   vdd   0    {vdd}
* IB from the bias cell, as in the converter
Xbias  vdd 0 vdd 0 ib 0 0 gadmora_bias
Vinn   inns  0    {vinn}
Rinn   inns  inn  345k
Vinp   inps  0    pwl(0 {vinn-span} 0.5u {vinn-span} {0.5u+tramp} {vinn+span} {1u+tramp} {vinn+span}
+                     {1u+2*tramp} {vinn-span})
Rinp   inps  inp  240k
Cinp   inps  inp  2.28p
Xdut   vdd 0 ib inp inn out outb vdd gadmora_compa

* next stage
Vhout  hout  0  {vdd/2}
Vhoutb houtb 0  {vdd/2}
XRout  out  hout  0 sky130_fd_pr__res_high_po w=1 l=683
Rdiv   out  hout  2.15meg
XRlead out  inps  0 sky130_fd_pr__res_high_po w=0.35 l=1310
XClead inps out   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRoutb outb houtb 0 sky130_fd_pr__res_high_po w=1 l=683
Cout   out  0  20f
Coutb  outb 0  10f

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
