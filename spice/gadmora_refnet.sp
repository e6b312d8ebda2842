* ============================================================================
* gadmora_refnet.sp        Ratio resistors, lead network and VCMI
* ============================================================================
* K1 = (a+b)/((1-a)*c) is set by three two-resistor ratios. The ramp drive X
* only scales T1 and T2, so its chain is built for speed and low current.
* res_high_po: R = 325*(l+0.247)/w + 346/(w+0.156) ohm (body plus heads),
* with w less 0.0672*(0.69-w) below w = 0.69.
* cap_mim_m3_1: C = 2 fF/um^2 * (w+0.15)*(l+0.15).

* ----------------------------------------------------------------------------
* Poly line of ten contacted runs
* ----------------------------------------------------------------------------
* The kit model puts a resistor's poly capacitance half at each end, so a long
* run whose ends move would settle as a lumped RC. Every such resistor here is
* drawn as ten equal runs joined in metal, each with its own heads, and its
* run length l is chosen so that the ten together give the listed total.
.subckt gadmora_poly_line A B SUB w=1 l=10
XS1   A     n1    SUB  sky130_fd_pr__res_high_po  w={w}  l={l}
XS2   n1    n2    SUB  sky130_fd_pr__res_high_po  w={w}  l={l}
XS3   n2    n3    SUB  sky130_fd_pr__res_high_po  w={w}  l={l}
XS4   n3    n4    SUB  sky130_fd_pr__res_high_po  w={w}  l={l}
XS5   n4    n5    SUB  sky130_fd_pr__res_high_po  w={w}  l={l}
XS6   n5    n6    SUB  sky130_fd_pr__res_high_po  w={w}  l={l}
XS7   n6    n7    SUB  sky130_fd_pr__res_high_po  w={w}  l={l}
XS8   n7    n8    SUB  sky130_fd_pr__res_high_po  w={w}  l={l}
XS9   n8    n9    SUB  sky130_fd_pr__res_high_po  w={w}  l={l}
XS10  n9    B     SUB  sky130_fd_pr__res_high_po  w={w}  l={l}
.ends gadmora_poly_line

* ----------------------------------------------------------------------------
* Reference network
* ----------------------------------------------------------------------------
.subckt gadmora_refnet VDD VSS VA VAB VBB OUTP COM DREF AP AN VCMI DRV BP BN EN FFA FFB

* rail dividers' supply, cut with EN low
* The header carries the three dividers' 11 uA, so 14 Ohm drops 0.15 mV. The
* drop is common to DREF, AN and VCMR and moves each by under 0.1 mV. With EN
* low every divider and node here falls to VSS, where the comparators hold
* their outputs, so no static path is left.
XMeni  ENB    EN     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ logic gate, no static current
XMenp  ENB    EN     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ logic gate, no static current
XMhdr  VDDR   ENB    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=360 l=0.15 nf=36 ad=52.2 as=53.65 pd=428.6 ps=441.2  $ 14 Ohm at ss, 1.62 V, -20 C; high Vt leaks 2 nA at ff_hot, where pfet_01v8 leaks 3 uA

* ramp drive: X = VDD/2 +- 270 mV open circuit, Thevenin 187k
XRXA   VA     X      VSS  gadmora_poly_line  w=0.5  l=41.99   $ 288k, 2.2 uA chain
XRXB   X      MIDX   VSS  gadmora_poly_line  w=0.5  l=17.37   $ 124k
XRXC   MIDX   XB     VSS  gadmora_poly_line  w=0.5  l=17.37   $ 124k, complement cancels the switched current
XRXD   XB     VAB    VSS  gadmora_poly_line  w=0.5  l=41.99   $ 288k
XR7    X      COM    VSS  gadmora_poly_line  w=0.5  l=35.84   $ 246k: 0.62 uA ramp from X at 153 mV, so integrator offsets stay small against it

* ramp feedforward into the integrator's input cascodes (FFA on DA, FFB on DB)
* Each reversal of the ramp must reverse the Miller current Cc*dOUTP/dt. Left
* to the input pair, that takes a swing of 2*slope/wu at SNS_COM, which charges
* any parasitic there: 10 pF on SNS_COM would add 15 ns to T2 at C1 = 15 pF. X's
* swing through Rff gives the current instead. It is right for one C2 only,
* set near the smallest, 5 pF, where T2 is shortest. Narrow runs keep the
* line's own delay (R*C/pi^2) near 0.1 us.
XRFA   X      FFA    VSS  gadmora_poly_line  w=0.35 l=547.4   $ 5.45M: set on the parasitics bench, worst shifts at C1 = 15 pF balanced between -20 and 85 C
XRFB   XB     FFB    VSS  gadmora_poly_line  w=0.35 l=547.4   $ matches XRFA on the other side

