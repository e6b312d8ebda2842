comparator A delay bench
* ============================================================================
* compa_delay.sp           Comparator A delay, overdrive recovery, edges
* ============================================================================
* INN sits at {cm} of the supply behind the 345 kOhm of the AN divider (RNT || RNB || R3). INP
* ramps at 0.6 of the 43 mV/us that OUTP makes at C1 = 5 pF, scaled with the
* supply, through R1 || R2 and CL1 + CL2: up through INN, a 5 us hold at
* +0.3 V, down, a 5 us hold at -0.3 V, up again. Three copies run on {vdd},
* 1.62 V and 1.98 V; a fourth holds INP at VDD/2 -0.45 V, then +0.45 V.
* IB comes from the bias cell, so it follows the corner.
.include $ROOT/spice/gadmora_compa.sp
.include $ROOT/spice/gadmora_bias.sp
.csparam vddval={vdd}
* ramp_slope is INP's slope at 1.8 V (V/s), 0.6 of the 43 mV/us that OUTP makes at C1 = 5 pF; the model bench
* sets it to the slopes of the loop at other C1
.param ramp_slope=26e3
.param span=0.03 tedge=20n tramp={2*span/(ramp_slope*1.62/1.8)}
.param ta=1u tb={ta+tramp} tc={tb+tedge+5u} td={tc+tedge} te={td+tramp}
.param tf={te+tedge+5u} tg={tf+tedge} th={tg+tramp}
.csparam win1={ta} win2={td+0.3u} win3={tg+0.3u}
* the run ends 1 us after the last ramp, at 21 us or later (slow ramps of the model bench)
.csparam tstop={max(21u, th+1u)}

.subckt rig vs=1.8
Vsup   vdd   0    {vs}
Vdut   vdd   vddut 0
Xbias  vdd 0 vdd 0 ib 0 0 gadmora_bias
Vinn   inns  0    {cm*vs}
Rinn   inns  inn  345k
Vinp   inps  0    pwl(0 {-span*vs/1.62} {ta} {-span*vs/1.62} {tb} {span*vs/1.62} {tb+tedge} 0.3 {tc} 0.3
+                     {td} {span*vs/1.62} {te} {-span*vs/1.62} {te+tedge} -0.3 {tf} -0.3 {tg} {-span*vs/1.62}
+                     {th} {span*vs/1.62})
Einp   src   0    vol='v(inps)+v(inns)'
Rinp   src   inp  240k
Cinp   src   inp  2.28p
Xdut   vddut 0 ib inp inn out outb vddut gadmora_compa
* next stage: dividers to VDD/2, lead network to the source node, wiring
Vhout  hout  0  {vs/2}
Vhoutb houtb 0  {vs/2}
Vlead  srcm  src  0
XRout  out  hout  0 sky130_fd_pr__res_high_po w=1 l=683
Rdiv   out  hout  2.15meg
XRlead out  srcm  0 sky130_fd_pr__res_high_po w=0.35 l=1310
XClead srcm out   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRoutb outb houtb 0 sky130_fd_pr__res_high_po w=1 l=683
Cout   out  0  20f
Coutb  outb 0  10f
.ends rig

.subckt railrig vs=1.8
Vsup   vdd   0    {vs}
Vdut   vdd   vddut 0
Xbias  vdd 0 vdd 0 ib 0 0 gadmora_bias
Vinn   inn   0    {vs/2}
Vinp   inps  0    pwl(0 {vs/2-0.45} 10.5u {vs/2-0.45} 10.52u {vs/2+0.45})
Rinp   inps  inp  240k
Cinp   inps  inp  2.28p
Xdut   vddut 0 ib inp inn out outb vddut gadmora_compa
Vhout  hout  0  {vs/2}
Vhoutb houtb 0  {vs/2}
XRout  out  hout  0 sky130_fd_pr__res_high_po w=1 l=683
Rdiv   out  hout  2.15meg
XRlead out  inps  0 sky130_fd_pr__res_high_po w=0.35 l=1310
XClead inps out   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRoutb outb houtb 0 sky130_fd_pr__res_high_po w=1 l=683
Cout   out  0  20f
Coutb  outb 0  10f
.ends railrig

Xc  rig vs={vdd}
Xlo rig vs=1.62
Xhi rig vs=1.98
Xr  railrig vs={vdd}

