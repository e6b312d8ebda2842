drvbuf ac
* ============================================================================
* drvbuf_ac.sp             Sensor-drive buffer follower loop phase margin
* ============================================================================
.csparam cval={c1}
.include $ROOT/spice/gadmora_drvbuf.sp
* supplies
Vdd   vdd   0     {vdd}
Ib    vdd   ib    1u
* input at VDD/2 with unit AC drive
Vin   in    0     dc {vdd/2} ac 1
* device under test
Xbuf  vdd   0     ib   in   out  gadmora_drvbuf
* load under test, comparator gate
Cl    out   0     {c1}
XMcmp 0     out   0    0    sky130_fd_pr__nfet_01v8  w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.control
ac dec 50 1k 10g
* unity feedback: loop gain T = H/(1-H) with H = OUT/IN
let h = v(out)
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