* sensor drive level: c = Rp/(Rp+R5) = 2/45, Vd = 40 mV at 1.8 V
* DREF must settle to 0.1% before comparator B decides, 0.5 us after A's
* edge at C1 = 15 pF. The divider is therefore held at Rp = 50k (9 uA) and R5
* is a narrow 1.6 mm line whose own settling is about 10 ns. A MIM-compensated
* divider was not used because its error decays with Rth*(C5+Cp), 0.4 us or
* more, unless the capacitor ratio, poly and buffer capacitance match to 0.1%.
* R5, RT and RB share one width, so poly edge bias leaves c unchanged at the
* process corners (a w = 0.5 R5 against w = 2 RT moved K1 by 1.6%).
XR5    VA     DREF   VSS  gadmora_poly_line  w=0.5  l=159.77  $ 1.075M = 21.5*Rp; 800 um2, 0.07% match
XRT1   VDDR   DREF   VSS  gadmora_poly_line  w=0.5  l=58.79   $ 400k; four in parallel give RT = 100k
XRT2   VDDR   DREF   VSS  gadmora_poly_line  w=0.5  l=58.79   $ 400k
XRT3   VDDR   DREF   VSS  gadmora_poly_line  w=0.5  l=58.79   $ 400k
XRT4   VDDR   DREF   VSS  gadmora_poly_line  w=0.5  l=58.79   $ 400k
XRB1   DREF   VSS    VSS  gadmora_poly_line  w=0.5  l=58.79   $ 400k; RB = 100k, so Rp = 50k from 1200 um2 a side
XRB2   DREF   VSS    VSS  gadmora_poly_line  w=0.5  l=58.79   $ 400k
XRB3   DREF   VSS    VSS  gadmora_poly_line  w=0.5  l=58.79   $ 400k
XRB4   DREF   VSS    VSS  gadmora_poly_line  w=0.5  l=58.79   $ 400k

* comparator A positive input: a = R1/(R1+R2) = 0.4
XR1    OUTP   AP     VSS  gadmora_poly_line  w=1    l=121.91  $ 400k, 0.06% match
XR2    AP     VA     VSS  gadmora_poly_line  w=1    l=183.45  $ 600k, positive feedback
XCL1   AP     OUTP        sky130_fd_pr__cap_mim_m3_1 w=26.68  l=26.68   $ 1.44 pF, lead R1*(a*CL1-(1-a)*(CL2+Cp)) = 53 ns with comparator A's 0.45 pF at AP: set with the ramp feedforward
XCL2   AP     VA          sky130_fd_pr__cap_mim_m3_1 w=11.85  l=11.85   $ 0.29 pF = CL1/5: A's edge reaches AP at once, above the charge jump
XCK    OUTP   VAB         sky130_fd_pr__cap_mim_m3_1 w=9.61   l=9.61    $ 0.19 pF = CL1*CL2/(CL1+CL2+Cp): cancels the VA edge passed to OUTP

* comparator B inputs: OUTP against DRV through a divider of three equal
* resistors, so B still switches where OUTP crosses DRV. B's delay would tilt
* the transfer across C1. The ramp feedforward, set for the smallest C2,
* leaves SNS_COM an offset that grows with C2, which acts on T2 as about 14 ns
* of lead at B, so the capacitors across the outer legs keep only 4 ns of lead
* and pass the steps of OUTP and DRV to B's inputs.
XRBA   OUTP   BP     VSS  gadmora_poly_line  w=0.35 l=29.24   $ 300k: the drive buffer (1/Gm near 1.8k) sees 900k, so SNS_DRV follows OUTP a third as much; w = 0.35 for the least poly C, 41 fF a line
XCBA   BP     OUTP        sky130_fd_pr__cap_mim_m3_1 w=8.85  l=8.85    $ 0.16 pF: lead R*(2*CBA-Cg-2*Cd)/3 = 4 ns with B's 164 fF a side and 60 fF across, set with the ramp feedforward
XRBM   BP     BN     VSS  gadmora_poly_line  w=0.35 l=29.24   $ 300k, B sees a third of OUTP - DRV at DC
XRBB   BN     DRV    VSS  gadmora_poly_line  w=0.35 l=29.24   $ 300k, matches XRBA
XCBB   BN     DRV         sky130_fd_pr__cap_mim_m3_1 w=8.85  l=8.85    $ matches XCBA: DRV's step reaches BN at once

* comparator A reference: b = -Rp/(Rp+R3) = -0.16, from VBB, rails hold the midpoint
XR3    VBB    AN     VSS  gadmora_poly_line  w=1    l=662.7   $ 2.16M, gate load only; w = 1 for 0.04% match
XRNT   VDDR   AN     VSS  gadmora_poly_line  w=1    l=251.67  $ 822k, 2500 um2
XRNB   AN     VSS    VSS  gadmora_poly_line  w=1    l=251.67  $ 822k, Rp = 411k, 1.1 uA

* common-mode references, lumped: VCMR and VCMI stay still
XRV1   VDDR   VCMR   VSS  sky130_fd_pr__res_high_po  w=1    l=2459.2 $ 800k, 1.1 uA divider
XRV2   VCMR   VSS    VSS  sky130_fd_pr__res_high_po  w=1    l=2459.2 $ 800k
XCV1   VCMR   VSS         sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57  $ 4 pF, pole 0.1 MHz
XRV3   VCMR   VCMI   VSS  sky130_fd_pr__res_high_po  w=1    l=2459.2 $ 800k, second filter section
XCV2   VCMI   VSS         sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57  $ 4 pF, VCMI carries no DC current

* estimated wire loads
Cw_x     X     VSS  10f   $ estimated wire load
Cw_dref  DREF  VSS  10f   $ estimated wire load
Cw_ap    AP    VSS  10f   $ estimated wire load
Cw_an    AN    VSS  10f   $ estimated wire load
Cw_vcmr  VCMR  VSS  10f   $ estimated wire load

.ends gadmora_refnet

