model_refnet: comparator levels, ramp current and AP's response from the reference network
* ============================================================================
* model_refnet.sp          Terms of the timing model from the reference network
* ============================================================================
* Run by gadmora.model_bench after the corner's header and netlist. The
* network is loaded by both comparators on the bias cell's currents, as in
* the converter; VA, VAB and VBB are rail sources behind the output
* inverters' 150 ohm, SNS_DRV an ideal copy of DREF (the drive buffer's own
* level and settling come from drvbuf_step), and SNS_COM the virtual ground,
* a copy of VCMI behind the meter Vcom.
*
* For each half of the loop (state "fall": VA high, OUTP falls; state "rise":
* VA low, OUTP rises) the bench prints, with X one of fall or rise:
*   a_level_X_v     OUTP where AP = AN, comparator A's level that ends the half
*   an_share_X      AN at that level, a share of VDD (comparator A's decision level)
*   dref_X_v        DREF, the drive level of the half
*   i_ramp_X_ua     ramp current from X into SNS_COM, positive into SNS_COM
*   r_ramp_X_kohm   resistance from X's source to SNS_COM
*   tau_x_X_ns      lag of the ramp current behind A's edge (VA and VAB swapping)
*   ap_out_X        (AP - AN)/OUTP at DC, 1 - a of the divider
*   ap_va_X         (AP - AN)/VA at DC, a of the divider
*   lead_a_X_ns     first moment of (AP - AN)/OUTP at AP = AN (AC, pair balanced)
*   lead_ramp_X_S_ns  A's lead on a steady ramp of OUTP at S mV/us through A's
*                   level, S = slow_mvus and fast_mvus: the time from AP = AN to
*                   OUTP at the level, in a transient that carries the pair's
*                   capacitance over the last tens of mV as in the loop
*   lead_b_X_ns     first moment of (BP - BN)/OUTP at OUTP = SNS_DRV: B's lead
* and writes apstep.txt, AP - AN after steps, from 1 us on, of four copies:
*   va_fall   VA 0 -> VDD (VAB the other way) with OUTP at A's upper level and
*             B in its last state: A's own edge that starts the falling half
*   va_rise   VA VDD -> 0 with OUTP at A's lower level: the rising half's start
*   out_fall  OUTP 50 mV down in 1 ns, in the falling half's state
*   out_rise  OUTP 50 mV up in 1 ns, in the rising half's state
* The poly lines of R1 and R2 are distributed, so AP's node has more than one
* time constant; the model bench fits them to these steps.
.csparam vddval={vdd}
.param ostep=0.05
* OUTP slopes of the lead's ramps (V/s), set by the model bench
.param slow=40e3
.param fast=120e3
.csparam slow_mvus={slow*1e-3} fast_mvus={fast*1e-3}

* the reference network, both comparators and their own bias cell, driven at
* VA, VAB, VBB (before the inverters' 150 ohm) and OUTP
.subckt refrig vdd va0 vab0 vbb0 outp ap an bp bn com dref
Xbias    vdd    0      vdd    ibi    ibca   ibcb   ibd    gadmora_bias
* the integrator's and buffer's bias currents into diode loads as those blocks take them
XLi      ibi    ibi    0      0      sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLd      ibd    ibd    0      0      sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
RA       va0    va     150
RAB      vab0   vab    150
RBB      vbb0   vbb    150
* the virtual ground at VCMI behind the meter Vcom, and SNS_DRV a copy of DREF
Ecom     comx   0      vcmi   0    1
Vcom     comx   com    0
* the ramp feedforward into the integrator's input cascodes, whose sources
* sit within 90 mV of VCMI (int_ac), behind meters of their own
Vffa     comx   ffa    0
Vffb     comx   ffb    0
Edrv     drv    0      dref   0    1
Xref     vdd    0      va     vab    vbb    outp   com    dref   ap     an     vcmi   drv    bp     bn vdd ffa ffb     gadmora_refnet
Xca      vdd    0      ibca   ap     an     ova    ovab vdd   gadmora_compa
Xcb      vdd    0      ibcb   bp     bn     ovb    ovbb vdd   gadmora_compb
* comparator outputs into their wire loads, as in the converter
Cw_va    ova    0      35f
Cw_vab   ovab   0      20f
Cw_vb    ovb    0      35f
Cw_vbb   ovbb   0      20f
* estimated wire loads of the converter
Cw_out   outp   0      50f
Cw_com   com    0      30f
.ends refrig

Vsup     vdd    0      {vdd}

* DC and AC copy: the state of a half, set by alter
VA       va0    0      dc {vdd} ac 0
VAB      vab0   0      dc 0 ac 0
VBB      vbb0   0      {vdd}
Vout     outp   0      dc {vdd/2} ac 1
Xdc      vdd    va0    vab0   vbb0   outp   ap     an     bp     bn     com    dref   refrig

* step copies; their OUTP levels are set once the DC copy has found A's levels
Vsf_a    sfa    0      pwl(0 0 1u 0 1.002u {vdd})
Vsf_ab   sfab   0      pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vsf_o    sfo    0      {vdd/2}
Xsf      vdd    sfa    sfab   0      sfo    sfap   sfan   sfbp   sfbn   sfcom  sfdref refrig
Vsr_a    sra    0      pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vsr_ab   srab   0      pwl(0 0 1u 0 1.002u {vdd})
Vsr_o    sro    0      {vdd/2}
Xsr      vdd    sra    srab   vdd    sro    srap   sran   srbp   srbn   srcom  srdref refrig
Vof_o    ofo    0      pwl(0 {vdd/2} 1u {vdd/2} 1.001u {vdd/2-ostep})
Xof      vdd    vdd    0      vdd    ofo    ofap   ofan   ofbp   ofbn   ofcom  ofdref refrig
Vor_o    oro    0      pwl(0 {vdd/2} 1u {vdd/2} 1.001u {vdd/2+ostep})
Xor      vdd    0      vdd    0      oro    orap   oran   orbp   orbn   orcom  ordref refrig
* ramp copies: OUTP through A's level 5 us after the ramp starts (8 time
* constants of AP, so the lead is steady), a DC source set to the level
* below a ramp of slope slow or fast
Vlf_s    lfs    lfb    pwl(0 {5u*slow} 1u {5u*slow} 11u {-5u*slow})
Vlf_b    lfb    0      {vdd/2}
Xlfs     vdd    vdd    0      vdd    lfs    lfsap  lfsan  lfsbp  lfsbn  lfscom lfsdref refrig
Vlf_f    lff    lfb2   pwl(0 {5u*fast} 1u {5u*fast} 11u {-5u*fast})
Vlf_b2   lfb2   0      {vdd/2}
Xlff     vdd    vdd    0      vdd    lff    lffap  lffan  lffbp  lffbn  lffcom lffdref refrig
Vlr_s    lrs    lrb    pwl(0 {-5u*slow} 1u {-5u*slow} 11u {5u*slow})
Vlr_b    lrb    0      {vdd/2}
Xlrs     vdd    0      vdd    0      lrs    lrsap  lrsan  lrsbp  lrsbn  lrscom lrsdref refrig
Vlr_f    lrf    lrb2   pwl(0 {-5u*fast} 1u {-5u*fast} 11u {5u*fast})
Vlr_b2   lrb2   0      {vdd/2}
Xlrf     vdd    0      vdd    0      lrf    lrfap  lrfan  lrfbp  lrfbn  lrfcom lrfdref refrig

.control
set num_threads=1
let w1 = 2*pi*1e3
foreach half 0 1
  if $half = 0
    * falling half: A high, B low after B's decision, A's lower level ends it
    set state = fall
    alter VA dc = $&vddval
    alter VAB dc = 0
    alter VBB dc = $&vddval
  else
    set state = rise
    alter VA dc = 0
    alter VAB dc = $&vddval
    alter VBB dc = 0
  end
  * the network is linear at DC, so coarse steps find the level
  dc Vout 0.3 1.5 0.05
  meas dc level when v(ap)=v(an)
  let lvl0 = level
  set lvl = "$&lvl0"
  * A's level to within the sweep's interpolation: one Newton step on the DC gain
  alter @Vout[acmag] = 1
  alter @VA[acmag] = 0
  alter Vout dc = $lvl
  ac lin 1 1e3 1e3
  let ap_out = real(v(ap) - v(an))
  set ap_out = "$&ap_out"
  op
  let lvl1 = $lvl - (v(ap) - v(an))/$ap_out
  set lvl = "$&lvl1"
  if $half = 0
    set lvl_fall = "$lvl"
  else
    set lvl_rise = "$lvl"
  end
  alter Vout dc = $lvl
  op
  let an_share = v(an)/vddval
  let dref_v = v(dref)
  let i_ramp = -1e6*i(v.xdc.vcom)
  set i_ramp = "$&i_ramp"
  let vc0 = v(com)
  set vc0 = "$&vc0"
  set dref_v = "$&dref_v"
  echo "a_level_{$state}_v = $lvl"
  echo "an_share_{$state} = $&an_share"
  echo "dref_{$state}_v = $dref_v"
  echo "i_ramp_{$state}_ua = $i_ramp"
  * the feedforward's differential current, into DA and out of DB
  let i_ff = 0.5e6*(i(v.xdc.vffb) - i(v.xdc.vffa))
  echo "i_ff_{$state}_ua = $&i_ff"
  * AP's node from OUTP at DC and its lead on a steady ramp
  ac lin 1 1e3 1e3
  let h = v(ap) - v(an)
  let ap_out = real(h)
  let lead = 1e9*imag(h)/(w1*real(h))
  echo "ap_out_{$state} = $&ap_out"
  echo "lead_a_{$state}_ns = $&lead"
  * AP's node from VA at DC
  alter @Vout[acmag] = 0
  alter @VA[acmag] = 1
  ac lin 1 1e3 1e3
  let ap_va = real(v(ap) - v(an))
  echo "ap_va_{$state} = $&ap_va"
  * the ramp current from A's edge: VA and VAB swap, so X moves with them
  alter @VAB[acmag] = 1
  alter @VAB[acphase] = 180
  ac lin 1 1e3 1e3
  let hi = -i(v.xdc.vcom)
  let tau_x = -1e9*imag(hi)/(w1*real(hi))
  echo "tau_x_{$state}_ns = $&tau_x"
  alter @VAB[acmag] = 0
  alter @VA[acmag] = 0
  alter @Vout[acmag] = 1
  * the ramp resistance: SNS_COM 10 mV higher
  alter v.xdc.vcom dc = -10m
  op
  let r_ramp = 1e-3*(v(com) - $vc0)/(($i_ramp + 1e6*i(v.xdc.vcom))*1e-6)
  echo "r_ramp_{$state}_kohm = $&r_ramp"
  alter v.xdc.vcom dc = 0
  * B's lead where OUTP crosses SNS_DRV
  alter Vout dc = $dref_v
  ac lin 1 1e3 1e3
  let h = v(bp) - v(bn)
  let lead = 1e9*imag(h)/(w1*real(h))
  echo "lead_b_{$state}_ns = $&lead"
end

* steps of VA from A's other level, and of OUTP, on the step copies
alter Vsf_o dc = $lvl_rise
alter Vsr_o dc = $lvl_fall
alter Vlf_b dc = $lvl_fall
alter Vlf_b2 dc = $lvl_fall
alter Vlr_b dc = $lvl_rise
alter Vlr_b2 dc = $lvl_rise
let tstop = 9.5e-6
tran 1n $&tstop 0 2n
meas tran pfs when v(lfsap)=v(lfsan) fall=1
meas tran ofs when v(lfs)=$lvl_fall fall=1
meas tran pff when v(lffap)=v(lffan) fall=1
meas tran off when v(lff)=$lvl_fall fall=1
meas tran prs when v(lrsap)=v(lrsan) rise=1
meas tran ors when v(lrs)=$lvl_rise rise=1
meas tran prf when v(lrfap)=v(lrfan) rise=1
meas tran orf when v(lrf)=$lvl_rise rise=1
let lead_fs = 1e9*(ofs - pfs)
let lead_ff = 1e9*(off - pff)
let lead_rs = 1e9*(ors - prs)
let lead_rf = 1e9*(orf - prf)
echo "lead_ramp_fall_slow_ns = $&lead_fs"
echo "lead_ramp_fall_fast_ns = $&lead_ff"
echo "lead_ramp_rise_slow_ns = $&lead_rs"
echo "lead_ramp_rise_fast_ns = $&lead_rf"
let va_fall = v(sfap) - v(sfan)
let va_rise = v(srap) - v(sran)
let out_fall = v(ofap) - v(ofan)
let out_rise = v(orap) - v(oran)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata apstep.txt va_fall va_rise out_fall out_rise
.endc
.end
