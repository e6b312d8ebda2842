int_ac: open-loop gain, unity-gain frequency and supply current of gadmora_int
* ============================================================================
* int_ac.sp                Integrator open-loop AC and supply current
* ============================================================================
.param vddp={vdd}
.param c1=5e-12
.param rfb=1e9
* Iinj of 0.4 nA through rfb moves OUTP by 0.4 V
.csparam vddval={vdd}
.include $ROOT/spice/gadmora_int.sp
.include $ROOT/spice/gadmora_refnet.sp
.include $ROOT/spice/gadmora_compa.sp
.include $ROOT/spice/gadmora_compb.sp
.include $ROOT/spice/gadmora_drvbuf.sp
.include $ROOT/spice/gadmora_bias.sp

* supply, mid-supply reference and the bias cell that feeds every block as
* in the converter; Vmib reads IB_INT, Vmeas the integrator's own current
Vsup     vdd    0      {vddp}
Vmeas    vdd    vddi   0
Vmid     vmid   0      {vddp/2}
Ven      en     0      {vddp}
Xbias    vdd    0      en     ibo    ibca   ibcb   ibd    gadmora_bias
Vmib     ibo    ib     0

* device under test, CMS and CMG joined as in the converter
Xdut     vddi   0      ib     vcmi   inn    outp   outn   cms    cms    ffa    ffb    gadmora_int

* loop opened at the INN gate: AC drive and DC feedback only
Rfb      outp   inn    {rfb}
Cbig     inn    acin   1
Vac      acin   vmid   dc 0 ac 1
Iinj     0      inn    dc 0
* AC current into DA and out of DB, where the ramp feedforward enters
Iff      ffb    ffa    dc 0 ac 0

* converter loads: the reference network with VA, VAB and VBB held at VDD/2,
* both comparators, the sensor-drive buffer and the sensor, whose common
* plate com stands for SNS_COM on the far side of the opened loop
XREF     vdd    0      vmid   vmid   vmid   outp   com    dref   ap     an     vcmi   drv    bp     bn vdd ffa ffb     gadmora_refnet
Xca      vdd    0      ibca   ap     an     va     vab vdd    gadmora_compa
Xcb      vdd    0      ibcb   bp     bn     vb     vbb vdd    gadmora_compb
Xdrv     vdd    0      ibd    dref   drv vdd    gadmora_drvbuf
C2       com    outp   {20p-c1}
C1       com    drv    {c1}
* estimated wire loads of the converter
Cw_out   outp   0      50f
Cw_com   com    0      30f
Cw_drv   drv    0      50f

.control
op
let vcm = v(vcmi)
echo "vcmi_v = $&vcm"
let vda = v(ffa)
echo "da_v = $&vda"
let ib_int_ua = 1e6*i(Vmib)
echo "ib_int_ua = $&ib_int_ua"

* OUTP at VCM - 0.4 V
alter Iinj dc = 4e-10
op
let vlo = v(outp) - v(vcmi)
echo "outp_low_rel_v = $&vlo"
ac dec 10 1e-3 1e3
let glo = abs(v(outp)/v(inn))
meas ac a0lo find glo at=1e-2
let a0_low_db = db(a0lo)
echo "a0_low_db = $&a0_low_db"

* OUTP at VCM + 0.4 V
alter Iinj dc = -4e-10
op
let vhi = v(outp) - v(vcmi)
echo "outp_high_rel_v = $&vhi"
ac dec 10 1e-3 1e3
let ghi = abs(v(outp)/v(inn))
meas ac a0hi find ghi at=1e-2
let a0_high_db = db(a0hi)
echo "a0_high_db = $&a0_high_db"

* OUTP at VCM
alter Iinj dc = 0
op
ac dec 40 1e3 1e10
* wu: gain-bandwidth gm1/(2 Cc) read on the -20 dB/decade slope at 1 MHz
let gabs = abs(v(outp)/v(inn))
meas ac a1m find gabs at=1e6
let wu_radps = 2*pi*1e6*a1m
echo "wu_radps = $&wu_radps"
* the same product at 100 kHz, below the lag network's doublet (1 and 2.9 MHz
* at tt): the gain-bandwidth that a ramp of microseconds sees, the model's wu
meas ac a100k find gabs at=1e5
let wu_lf_radps = 2*pi*1e5*a100k
echo "wu_lf_radps = $&wu_lf_radps"
* the feedforward's equivalent swing at INN per ampere into DA and out of DB,
* at 100 kHz: the same OUTP over the gain from INN
let hre = real(v(outp)/v(inn))
let him = imag(v(outp)/v(inn))
meas ac hin_re find hre at=1e5
meas ac hin_im find him at=1e5
set hin_re = "$&hin_re"
set hin_im = "$&hin_im"
alter @Vac[acmag] = 0
alter @Iff[acmag] = 1
ac lin 1 1e5 1e5
let ff_ohm = real(v(outp)/($hin_re + j($hin_im)))
echo "ff_ohm = $&ff_ohm"
alter @Iff[acmag] = 0
alter @Vac[acmag] = 1
ac dec 40 1e3 1e10
* input capacitance at INN, read on the drive current at 1 MHz
let cin = abs(imag(i(Vac))/(2*pi*frequency*abs(v(inn))))
meas ac cin1m find cin at=1e6
let cin_pf = cin1m*1e12
echo "cin_pf = $&cin_pf"
* the same drive current split in two: INN takes jw*(Cgnd + Cfb*(1 - Av))*v(inn)
* with Av = v(outp)/v(inn), so Cfb, the capacitance from SNS_OUT to SNS_COM
* inside the block, is the imaginary part over -Im(Av), and Cgnd, to the
* block's quiet nodes, the rest (read at 1 MHz, where Av is mostly imaginary)
let cw = -i(Vac)/(v(inn)*j(2*pi*frequency))
let av = v(outp)/v(inn)
let cfb = -imag(cw)/imag(av)
let cgnd = real(cw) - cfb*(1 - real(av))
meas ac cfb1m find cfb at=1e6
meas ac cgnd1m find cgnd at=1e6
let cfb_ff = cfb1m*1e15
let cgnd_pf = cgnd1m*1e12
echo "cfb_ff = $&cfb_ff"
echo "cgnd_pf = $&cgnd_pf"
* direct 0 dB crossing, moved by the non-dominant poles
let gmid = db(v(outp)/v(inn))
meas ac fu when gmid=0 fall=1
let wu_cross_radps = 2*pi*fu
echo "wu_cross_radps = $&wu_cross_radps"

* supply current, transient average
tran 10n 2u
meas tran iavg avg i(Vmeas) from=1u to=2u
let idd_ua = iavg*1e6
echo "idd_ua = $&idd_ua"

* supply current with EN low: the bias cell gives IB = 0
alter Ven dc = 0
tran 10n 2u
meas tran iavg0 avg i(Vmeas) from=1u to=2u
let idd_ib0_ua = iavg0*1e6
echo "idd_ib0_ua = $&idd_ib0_ua"
.endc
.end