.control
set num_threads=1
tran 0.1n $&tstop 0 0.5n
let half = vddval/2
* delays at the three crossings of each copy, each looked for after the
* step that precedes it, where the pair's kickback can cross INN
meas tran tc1 when v(xc.inp)=v(xc.inn) rise=1 td=$&win1
meas tran tc2 when v(xc.inp)=v(xc.inn) fall=1 td=$&win2
meas tran tc3 when v(xc.inp)=v(xc.inn) rise=1 td=$&win3
meas tran to1 when v(xc.out)=$&half rise=1 td=$&win1
meas tran to2 when v(xc.out)=$&half fall=1 td=$&win2
meas tran to3 when v(xc.out)=$&half rise=1 td=$&win3
meas tran tl1 when v(xlo.inp)=v(xlo.inn) rise=1 td=$&win1
meas tran tl2 when v(xlo.inp)=v(xlo.inn) fall=1 td=$&win2
meas tran tl3 when v(xlo.inp)=v(xlo.inn) rise=1 td=$&win3
meas tran ol1 when v(xlo.out)=0.81 rise=1 td=$&win1
meas tran ol2 when v(xlo.out)=0.81 fall=1 td=$&win2
meas tran ol3 when v(xlo.out)=0.81 rise=1 td=$&win3
meas tran th1 when v(xhi.inp)=v(xhi.inn) rise=1 td=$&win1
meas tran th2 when v(xhi.inp)=v(xhi.inn) fall=1 td=$&win2
meas tran th3 when v(xhi.inp)=v(xhi.inn) rise=1 td=$&win3
meas tran oh1 when v(xhi.out)=0.99 rise=1 td=$&win1
meas tran oh2 when v(xhi.out)=0.99 fall=1 td=$&win2
meas tran oh3 when v(xhi.out)=0.99 rise=1 td=$&win3
let dr = (to1-tc1)*1e9
let df = (to2-tc2)*1e9
let dr2 = (to3-tc3)*1e9
let delay_ns = max(max(dr,df),dr2)
let delay_lo_ns = max(max(ol1-tl1,ol2-tl2),ol3-tl3)*1e9
let delay_hi_ns = max(max(oh1-th1,oh2-th2),oh3-th3)*1e9
let delay_shift_ns = abs(delay_hi_ns-delay_lo_ns)
* edges of OUT over the whole run
let hc = v(xc.out) gt half
let hl = v(xlo.out) gt 0.81
let hh = v(xhi.out) gt 0.99
let hr = v(xr.out) gt half
let n = length(hc)
let ec = abs(hc[1,n-1]-hc[0,n-2])
let el = abs(hl[1,n-1]-hl[0,n-2])
let eh = abs(hh[1,n-1]-hh[0,n-2])
let er = abs(hr[1,n-1]-hr[0,n-2])
let edges = mean(ec)*length(ec)
let edges_lo = mean(el)*length(el)
let edges_hi = mean(eh)*length(eh)
let edges_rail = mean(er)*length(er)
let crossings = 3
* rails with INP at VDD/2 -0.45 V, then +0.45 V
meas tran vrl find v(xr.out) at=10.4u
meas tran vrh find v(xr.out) at=20.9u
let rail_ok = (vrl lt 0.1*vddval)*(vrh gt 0.9*vddval)*(abs(edges_rail-1) lt 0.5)
* static current of the comparator alone, less the load currents
let ic = i(v.xc.vdut) - (i(v.xc.vhout) gt 0)*i(v.xc.vhout) - (i(v.xc.vhoutb) gt 0)*i(v.xc.vhoutb) - (i(v.xc.vlead) gt 0)*i(v.xc.vlead)
meas tran idd_high avg ic from=4u  to=6u
meas tran idd_low  avg ic from=11u to=13u
let idd_ua = max(idd_low,idd_high)*1e6
echo "delay_rise_ns = $&dr"
echo "delay_fall_ns = $&df"
echo "delay_rise_after_hold_ns = $&dr2"
echo "delay_ns = $&delay_ns"
echo "delay_lo_ns = $&delay_lo_ns"
echo "delay_hi_ns = $&delay_hi_ns"
echo "delay_shift_ns = $&delay_shift_ns"
echo "idd_ua = $&idd_ua"
echo "crossings = $&crossings"
echo "edges = $&edges"
echo "edges_lo = $&edges_lo"
echo "edges_hi = $&edges_hi"
echo "edges_rail = $&edges_rail"
echo "rail_ok = $&rail_ok"
* kickback on INP at each decision, against its source node
let kick = abs(v(xc.inp)-v(xc.src))
let a1 = tc1-200n
let b1 = tc1+200n
meas tran k1 max kick from=$&a1 to=$&b1
let a2 = tc2-200n
let b2 = tc2+200n
meas tran k2 max kick from=$&a2 to=$&b2
let a3 = tc3-200n
let b3 = tc3+200n
meas tran k3 max kick from=$&a3 to=$&b3
let kick_mv = max(max(k1,k2),k3)*1e3
echo "kick_mv = $&kick_mv"
.endc
.end
