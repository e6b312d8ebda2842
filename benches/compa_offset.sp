comparator A offset bench
* ============================================================================
* compa_offset.sp          Comparator A switching point on a slow ramp
* ============================================================================
* INP ramps at 4 mV/us from -20 mV to +20 mV about INN = VCM through 300 kOhm
* and 4 pF; INN through 25 kOhm. offset_mv is INP - INN where OUT rises
* through VDD/2, less the ramp over the delay (below 0.1 mV).
.include $ROOT/spice/gadmora_compa.sp
.csparam vddval={vdd}
.param vcm={vdd/2}

Vsup   vdd   0    {vdd}
Ibias  vdd   ib   1u
Vinn   inns  0    {vcm}
Rinn   inns  inn  25k
Vinp   inps  0    pwl(0 {vcm-0.02} 0.5u {vcm-0.02} 10.5u {vcm+0.02})
Rinp   inps  inp  300k
Cinp   inps  inp  4p
Xdut   vdd 0 ib inp inn out outb gadmora_compa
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
tran 1n 10.6u 0 5n
let half = vddval/2
meas tran tsw when v(out)=$&half rise=1
meas tran vsw find v(inps) at=tsw
let offset_mv = (vsw - vddval/2)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
