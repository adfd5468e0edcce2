noise_transient bench: comparator decisions at static inputs with seeded device noise
* ------------------------------------------------------------------------------
* noise_transient.sp : transient cross-check of the .noise estimate
* ------------------------------------------------------------------------------


* ==============================================================================
* Supplies and bias fixture
* ==============================================================================

* Same bias copy as comp.sp, shared by every instance.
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

* ==============================================================================
* Calibration at the balanced correction of the noise bench
* ==============================================================================

Vcp    vcp   0 $VCP
Vcn    vcn   0 $VCN

* ==============================================================================
* Comparators, one for each static input
* ==============================================================================

$INSTANCES

.csparam vdd={vdd}

.control
set num_threads=1
save $SAVES
tran 0.1n $STOP 0 $TMAX
wrdata $OUTPUT $SAVES
rusage totiter traniter trantime
.endc

.end
