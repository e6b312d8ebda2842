comparator B offset bench
* ============================================================================
* compb_offset.sp          Comparator B switching point on a slow ramp
* ============================================================================
* INP ramps at 5 mV/us from -25 mV to +25 mV about INN = VCM through
* 1 kOhm; INN through 200 Ohm. offset_mv is INP - INN where OUT rises
* through VDD/2, less the ramp over the delay (below 0.1 mV).
.include $ROOT/spice/gadmora_compb.sp
.csparam vddval={vdd}
.param vcm={vdd/2}

Vsup   vdd   0    {vdd}
Ibias  vdd   ib   1u
Vinn   inns  0    {vcm}
Rinn   inns  inn  200
Vinp   inps  0    pwl(0 {vcm-0.025} 0.5u {vcm-0.025} 10.5u {vcm+0.025})
Rinp   inps  inp  1k
Xdut   vdd 0 ib inp inn out outb gadmora_compb
* next stage
Vhout  hout  0  {vdd/2}
Vhoutb houtb 0  {vdd/2}
XRout  out  hout  0 sky130_fd_pr__res_high_po w=0.35 l=546
XRoutb outb houtb 0 sky130_fd_pr__res_high_po w=0.35 l=546
Cout   out  0  20f
Coutb  outb 0  20f

.control
set num_threads=1
tran 1n 10.6u 0 5n
let half = vddval/2
meas tran tsw when v(out)=$&half rise=1
meas tran vsw find v(inps) at=tsw
let offset_mv = (vsw - vddval/2)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
