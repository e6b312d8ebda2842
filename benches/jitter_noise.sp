jitter_noise: noise of the integrator loop and of both comparators' first stages
* ============================================================================
* jitter_noise.sp          Noise spectra for the edge jitter estimate
* ============================================================================
* Three .noise runs, written with wrdata into the run folder for
* gadmora/noise.py:
* noise_int.txt    SNS_OUT of the integrator closed around the sensor
* noise_compa.txt  comparator A's first stage behind R1, R2 and AN's divider
* noise_compb.txt  comparator B's first stage behind the lead ladder
* Each comparator's input source is SNS_OUT itself (Voutc), so its
* inoise_spectrum is referred to SNS_OUT. Comparator outputs, VA, VAB and
* VBB are held at VDD/2, where both comparators balance.
.param vddp={vdd}
.param c1=10e-12
.param voff=3m
.csparam vddval={vdd}
.csparam c1val={c1}
.include $ROOT/spice/gadmora_int.sp
.include $ROOT/spice/gadmora_refnet.sp
.include $ROOT/spice/gadmora_drvbuf.sp
.include $ROOT/spice/gadmora_compa.sp
.include $ROOT/spice/gadmora_compb.sp
.include $ROOT/spice/gadmora_bias.sp

* supply, the bias cell that feeds every block, mid-supply reference
Vsup     vdd    0      {vddp}
Ren      vdd    en     10k
Xbias    vdd    0      en     ib     ibca   ibcb   ibd    gadmora_bias
Vmid     vmid   0      dc {vddp/2} ac 1

* integrator closed around the sensor, CMS and CMG joined
Xint     vdd    0      ib     vcmi   inn    outp   outn   cms    cms    ffa    ffb    gadmora_int
C2       inn    outp   {20p-c1}
C1       inn    drv    {c1}
* DC operating point only: OUTP follows INN below 1 Hz
Ldc      outp   inn    1e9
Xdrv     vdd    0      ibd    dref   drv vdd    gadmora_drvbuf
* R7 and the X chain at SNS_COM, the loads on SNS_OUT
XREF     vdd    0      vmid   vmid   vmid   outp   inn    dref   ap     an     vcmi   drv    bp     bn vdd ffa ffb     gadmora_refnet
Cgap     ap     0      250f
Cgbp     bp     0      250f
Cgbn     bn     0      250f
* estimated wire loads of the converter
Cw_out   outp   0      50f
Cw_com   inn    0      30f

* both comparators behind their input networks, SNS_OUT from a source
Voutc    outc   0      dc {vddp/2+voff} ac 1
Vdrvc    drvc   0      {vddp/2}
XREFC    vdd    0      vmid   vmid   vmid   outc   comc   drefc  apc    anc    vcmic  drvc   bpc    bnc vdd vmid vmid    gadmora_refnet
Rcomc    comc   vmid   1e12
Xca      vdd    0      ibca   apc    anc    vac    vabc vdd   gadmora_compa
Xcb      vdd    0      ibcb   bpc    bnc    vbc    vbbc vdd   gadmora_compb

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
let c1_pf = c1val*1e12
echo "c1_pf = $&c1_pf"
op
let outp_v = v(outp)
let vcmi_v = v(vcmi)
let first_a_mv = 1e3*(v(xca.first_n) - v(xca.first_p))
let first_b_mv = 1e3*(v(xcb.first_n) - v(xcb.first_p))
let va_state_v = v(vac)
let vb_state_v = v(vbc)
echo "outp_v = $&outp_v"
echo "vcmi_v = $&vcmi_v"
echo "first_a_mv = $&first_a_mv"
echo "first_b_mv = $&first_b_mv"
echo "va_state_v = $&va_state_v"
echo "vb_state_v = $&vb_state_v"

* integrator
noise v(outp) Vmid dec 20 10 1e10
setplot noise2
let vn_int_total_uv = 1e6*onoise_total
echo "vn_int_total_uv = $&vn_int_total_uv"
setplot noise1
wrdata noise_int.txt onoise_spectrum

* comparator A
noise v(xca.first_n, xca.first_p) Voutc dec 20 10 1e10
setplot noise4
let vn_ca_out_total_uv = 1e6*onoise_total
echo "vn_ca_out_total_uv = $&vn_ca_out_total_uv"
setplot noise3
wrdata noise_compa.txt onoise_spectrum inoise_spectrum

* comparator B
noise v(xcb.first_n, xcb.first_p) Voutc dec 20 10 1e10
setplot noise6
let vn_cb_out_total_uv = 1e6*onoise_total
echo "vn_cb_out_total_uv = $&vn_cb_out_total_uv"
setplot noise5
wrdata noise_compb.txt onoise_spectrum inoise_spectrum
.endc
.end
