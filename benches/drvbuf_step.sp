drvbuf step
* ============================================================================
* drvbuf_step.sp           Sensor-drive settling from the reference network
* ============================================================================
.csparam c1val={c1}
* cpar: sensor parasitic from SNS_DRV to ground, the specified 10 pF for
* the row; wave = 1 also writes SNS_DRV over the run into drvstep.txt for
* the model bench
.param cpar=10p
.param wave=0
.csparam waveval={wave}
.csparam vddval={vdd}
.include $ROOT/spice/gadmora_refnet.sp
.include $ROOT/spice/gadmora_drvbuf.sp
.include $ROOT/spice/gadmora_bias.sp

* supplies, each block on its own meter
Vdd    vdd   0      {vdd}
Vbuf   vdd   vddb   0
Vref   vdd   vddr   0
Ren    vdd   en     10k
* the bias cell gives IB_DRV; its other outputs into diode loads as the
* blocks take them
Xbias  vdd   0      en   ibi  ibca  ibcb  ib   gadmora_bias
XLi    ibi   ibi    0    0    sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLa    ibca  ibca   0    0    sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb    ibcb  ibcb   0    0    sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vcm    cm    0      {vdd/2}

* comparator outputs: rail edges of 2 ns through the inverters' 150 ohm
VA     va0   0      pulse(0 {vdd} 2u 2n 2n 2u 4u)
VAB    vab0  0      pulse({vdd} 0 2u 2n 2n 2u 4u)
VBB    vbb0  0      {vdd}
RA     va0   va     150
RAB    vab0  vab    150
RBB    vbb0  vbb    150

* integrator output and virtual ground
Vout   outp  0      {vdd/2}
Rcom   com   sns    100

* reference network and buffer under test
Xref   vddr  0      va   vab  vbb  outp  com  dref  ap  an  vcmi  out  bp  bn vddr  cm  cm  gadmora_refnet
Xbuf   vddb  0      ib   dref  out vddb  gadmora_drvbuf

* loads: sensor C1 to the virtual ground, plate parasitic, comparator gate
C1     out   sns    {c1}
Rsns   sns   cm     100
Cpar   out   0      {cpar}
XMcmp  0     out    0    0    sky130_fd_pr__nfet_01v8  w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.options reltol=1e-5 abstol=1e-13 vntol=1e-8
.control
save v(out) v(dref) i(Vbuf) i(Vref) i(VA) i(VAB) i(VBB) v(va0) v(vab0) v(vbb0)
tran 0.2n 6u 0 1n
if waveval > 0.5
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  let drv = v(out)
  wrdata drvstep.txt drv
end

* final levels of each half period
meas tran fin_hi AVG v(out)  FROM=3.9u TO=3.99u
meas tran fin_lo AVG v(out)  FROM=5.9u TO=5.99u
meas tran in_hi  AVG v(dref) FROM=3.9u TO=3.99u
meas tran in_lo  AVG v(dref) FROM=5.9u TO=5.99u

* last exit from a band of 0.1% of the step
let band = 1e-3*(fin_hi - fin_lo)
let e_hi = abs(v(out) - fin_hi)/band
let e_lo = abs(v(out) - fin_lo)/band
meas tran t_hi WHEN e_hi=1 CROSS=LAST FROM=2u TO=3.99u
meas tran t_lo WHEN e_lo=1 CROSS=LAST FROM=4u TO=5.99u
let rise_ns = 1e9*(t_hi - 2e-6)
let fall_ns = 1e9*(t_lo - 4e-6)
let settle_ns = max(rise_ns, fall_ns)

* reference tap alone
let d_hi = abs(v(dref) - in_hi)/band
let d_lo = abs(v(dref) - in_lo)/band
meas tran td_hi WHEN d_hi=1 CROSS=LAST FROM=2u TO=3.99u
meas tran td_lo WHEN d_lo=1 CROSS=LAST FROM=4u TO=5.99u
let dref_settle_ns = 1e9*max(td_hi - 2e-6, td_lo - 4e-6)

* levels and supply currents over one whole period
let step_mv = 1e3*(fin_hi - fin_lo)
let offset_mv = 1e3*(fin_lo - in_lo)
let gain_error_pct = 100*(1 - (fin_hi - fin_lo)/(in_hi - in_lo))
let pref = vddval*i(Vref) - v(va0)*i(VA) - v(vab0)*i(VAB) - v(vbb0)*i(VBB)
meas tran ibuf AVG i(Vbuf) FROM=2u TO=6u
meas tran pref_avg AVG pref FROM=2u TO=6u
let idd_ua = 1e6*ibuf
let refnet_ua = 1e6*pref_avg/vddval

echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "settle_ns = $&settle_ns"
echo "dref_settle_ns = $&dref_settle_ns"
echo "step_mv = $&step_mv"
echo "offset_mv = $&offset_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "idd_ua = $&idd_ua"
echo "refnet_ua = $&refnet_ua"

* SNS_DRV against OUTP at DC, in the state before the first edge: comparator
* B's network (three 300k lines from OUTP) loads the buffer's output, whose
* resistance passes that share of OUTP's swing to SNS_DRV
let vo_hi = vddval/2 + 0.2
let vo_lo = vddval/2 - 0.2
set vo_hi = "$&vo_hi"
set vo_lo = "$&vo_lo"
alter Vout dc = $vo_hi
op
let drv_hi = v(out)
set drv_hi = "$&drv_hi"
alter Vout dc = $vo_lo
op
let drv_from_outp = ($drv_hi - v(out))/0.4
echo "drv_from_outp = $&drv_from_outp"
.endc
.end
