Gadmora transfer: T1, T2 and the recovered ratio at one sensor value
* ============================================================================
* transfer.sp              Ratio error at C1 = {c1}, C2 = 20 pF - C1
* ============================================================================
.param tramp = 2u
.param cpar = 1e-18
.include $ROOT/benches/harness.sp
.param tloop = {4*62.5k*(9*(20p - c1) - c1)}
* the two loop periods measured start after 100 us, the start-up row's limit,
* at every corner and C1; settle_loops can make the record longer
.param settle_loops = 4.5
.csparam tstop = {max(settle_loops*tloop + 10u, 100u + 2.5*tloop)}
.options reltol=1e-5

* extra sensor parasitics from SNS_OUT and SNS_DRV to ground, 0 by default
.param cextout = 0
.param cextdrv = 0
CXOUT    sns_out  0        {cextout}
CXDRV    sns_drv  0        {cextdrv}

* wave = 1 also writes SNS_COM, SNS_OUT and VA into ringing.txt (doc/ringing.py);
* the two sensor nodes are saved only then, so normal runs are unchanged
.param wave = 0
.csparam waveval = {wave}

.control
save v(vmix) v(xdut.va)
if waveval > 0.5
  save v(sns_com) v(sns_out)
end
tran 2n $&tstop 0 20n
let vmix = v(vmix)
let va = v(xdut.va)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop.txt vmix va
if waveval > 0.5
  let sns_com = v(sns_com)
  let sns_out = v(sns_out)
  wrdata ringing.txt sns_com sns_out va
end
.endc
.end
