* ------------------------------------------------------------------------------
* maziq_xmit.spice : sense tap filters, input switches and clamp
* ------------------------------------------------------------------------------

.subckt maziq_xmit sp sn inp inn cal cal_n vdd vss

* The filter capacitors have their bottom plates on vdd, the rail that both taps
* follow. A common move of vdd then reaches both filter nodes through the
* capacitors as well as through the resistors, so a mismatch of the two time
* constants acts on the sense drop alone and not on the supply noise.

* ------------------------------------------------------------------------------
* Positive path, sp to inp
* ------------------------------------------------------------------------------

* pass gate and series resistor
XPASSP  fp1  vss  sp   vdd  sky130_fd_pr__pfet_01v8    w=2     l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ about 5 kohm, long channel for a steady on-resistance
XRP1    fp1  fp2  vdd  sky130_fd_pr__res_high_po  w=0.69  l=14    $ three 7 kohm segments hold the corner above 1 MHz with 2 pF on the input
XRP2    fp2  fp3  vdd  sky130_fd_pr__res_high_po  w=0.69  l=14    $ three 7 kohm segments hold the corner above 1 MHz with 2 pF on the input
XRP3    fp3  fp   vdd  sky130_fd_pr__res_high_po  w=0.69  l=14    $ three 7 kohm segments hold the corner above 1 MHz with 2 pF on the input

* filter capacitor
XCP1    fp   vdd  sky130_fd_pr__cap_mim_m3_1  w=15.65  l=15.65  $ 0.5 pF unit, 2 pF per side keeps kT/C near 45 uV
XCP2    fp   vdd  sky130_fd_pr__cap_mim_m3_1  w=15.65  l=15.65  $ 0.5 pF unit, 2 pF per side keeps kT/C near 45 uV
XCP3    fp   vdd  sky130_fd_pr__cap_mim_m3_1  w=15.65  l=15.65  $ 0.5 pF unit, 2 pF per side keeps kT/C near 45 uV
XCP4    fp   vdd  sky130_fd_pr__cap_mim_m3_1  w=15.65  l=15.65  $ 0.5 pF unit, 2 pF per side keeps kT/C near 45 uV
* wire load
CWP     fp   vdd  5f

* input switch and clamp
XSWP    inp  cal    fp   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum device, least channel charge
XCLP    inp  cal_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ equal to the switch so their charges cancel in part

* input capacitor, kT/C near 45 uV
XCIP1   inp  vdd  sky130_fd_pr__cap_mim_m3_1  w=15.65  l=15.65  $ 0.5 pF unit, 2 pF halves the latch kick left at each sample
XCIP2   inp  vdd  sky130_fd_pr__cap_mim_m3_1  w=15.65  l=15.65  $ 0.5 pF unit, 2 pF halves the latch kick left at each sample
XCIP3   inp  vdd  sky130_fd_pr__cap_mim_m3_1  w=15.65  l=15.65  $ 0.5 pF unit, 2 pF halves the latch kick left at each sample
XCIP4   inp  vdd  sky130_fd_pr__cap_mim_m3_1  w=15.65  l=15.65  $ 0.5 pF unit, 2 pF halves the latch kick left at each sample

* ------------------------------------------------------------------------------
* Negative path, sn to inn
* ------------------------------------------------------------------------------

* pass gate and series resistor
XPASSN  fn1  vss  sn   vdd  sky130_fd_pr__pfet_01v8    w=2     l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ about 5 kohm, long channel for a steady on-resistance
XRN1    fn1  fn2  vdd  sky130_fd_pr__res_high_po  w=0.69  l=14    $ three 7 kohm segments hold the corner above 1 MHz with 2 pF on the input
XRN2    fn2  fn3  vdd  sky130_fd_pr__res_high_po  w=0.69  l=14    $ three 7 kohm segments hold the corner above 1 MHz with 2 pF on the input
XRN3    fn3  fn   vdd  sky130_fd_pr__res_high_po  w=0.69  l=14    $ three 7 kohm segments hold the corner above 1 MHz with 2 pF on the input

* filter capacitor
XCN1    fn   vdd  sky130_fd_pr__cap_mim_m3_1  w=15.65  l=15.65  $ 0.5 pF unit, 2 pF per side keeps kT/C near 45 uV
XCN2    fn   vdd  sky130_fd_pr__cap_mim_m3_1  w=15.65  l=15.65  $ 0.5 pF unit, 2 pF per side keeps kT/C near 45 uV
XCN3    fn   vdd  sky130_fd_pr__cap_mim_m3_1  w=15.65  l=15.65  $ 0.5 pF unit, 2 pF per side keeps kT/C near 45 uV
XCN4    fn   vdd  sky130_fd_pr__cap_mim_m3_1  w=15.65  l=15.65  $ 0.5 pF unit, 2 pF per side keeps kT/C near 45 uV
* wire load
CWN     fn   vdd  5f

* input switch and clamp
XSWN    inn  cal    fn   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum device, least channel charge
XCLN    inn  cal_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ equal to the switch so their charges cancel in part

* input capacitor, kT/C near 45 uV
XCIN1   inn  vdd  sky130_fd_pr__cap_mim_m3_1  w=15.65  l=15.65  $ 0.5 pF unit, 2 pF halves the latch kick left at each sample
XCIN2   inn  vdd  sky130_fd_pr__cap_mim_m3_1  w=15.65  l=15.65  $ 0.5 pF unit, 2 pF halves the latch kick left at each sample
XCIN3   inn  vdd  sky130_fd_pr__cap_mim_m3_1  w=15.65  l=15.65  $ 0.5 pF unit, 2 pF halves the latch kick left at each sample
XCIN4   inn  vdd  sky130_fd_pr__cap_mim_m3_1  w=15.65  l=15.65  $ 0.5 pF unit, 2 pF halves the latch kick left at each sample

.ends maziq_xmit
