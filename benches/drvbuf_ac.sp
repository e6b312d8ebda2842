drvbuf ac
* ============================================================================
* drvbuf_ac.sp             Sensor-drive buffer follower loop phase margin
* ============================================================================
* The buffer is loaded as in the converter: C1 into SNS_COM, which the
* integrator holds at its common mode, comparator B's network from the
* reference network with both comparators' gates, the top cell's wire load
* and cpar from SNS_DRV to ground. Its current comes from the bias cell.
.param vddp={vdd}
.param c1=5e-12
.param cpar=0
.csparam cval={c1}
.csparam cparval={cpar}
.include $ROOT/spice/gadmora_drvbuf.sp
.include $ROOT/spice/gadmora_refnet.sp
.include $ROOT/spice/gadmora_compa.sp
.include $ROOT/spice/gadmora_compb.sp
.include $ROOT/spice/gadmora_bias.sp

* supply, common mode and the bias cell
Vsup  vdd   0     {vddp}
Vmid  vmid  0     {vddp/2}
Ren   vdd   en    10k
Xbias vdd   0     en    ibi   ibca  ibcb  ibd   gadmora_bias
* IB_INT into a diode load, as the integrator's bias input takes it
XLi   ibi   ibi   0     0     sky130_fd_pr__nfet_01v8 w=1.8 l=2 nf=2 ad=0.522 as=0.522 pd=4.18 ps=4.18

* loop opened at the buffer input: DREF from the reference network in series
* with the unit AC drive
Vin   in    dref  dc 0 ac 1
Xbuf  vdd   0     ibd   in    drv vdd   gadmora_drvbuf

* the converter around SNS_DRV: SNS_COM and SNS_OUT held at VDD/2 (the
* integrator's virtual ground and its low-impedance output), comparator
* outputs VA, VAB and VBB at VDD/2, C2 between the two held nodes
XREF  vdd   0     vmid  vmid  vmid  out   com   dref  ap    an    vcmi  drv   bp    bn vdd vmid vmid    gadmora_refnet
Xca   vdd   0     ibca  ap    an    va    vab vdd   gadmora_compa
Xcb   vdd   0     ibcb  bp    bn    vb    vbb vdd   gadmora_compb
Vcom  com   vmid  0
Vout  out   vmid  0
C1    drv   com   {c1}
Cw_drv drv  0     50f
Cpar  drv   0     {cpar}

.control
let c1_pf = cval*1e12
echo "c1_pf = $&c1_pf"
let cpar_pf = cparval*1e12
echo "cpar_pf = $&cpar_pf"
op
ac dec 50 1k 10g
* unity feedback: loop gain T = H/(1-H) with H = SNS_DRV over the buffer input
let h = v(drv)/(v(in) - v(dref))
let t = h/(1 - h)
let tmag = mag(t)
let tph = 180*cph(t)/pi
meas ac ugf_hz WHEN tmag=1 FALL=1
meas ac ph_ugf FIND tph AT=ugf_hz
meas ac t0 FIND tmag AT=1e3
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf_hz/1e6
let dc_gain_db = 20*log10(t0)
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
