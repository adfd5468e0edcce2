noise bench: input-referred comparator noise at the balanced evaluation point
* ------------------------------------------------------------------------------
* noise.sp : maziq_comp .noise estimate
* ------------------------------------------------------------------------------


* ==============================================================================
* Supplies and bias fixture
* ==============================================================================

* Same bias copy as comp.sp.
Vdd    vdd   0 {vdd}
Vbias  vddb  0 {vdd}
Ibn    vddb  vbn 5u
Ibc    vddb  vbc 5u
XBN    vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2   L=2 ad=0.58  as=0.58  pd=4.58 ps=4.58 nf=1
XBC    vbc vbc 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* ==============================================================================
* Evaluation operating point
* ==============================================================================

* The clock is held high, so the equalizer is off and the latch tail is
* boosted. With equal inputs the latch rests at its balanced (metastable)
* point. The calibration foot conducts only in the low phase, so its gate
* (the clock inverter output) is overridden high to keep the calibration
* pair's noise in the estimate. This is pessimistic, because the preamplifier
* loads then carry the calibration current as well.
Vclk   clk_c 0 {vdd}
Vcal   xdut.clk_b 0 {vdd}
Vin    inp   vdd dc 0 ac 1
Vref   inn   vdd 0
Vcp    vcp   0 0.9
Vcn    vcn   0 0.9

XDUT   inp inn vcp vcn clk_c vbn vbc dec decided vdd 0 maziq_comp
CL     dec   0 5f

* Shorts the latch outputs while the balance is searched, opened for the estimate
Rbal   xdut.outp xdut.outn 1m

* ==============================================================================
* Reservoir level
* ==============================================================================

* A bias block of its own, connected to nothing else, gives the level vpre
* that the pumps settle to at this corner.
Iref   vddb  iref  5u
Ven    en    0     {vdd}
XBIAS  iref  en    en    vbn_r vbc_r vpre vdd 0 maziq_bias

.param latch_level = 1.2
* The balanced operating point needs reltol=1e-4, and KLU breaks .noise, so
* this deck keeps its own options whatever the header sets.
.options reltol=1e-4 sparse

.nodeset v(xdut.outp)={latch_level} v(xdut.outn)={latch_level}
.csparam vdd={vdd}

* The latch resets its differential state every cycle, so the integration
* starts at 100 kHz, where the calibration windows auto-zero slower terms.
* Output noise is integrated over the latch's own single-pole response and
* divided by its low-frequency gain. At the balanced point that pole is the
* regeneration rate 1/tau, and the result equals the input-referred density
* times the noise bandwidth 1/(4 tau) of a latch released from balance.
.control
set num_threads=1
setplot const
let level = 0
let sign_lo = 0
let dd = 0
let imbalance_mv = 0
let total = 0
let latch_level = 0
op
let const.level = v(vpre)
setplot const
echo "reservoir_level_v = $&level"

* ==============================================================================
* Balanced point
* ==============================================================================

* With mismatch the latch sits off balance at vcp = vcn, and a free latch
* settles on either side, so its imbalance can't steer a search. With the
* outputs shorted, the current through the short is a smooth function of
* vcp - vcn and is zero where calibration would hold the latch balanced.
setplot const
let lo = -0.2
let hi = 0.2
alter vcp dc = const.level + const.lo/2
alter vcn dc = const.level - const.lo/2
op
let const.sign_lo = v(xdut.outp) - v(xdut.outn)
setplot const
let step = 0
while step < 30
  let midv = (lo + hi)/2
  alter vcp dc = const.level + const.midv/2
  alter vcn dc = const.level - const.midv/2
  op
  let const.dd = v(xdut.outp) - v(xdut.outn)
  setplot const
  if dd*sign_lo > 0
    let lo = midv
  else
    let hi = midv
  end
  let step = step + 1
end
let correction = (lo + hi)/2
alter vcp dc = const.level + const.correction/2
alter vcn dc = const.level - const.correction/2
op
let const.latch_level = v(xdut.outp)
setplot const

* A free latch at the balance point still lands on either side unless the
* solver starts at the balanced level, so the node set is moved there.
alterparam latch_level = $&latch_level
reset
alter vcp dc = const.level + const.correction/2
alter vcn dc = const.level - const.correction/2
alter rbal = 1e15
op
let const.imbalance_mv = 1e3*(v(xdut.outp) - v(xdut.outn))
setplot const
let correction_mv = 1e3*correction
echo "correction_mv = $&correction_mv"
echo "imbalance_mv = $&imbalance_mv"

* ==============================================================================
* Estimate
* ==============================================================================
noise v(xdut.outp, xdut.outn) vin dec 20 100k 100G
let const.total = onoise_total
setplot previous
let gain_lf = onoise_spectrum[0]/inoise_spectrum[0]
let vn_in_uv = 1e6*const.total/gain_lf
echo "gain_lf = $&gain_lf"
echo "vn_in_uv = $&vn_in_uv"
.endc

.end
