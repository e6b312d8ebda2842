model_frontend: comparators, lead networks and sensor drive around an ideal integrator
* ============================================================================
* model_frontend.sp        Loop terms of the timing model at C1 = {c1}
* ============================================================================
* Run by gadmora.model_bench after the corner's header and netlist. Every
* block but the integrator is the converter's own. The integrator is replaced
* by its ideal, so that the edges measure the comparator, lead and drive
* terms alone; the integrator's terms come from its own bench. The
* integrator state starts beyond comparator A's upper level, so A and B start
* in the state of a falling ramp.
.param c2={20p - c1}
.param tloop={4*62.5k*(9*(20p - c1) - c1)}
.csparam tstop={3.5*tloop + 25u}
* tight as in the transfer bench: at the default reltol each half period
* of the front end wandered by a few ns from one loop to the next
.options reltol=1e-5

* supply through its source resistance
Vsup     vsup   0      {vdd}
Rsup     vsup   vdd    0.5

* converter blocks, EN high
Xbias    vdd 0 vdd ib_int ib_ca ib_cb ib_drv                        gadmora_bias
Xcompa   vdd 0 ib_ca ap an va vab                                   gadmora_compa
Xcompb   vdd 0 ib_cb bp bn vb vbb                                   gadmora_compb
Xref     vdd 0 va vab vbb outp com dref ap an vcmi drv bp bn        gadmora_refnet
Xdrv     vdd 0 ib_drv dref drv                                      gadmora_drvbuf

* estimated wire loads and the mixer's inputs, as in the converter
Cw_va    va     0      35f
Cw_vab   vab    0      20f
Cw_vb    vb     0      35f
Cw_vbb   vbb    0      20f
Cw_out   outp   0      50f
Cw_drv   drv    0      50f

* sensor C1 into the virtual ground, held at VCMI
C1       drv    com    {c1}
Ecm      vcmx   0      vcmi   0   1
Vground  com    vcmx   0

* ideal integrator: the charge into the virtual ground leaves C2's far plate
Fint     state  0      Vground  1
C2       state  vcmx   {c2}
Rleak    state  vcmx   1e12
Eout     outp   0      state  0   1
.ic v(state)={vdd/2 + 0.5}

.control
set num_threads=1
save v(va) v(vb) v(outp) v(drv) v(ap) v(an) v(bp) v(bn)
tran 2n $&tstop 0 5n
set wr_singlescale
set wr_vecnames
option numdgt=12
let va = v(va)
let vb = v(vb)
let outp = v(outp)
let drv = v(drv)
let ap = v(ap)
let an = v(an)
let bp = v(bp)
let bn = v(bn)
wrdata frontend.txt va vb outp drv ap an bp bn
.endc
.end
