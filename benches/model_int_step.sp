model_int_step: lag of the integrator's closed loop on the charge jump at C1 = {c1}
* ============================================================================
* model_int_step.sp        Integrator lag on the charge jump
* ============================================================================
* Run by gadmora.model_bench after the corner's header and netlist. The
* integrator is closed around the sensor as in the converter and loaded by
* the reference network, both comparators and the drive buffer, with VA,
* VAB and VBB held at VDD/2. SNS_DRV steps by -2 Vd, then +2 Vd, in 1 ns; the
* lag is the first moment of OUTP's answer to each step.
.param c2={20p - c1}
.param vstep={2*0.0222*vdd}
.param tstep1=2u tstep2=6u
.csparam t1v={tstep1} t2v={tstep2}

* supply, bias cell, mid-supply holds
Vsup     vdd    0      {vdd}
Xbias    vdd 0 vdd ib_int ib_ca ib_cb ib_drv                        gadmora_bias
Vmid     vmid   0      {vdd/2}

* integrator around the sensor; Rfb sets the DC level only
Xint     vdd 0 ib_int vcmi com outp outn cms cms                     gadmora_int
C2       com    outp   {c2}
C1       drive  com    {c1}
Rfb      outp   com    1e9
Vdrive   drive  vmid   pwl(0 0 {tstep1} 0 {tstep1+1n} {-vstep} {tstep2} {-vstep} {tstep2+1n} 0)

* converter loads
Xref     vdd 0 vmid vmid vmid outp com dref ap an vcmi drv bp bn     gadmora_refnet
Xca      vdd 0 ib_ca ap an va vab                                   gadmora_compa
Xcb      vdd 0 ib_cb bp bn vb vbb                                   gadmora_compb
Xdrv     vdd 0 ib_drv dref drv                                      gadmora_drvbuf
Cw_out   outp   0      50f
Cw_com   com    0      30f

.control
set num_threads=1
tran 0.2n 10u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=12
let outp = v(outp)
wrdata step.txt outp
echo "tstep1_s = $&t1v"
echo "tstep2_s = $&t2v"
.endc
.end
