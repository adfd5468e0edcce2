comp bench: precharge level, decision time, output hold, calibration gain, power
* ------------------------------------------------------------------------------
* comp.sp : maziq_comp transient figures
* ------------------------------------------------------------------------------


* ==============================================================================
* Supplies and bias fixture
* ==============================================================================

* The bias copies maziq_bias: 5 uA into an nfet_01v8 W=2 L=2 diode (vbn) and
* 5 uA into an nfet_01v8 W=0.5 L=4 diode (vbc, near 1.2 V).
Vdd    vdd   0 {vdd}
Vbias  vddb  0 {vdd}
Ibn    vddb  vbn 5u
Ibc    vddb  vbc 5u
XBN    vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2   L=2 ad=0.58  as=0.58  pd=4.58 ps=4.58 nf=1
XBC    vbc vbc 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* ==============================================================================
* Clock, 40 MHz, first rise at 1 ns
* ==============================================================================

Vclk   clkd  0 pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
Rclk   clkd  clk_c 200

* ==============================================================================
* Inputs
* ==============================================================================

* Differential input is 0 in the first cycle (used by the trip search), then
* +10, +10, -10, -10, +10 uV in cycles 1 to 5, changed in each low phase.
* Vtrip adds half of a static differential input, the trip point.
Vcm    mid   0 {vdd}
Vstim  stim0 0 pwl(0 0 18n 0 19n 5u 68n 5u 69n -5u 118n -5u 119n 5u)
Vtrip  stim  stim0 0
Einp   inp   mid stim 0 1
Einn   inn   mid stim 0 -1
Vcp    vcp   0 0.9
Vcn    vcn   0 0.9

* ==============================================================================
* Device and load
* ==============================================================================

XDUT   inp inn vcp vcn clk_c vbn vbc dec decided vdd 0 maziq_comp
CL     dec   0 5f
XLP    decb  dec vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
XLN    decb  dec 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
CF     decided 0 4f
XFP    flagb decided vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XFN    flagb decided 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* The trip searches resolve a few microvolts, so the deck keeps reltol=1e-4
* where the header is looser.
.options reltol=1e-4

.csparam vdd={vdd}

.control
set num_threads=1
save v(dec) v(clk_c) v(xdut.outp) v(xdut.outn) i(vdd)

* ==============================================================================
* Trip searches
* ==============================================================================

* Bisections of the static input that balances the comparator, read from the
* latch outputs at the end of a high phase. The trip at vcp = vcn is read in
* the third cycle of a constant input, because a drawn comparator settles
* there a few tens of uV away from its first decision. The trips at +/-0.1 V
* of calibration step use the first cycle.
setplot const
let dcal = vector(3)
let dcal[0] = 0
let dcal[1] = 0.1
let dcal[2] = -0.1
let trip = vector(3)
alter vstim pwl = [ 0 0 1 0 ]
let idx = 0
while idx < 3
  alter vcp dc = 0.9 + const.dcal[const.idx]/2
  alter vcn dc = 0.9 - const.dcal[const.idx]/2
  let lo = -0.1
  let hi = 0.1
  let midv = 0
  let step = 0
  while step < 18
    let midv = (lo + hi)/2
    alter vtrip dc = const.midv/2
    if idx = 0
      tran 20p 62n 0 20p
    else
      tran 20p 12n 0 20p
    end
    let last = length(v(xdut.outp)) - 1
    let dd = v(xdut.outp)[last] - v(xdut.outn)[last]
    if dd > 0
      let const.hi = const.midv
    else
      let const.lo = const.midv
    end
    destroy $curplot
    setplot const
    let step = step + 1
  end
  let trip[idx] = (lo + hi)/2
  let idx = idx + 1
end
let a_cal = -(trip[1] - trip[2])/(dcal[1] - dcal[2])
let offset_uv = 1e6*trip[0]
echo "a_cal = $&a_cal"
echo "offset_uv = $&offset_uv"

* ==============================================================================
* Clocked run, cycles 0 to 5
* ==============================================================================

* The drawn comparator has an offset of its own, so the sequence is applied
* about the trip point just found.
alter vcp dc = 0.9
alter vcn dc = 0.9
alter vtrip dc = const.trip[0]/2
alter vstim pwl = [ 0 0 18n 0 19n 5u 68n 5u 69n -5u 118n -5u 119n 5u ]

* The maximum step stays near the regeneration time constant. At 0.5 ns the
* trapezoidal rule inverts the growing latch mode and decisions come out wrong.
tran 20p 140n 0 20p

let half = vdd/2
let dec_hi = 0.9*vdd
let dec_lo = 0.1*vdd
meas tran precharge_v find v(xdut.outp) at=50n
meas tran t_fall trig v(clk_c) val=half rise=4 targ v(dec) val=dec_lo fall=1 td=76n
meas tran t_rise trig v(clk_c) val=half rise=6 targ v(dec) val=dec_hi rise=1 td=126n
* dec is held from 9 ns after a rise, when the drawn comparator's slowest
* decision has settled, to just after the next decision's rise.
meas tran one_min min v(dec) from=35n to=76.25n
meas tran zero_max max v(dec) from=85n to=126.25n
meas tran i_avg avg i(vdd) from=26n to=126n

* ngspice reads < and > in a control line as redirection, so use lt and gt
let decision_ns = 1e9*max(t_fall, t_rise)
let dec_holds = (one_min gt 0.8*vdd) and (zero_max lt 0.2*vdd)
let power_uw = -1e6*i_avg*vdd
echo "precharge_v = $&precharge_v"
echo "decision_ns = $&decision_ns"
echo "dec_holds = $&dec_holds"
echo "power_uw = $&power_uw"
.endc

.end
