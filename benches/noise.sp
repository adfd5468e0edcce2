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

XDUT   inp inn vcp vcn clk_c vbn vbc dec vdd 0 maziq_comp
CL     dec   0 5f

.nodeset v(xdut.outp)=1.2 v(xdut.outn)=1.2
.csparam vdd={vdd}

* The latch resets its differential state every cycle, so the integration
* starts at 100 kHz, where the calibration windows auto-zero slower terms.
* Output noise is integrated over the latch's own single-pole response and
* divided by its low-frequency gain. At the balanced point that pole is the
* regeneration rate 1/tau, and the result equals the input-referred density
* times the noise bandwidth 1/(4 tau) of a latch released from balance.
.control
set num_threads=1
op
let imbalance_mv = 1e3*(v(xdut.outp) - v(xdut.outn))
noise v(xdut.outp, xdut.outn) vin dec 20 100k 100G
setplot noise1
let gain_lf = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let vn_in_uv = 1e6*onoise_total/noise1.gain_lf
echo "imbalance_mv = $&op1.imbalance_mv"
echo "gain_lf = $&noise1.gain_lf"
echo "vn_in_uv = $&vn_in_uv"
.endc

.end
