int_ac: open-loop gain, unity-gain frequency and supply current of gadmora_int
* ============================================================================
* int_ac.sp                Integrator open-loop AC and supply current
* ============================================================================
.param vddp={vdd}
.param rfb=1e9
* Iinj of 0.4 nA through rfb moves OUTP by 0.4 V
.csparam vddval={vdd}
.include $ROOT/spice/gadmora_int.sp

* supply, bias current, mid-supply reference
Vsup     vdd    0      {vddp}
Vmeas    vdd    vddi   0
Iib      vdd    ib     2u
Vmid     vmid   0      {vddp/2}

* VCMI divider and decoupling
XRcm1    vdd    vcmi   0      sky130_fd_pr__res_high_po   w=1 l=1257.9
XRcm2    vcmi   0      0      sky130_fd_pr__res_high_po   w=1 l=1257.9
XCcm     vcmi   0             sky130_fd_pr__cap_mim_m3_1  w=44.5 l=44.5

* device under test
Xdut     vddi   0      ib     vcmi   inn    outp   outn   gadmora_int

* DC feedback, AC drive of INN, operating-point current
Rfb      outp   inn    {rfb}
Cbig     inn    acin   1
Vac      acin   vmid   dc 0 ac 1
Iinj     0      inn    dc 0

* comparator A input network on OUTP
XRa1     outp   ap     0      sky130_fd_pr__res_high_po   w=1 l=1257.9
XCa1     outp   ap            sky130_fd_pr__cap_mim_m3_1  w=44.5 l=44.5
XRa2     ap     vmid   0      sky130_fd_pr__res_high_po   w=1 l=3776
XCa2     ap     vmid          sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2
Cgap     ap     0      15f
Cgout    outp   0      25f
* sensor C2 in series with C1 (15 pF and 5 pF) to the driven plate
Csns     outp   vmid   3.75p

* step: a second copy in its sensor loop, DRV steps 80 mV in 2 ns
* C1 15 pF, C2 5 pF, R7 path 141k, 1 GOhm DC path only
Iib2     vdd    ib2    2u
Xstep    vdd    0      ib2    vcmi   inns   outs   outns  gadmora_int
Vdrv     drvs   vmid   dc 0 pwl(0 0 100n 0 102n 0.08)
Rdrv     drvs   drv    50
C1s      inns   drv    15p
C2s      inns   outs   5p
XR7s     inns   xs     0      sky130_fd_pr__res_high_po   w=0.5 l=62.9
XRxs     xs     vmid   0      sky130_fd_pr__res_high_po   w=0.5 l=151.2
Rdcs     outs   inns   1e9
XRa1s    outs   aps    0      sky130_fd_pr__res_high_po   w=1 l=1257.9
XCa1s    outs   aps           sky130_fd_pr__cap_mim_m3_1  w=44.5 l=44.5
XRa2s    aps    vmid   0      sky130_fd_pr__res_high_po   w=1 l=3776
XCa2s    aps    vmid          sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2
Cgaps    aps    0      15f
Cgouts   outs   0      25f
XCks     outs   vmid          sky130_fd_pr__cap_mim_m3_1  w=19.5 l=19.5

.control
op
let vcm = v(vcmi)
echo "vcmi_v = $&vcm"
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
* direct 0 dB crossing, raised by the peaking of the non-dominant poles
let gmid = db(v(outp)/v(inn))
meas ac fu when gmid=0 fall=1
let wu_cross_radps = 2*pi*fu
echo "wu_cross_radps = $&wu_cross_radps"
* supply current, transient average
tran 10n 2u
meas tran iavg avg i(Vmeas) from=1u to=2u
let idd_ua = iavg*1e6
echo "idd_ua = $&idd_ua"
* supply current with IB = 0
alter Iib dc = 0
tran 10n 2u
meas tran iavg0 avg i(Vmeas) from=1u to=2u
let idd_ib0_ua = iavg0*1e6
echo "idd_ib0_ua = $&idd_ib0_ua"
* step settling of OUTS to 1 mV after the DRV step at 100 ns
alter Iib dc = 2u
tran 0.2n 600n 0 0.2n
meas tran vfin avg v(outs) from=580n to=600n
let serr = abs(v(outs) - vfin)
meas tran tset when serr=1e-3 fall=last
let step_settle_ns = (tset - 100e-9)*1e9
echo "step_settle_ns = $&step_settle_ns"
.endc
.end
