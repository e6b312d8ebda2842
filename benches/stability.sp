stability: differential and common-mode loop gain of gadmora_int in the sensor loop
* ============================================================================
* stability.sp             Integrator DM and CMFB loop phase margins
* ============================================================================
.param vddp={vdd}
.param c1=5e-12
.param cextout=0
.param cextinn=0
.csparam vddval={vdd}
.csparam c1val={c1}
.include $ROOT/spice/gadmora_int.sp

* supply, bias current, mid-supply reference
Vsup     vdd    0      {vddp}
Iib      vdd    ib     2u
Vmid     vmid   0      {vddp/2}

* VCMI divider and its two filter sections, as in gadmora_refnet
XRcm1    vdd    vcmr   0      sky130_fd_pr__res_high_po   w=1 l=1229.6
XRcm2    vcmr   0      0      sky130_fd_pr__res_high_po   w=1 l=1229.6
XCcm1    vcmr   0             sky130_fd_pr__cap_mim_m3_1  w=44.57 l=44.57
XRcm3    vcmr   vcmi   0      sky130_fd_pr__res_high_po   w=1 l=1229.6
XCcm2    vcmi   0             sky130_fd_pr__cap_mim_m3_1  w=44.57 l=44.57

* device under test, DM loop broken at OUTP (outpa is the amplifier side)
Xdut     vdd    0      ib     vcmi   inn    outpa  outn   gadmora_int
Vzd      outp   outpa  dc 0 ac 0
Izd      0      outp   dc 0 ac 0

* sensor and drive
C2       inn    outp   {20p-c1}
C1       inn    drv    {c1}
Rdrv     drv    vmid   50
* R7 and the 91k Thevenin of the ramp drive X
XR7      inn    x      0      sky130_fd_pr__res_high_po   w=0.5 l=508.0
XRx      x      vmid   0      sky130_fd_pr__res_high_po   w=0.5 l=138.8
* DC operating point only: OUTP follows INN below 1 Hz
Ldc      outp   inn    1e9

* comparator A input network and comparator gate on OUTP
XRa1     outp   ap     0      sky130_fd_pr__res_high_po   w=1 l=1229.6
XCa1     outp   ap            sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13
XRa2     ap     vmid   0      sky130_fd_pr__res_high_po   w=1 l=1845.0
XCa2     ap     vmid          sky130_fd_pr__cap_mim_m3_1  w=12.50 l=12.50
Cgap     ap     0      15f
Cgout    outp   0      25f
* edge-cancelling capacitor to VAB, an AC ground here
XCk      outp   vmid          sky130_fd_pr__cap_mim_m3_1  w=10.84 l=10.84
* optional parasitics
Cxout    outp   0      {cextout}
Cxinn    inn    0      {cextinn}

* CM loop broken at the CMFB gate stopper (vsg is the CMFB amplifier side)
Vzc      xdut.vsg xdut.vsns dc 0 ac 0
Izc      0      xdut.vsg dc 0 ac 0

.control
let c1_pf = c1val*1e12
echo "c1_pf = $&c1_pf"
alter @r.xdut.xrcmg.rbody[resistance] = 1e15
op
* DM loop, voltage then current injection
alter @Vzd[acmag] = 1
ac dec 40 1e3 1e10
let tv = -v(outpa)/v(outp)
alter @Vzd[acmag] = 0
alter @Izd[acmag] = 1
ac dec 40 1e3 1e10
let ti = i(Vzd)/(1 - i(Vzd))
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdm_mag = abs(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac ugf_dm_hz when tdm_mag=1 fall=1
meas ac ph_dm find tdm_ph at=ugf_dm_hz
let pm_dm_deg = 180 + ph_dm
echo "ugf_dm_hz = $&ugf_dm_hz"
echo "pm_dm_deg = $&pm_dm_deg"
* CM loop, voltage then current injection
alter @Izd[acmag] = 0
alter @Vzc[acmag] = 1
ac dec 40 1e3 1e10
let tvc = -v(xdut.vsns)/v(xdut.vsg)
alter @Vzc[acmag] = 0
alter @Izc[acmag] = 1
ac dec 40 1e3 1e10
let tic = i(Vzc)/(1 - i(Vzc))
let tcm = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let tcm_mag = abs(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac ugf_cm_hz when tcm_mag=1 fall=1
meas ac ph_cm find tcm_ph at=ugf_cm_hz
let pm_cm_deg = 180 + ph_cm
echo "ugf_cm_hz = $&ugf_cm_hz"
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
