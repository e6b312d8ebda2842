drvbuf step
* ============================================================================
* drvbuf_step.sp           Sensor-drive buffer step settling and offset
* ============================================================================
.csparam c1val={c1}
.csparam vddval={vdd}
.include $ROOT/spice/gadmora_drvbuf.sp
* supplies
Vdd   vdd   0     {vdd}
Vblk  vdd   vddb  0
Ib    vdd   ib    1u
Vcm   cm    0     {vdd/2}
* divider source: VDD/2 -/+ 40 mV, 5 ns edges
Vsrc  src   0     pulse({vdd/2-0.04} {vdd/2+0.04} 2u 5n 5n 2u 10u)
XRs   src   in    0    sky130_fd_pr__res_high_po w=0.35 l=47
* device under test
Xbuf  vddb  0     ib   in   out  gadmora_drvbuf
* loads: sensor C1 to integrator virtual ground, wiring, comparator gate
C1    out   sns   {c1}
Rsns  sns   cm    100
Cpar  out   0     1p
XMcmp 0     out   0    0    sky130_fd_pr__nfet_01v8  w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.options reltol=1e-5 abstol=1e-13 vntol=1e-8
.control
tran 0.2n 6u 0 1n
meas tran fin_hi AVG v(out) FROM=3.9u TO=3.99u
meas tran fin_lo AVG v(out) FROM=5.9u TO=5.99u
meas tran in_lo  AVG v(in)  FROM=5.9u TO=5.99u
meas tran in_hi  AVG v(in)  FROM=3.9u TO=3.99u
let e_hi = abs(v(out) - fin_hi)
let e_lo = abs(v(out) - fin_lo)
meas tran t_hi WHEN e_hi=80e-6 CROSS=LAST FROM=2u TO=3.99u
meas tran t_lo WHEN e_lo=80e-6 CROSS=LAST FROM=4u TO=5.99u
let settle_ns = 1e9*max(t_hi - 2e-6, t_lo - 4e-6)
let offset_mv = 1e3*(fin_lo - in_lo)
meas tran iavg AVG i(Vblk) FROM=5.5u TO=5.99u
let idd_ua = 1e6*iavg
let rise_ns = 1e9*(t_hi - 2e-6)
let fall_ns = 1e9*(t_lo - 4e-6)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "settle_ns = $&settle_ns"
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
let gain_error_pct = 100*(1 - (fin_hi - fin_lo)/(in_hi - in_lo))
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
