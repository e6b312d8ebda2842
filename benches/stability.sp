stability: differential and common-mode loop gain of gadmora_int in the sensor loop
* ============================================================================
* stability.sp             Integrator DM and CMFB loop phase margins
* ============================================================================
.param vddp={vdd}
.param c1=5e-12
.param cextout=0
.param cextinn=0
.param cextdrv=0
.csparam vddval={vdd}
.csparam c1val={c1}
.include $ROOT/spice/gadmora_int.sp
.include $ROOT/spice/gadmora_refnet.sp
.include $ROOT/spice/gadmora_drvbuf.sp
.include $ROOT/spice/gadmora_compa.sp
.include $ROOT/spice/gadmora_compb.sp
.include $ROOT/spice/gadmora_bias.sp

* supply, mid-supply reference, bias cell enabled
Vsup     vdd    0      {vddp}
Vmid     vmid   0      {vddp/2}
Ren      vdd    en     10k
Xbias    vdd    0      en     ibo    ibca   ibcb   ibd    gadmora_bias
Vmib     ibo    ib     0

* device under test, DM loop broken at OUTP (outpa is the amplifier side)
* and CM loop broken between its CMS and CMG ports (cmg is the amplifier side)
Xdut     vdd    0      ib     vcmi   inn    outpa  outn   cms    cmg    ffa    ffb    gadmora_int
Vzd      outp   outpa  dc 0 ac 0
Izd      0      outp   dc 0 ac 0
Vzc      cmg    cms    dc 0 ac 0
Izc      0      cmg    dc 0 ac 0

* sensor
C2       inn    outp   {20p-c1}
C1       inn    drv    {c1}
* DC operating point only: OUTP follows INN below 1 Hz
Ldc      outp   inn    1e9

* sensor drive: the design's buffer from DREF, or 50 ohm for the second figure
Xdrv     vdd    0      ibd    dref   drvb vdd   gadmora_drvbuf
Rbuf     drvb   drv    1m
Rdrv     drv    vmid   1e12

* the design's reference network, with comparator A's outputs VA, VAB and
* comparator B's VBB held at VDD/2, an AC ground like the rail each sits at:
* R7 and the X chain, comparator A's input network, the edge-cancelling
* capacitor to VAB, DREF and the VCMI divider with its two filter sections
XREF     vdd    0      vmid   vmid   vmid   outp   inn    dref   ap     an     vcmi   drv    bp     bn vdd ffa ffb     gadmora_refnet
* both comparators on the bias cell, loading AP, AN, BP and BN
Xca      vdd    0      ibca   ap     an     va     vab vdd    gadmora_compa
Xcb      vdd    0      ibcb   bp     bn     vb     vbb vdd    gadmora_compb

* estimated wire loads of the top cell
Cw_out   outp   0      50f
Cw_com   inn    0      30f
Cw_drv   drv    0      50f
Cw_outn  outn   0      20f
Cw_vcmi  vcmi   0      20f

* sensor parasitics, 0 or 10 pF from each sensor node to ground
Cxout    outp   0      {cextout}
Cxinn    inn    0      {cextinn}
Cxdrv    drv    0      {cextdrv}

.control
set wr_singlescale
set wr_vecnames
let c1_pf = c1val*1e12
echo "c1_pf = $&c1_pf"
op
let ib_int_ua = 1e6*i(Vmib)
echo "ib_int_ua = $&ib_int_ua"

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
* DM loop gain curve
let tdm_db = db(tdm)
wrdata loop_dm.txt tdm_db tdm_ph

* CM loop, voltage then current injection
alter @Izd[acmag] = 0
alter @Vzc[acmag] = 1
ac dec 40 1e3 1e10
let tvc = -v(cms)/v(cmg)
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
* CM loop gain curve
let tcm_db = db(tcm)
wrdata loop_cm.txt tcm_db tcm_ph

* DM loop again with SNS_DRV held by 50 ohm to VDD/2 in place of the buffer
alter @Izc[acmag] = 0
alter Rbuf = 1e12
alter Rdrv = 50
alter @Vzd[acmag] = 1
ac dec 40 1e3 1e10
let tv50 = -v(outpa)/v(outp)
alter @Vzd[acmag] = 0
alter @Izd[acmag] = 1
ac dec 40 1e3 1e10
let ti50 = i(Vzd)/(1 - i(Vzd))
let tdm50 = (ac5.tv50*ti50 - 1)/(ac5.tv50 + ti50 + 2)
let tdm50_mag = abs(tdm50)
let tdm50_ph = 180/pi*cph(tdm50)
meas ac ugf_dm_50ohm_hz when tdm50_mag=1 fall=1
meas ac ph_dm50 find tdm50_ph at=ugf_dm_50ohm_hz
let pm_dm_50ohm_deg = 180 + ph_dm50
echo "ugf_dm_50ohm_hz = $&ugf_dm_50ohm_hz"
echo "pm_dm_50ohm_deg = $&pm_dm_50ohm_deg"
.endc
.end
