comparator B noise bench
* ============================================================================
* compb_noise.sp           Comparator B edges per crossing with input noise
* ============================================================================
* INP is a 43 mV/us triangle of +-80 mV about INN = VCM + 40 mV with 0.5 mV
* rms seeded Gaussian noise in 5 ns steps, both through 1 kOhm. Six crossings,
* 3.72 us apart; every OUT edge within 1.5 us of a crossing is counted.
* Two noise-free copies check the decay of the dynamic hysteresis: the same
* triangle (falling crossing 3.72 us after a rising one), and a ramp whose
* falling crossing comes 20 us after the rising one. late_shift_ns is the
* difference of the two falling delays. Each copy has its own bias cell.
.include $ROOT/spice/gadmora_compb.sp
.include $ROOT/spice/gadmora_bias.sp
.csparam vddval={vdd}
.param slope=43e3 span=0.08 tstart=1u tramp={2*span/slope}
.param vref={vdd/2+0.04}

Vsup  vdd  0    {vdd}
Xbias  vdd 0 vdd 0 0 ib 0 gadmora_bias
Vinn  inns 0    {vref}
Rinn  inns inn  1k
Vinp  ramp 0    pwl(0 {vref-span} {tstart} {vref-span} {tstart+tramp} {vref+span} {tstart+2*tramp} {vref-span}
+                   {tstart+3*tramp} {vref+span} {tstart+4*tramp} {vref-span} {tstart+5*tramp} {vref+span}
+                   {tstart+6*tramp} {vref-span})
Vnoise inps ramp dc 0 trrandom(2 5n 0 0.5m 0)
Rinp  inps inp  1k
Xdut  vdd 0 ib inp inn out outb vdd gadmora_compb
* next stage: 500 kOhm to VDD/2 and wiring
Vhout  hout  0  {vdd/2}
Vhoutb houtb 0  {vdd/2}
XRout  out  hout  0 sky130_fd_pr__res_high_po w=0.35 l=546
XRoutb outb houtb 0 sky130_fd_pr__res_high_po w=0.35 l=546
Cout   out  0  20f
Coutb  outb 0  20f

* noise-free copies
Vtri   tri   0    pwl(0 {vref-span} {tstart} {vref-span} {tstart+tramp} {vref+span} {tstart+2*tramp} {vref-span})
Rtri   tri   inpx 1k
Xbiasx vdd 0 vdd 0 0 ibx 0 gadmora_bias
Xdutx  vdd 0 ibx inpx inn outx outbx vdd gadmora_compb
XRoutx outx  hout  0 sky130_fd_pr__res_high_po w=0.35 l=546
XRoutbx outbx houtb 0 sky130_fd_pr__res_high_po w=0.35 l=546
Coutx  outx  0  20f
Coutbx outbx 0  20f
Vlate  late  0    pwl(0 {vref-span} {tstart} {vref-span} {tstart+tramp} {vref+span} {tstart+20u} {vref+span}
+                     {tstart+tramp+20u} {vref-span})
Rlate  late  inpy 1k
Xbiasy vdd 0 vdd 0 0 iby 0 gadmora_bias
Xduty  vdd 0 iby inpy inn outy outby vdd gadmora_compb
XRouty outy  hout  0 sky130_fd_pr__res_high_po w=0.35 l=546
XRoutby outby houtb 0 sky130_fd_pr__res_high_po w=0.35 l=546
Couty  outy  0  20f
Coutby outby 0  20f

.control
set num_threads=1
tran 0.1n 23.6u 0 0.5n
let half = vddval/2
let high = v(out) gt half
let n = length(high)
let before = high[0,n-2]
let after = high[1,n-1]
let tafter = time[1,n-1]
let edge = abs(after-before)
let edges_total = mean(edge)*length(edge)
let tramp = 2*0.08/43e3
let edges_per_crossing_max = 0
let crossings = 0
let counted = 0
let k = 0
while k < 6
  let tk = 1u + (k+0.5)*tramp
  let inside = (tafter gt (tk-1.5u)) * (tafter lt (tk+1.5u))
  let count = mean(edge*inside)*length(edge)
  echo "edges_at_crossing_$&k = $&count"
  if count > edges_per_crossing_max
    let edges_per_crossing_max = count
  end
  let counted = counted + count
  let crossings = crossings + 1
  let k = k + 1
end
let edges_outside = edges_total - counted
echo "crossings = $&crossings"
echo "edges_per_crossing_max = $&edges_per_crossing_max"
echo "edges_outside = $&edges_outside"
* decay of the dynamic hysteresis
meas tran txi when v(inpx)=v(inn) fall=1
meas tran txo when v(outx)=$&half fall=1
meas tran tyi when v(inpy)=v(inn) fall=1
meas tran tyo when v(outy)=$&half fall=1
let late_shift_ns = abs((txo-txi)-(tyo-tyi))*1e9
let hysteresis_decay_ok = late_shift_ns lt 1
echo "late_shift_ns = $&late_shift_ns"
echo "hysteresis_decay_ok = $&hysteresis_decay_ok"
.endc
.end
