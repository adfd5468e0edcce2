* ------------------------------------------------------------------------------
* maziq_pump.spice : calibration charge pump with gear and preset
* ------------------------------------------------------------------------------
.subckt maziq_pump vcal p1 p2 n1 n2 gear pre vpre vdd vss

* ------------------------------------------------------------------------------
* Local drivers
* ------------------------------------------------------------------------------
* p1 inverter
XDP1P  p1_n   p1     vdd    vdd    sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, light load
XDP1N  p1_n   p1     vss    vss    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, light load

* hold drive, p2 or n2
XDHP1  hold_x p2     vdd    vdd    sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum NOR
XDHP2  hold_n n2     hold_x vdd    sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum NOR
XDHN1  hold_n p2     vss    vss    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum NOR
XDHN2  hold_n n2     vss    vss    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum NOR
XDHIP  hold   hold_n vdd    vdd    sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, two gates
XDHIN  hold   hold_n vss    vss    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, two gates

* gear inverter
XDGP   gear_n gear   vdd    vdd    sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ static
XDGN   gear_n gear   vss    vss    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ static

* ------------------------------------------------------------------------------
* Fine source levels
* ------------------------------------------------------------------------------
* The chain is a copy of the vpre replica in maziq_bias, so vpre sits at the
* midpoint of high and low. Keep the two chains identical. Only the fine gear
* draws on it. The coarse gear charges from the rails, because the chain's few
* nA at ss_cold let high and low droop by 0.2 V over a run of coarse events.
XLE    top    vss    vdd    vdd    sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copy of the replica enable switch
XLPD   high   high   top    top    sky130_fd_pr__pfet_01v8_lvt W=10   L=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6 nf=1 $ wide, small drop keeps the span
XLPA   mid    mid    high   high   sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4    ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ weak, sets chain current and span
XLPB   low    low    mid    mid    sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4    ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ same as XLPA, own well
XLND   low    low    vss    vss    sky130_fd_pr__nfet_01v8_lvt W=10   L=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6 nf=1 $ wide, small drop keeps the span
XLCH   high   vss    sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ supplies the fine transfer charge
XLCL   low    vss    sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ supplies the fine transfer charge

* ------------------------------------------------------------------------------
* Source select by gear
* ------------------------------------------------------------------------------
XSHC   hsrc   gear_n vdd    vdd    sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ coarse, rail
XSHF   hsrc   gear   high   vdd    sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ fine, chain
XSLC   lsrc   gear   vss    vss    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ coarse, rail
XSLF   lsrc   gear_n low    vss    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ fine, chain

* ------------------------------------------------------------------------------
* Transfer node
* ------------------------------------------------------------------------------
XSH    xfer   p1_n   hsrc   vdd    sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, transfer node parasitic
XSL    xfer   n1     lsrc   vss    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, transfer node parasitic

* gear capacitor
XGN    xfer   gear   gtop   vss    sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ lvt pair conducts over the whole span
XGP    xfer   gear_n gtop   vdd    sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ lvt pair conducts over the whole span
XCG    gtop   vss    sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 $ sets the coarse step

* ------------------------------------------------------------------------------
* Hold switches and reservoir
* ------------------------------------------------------------------------------
* The nfets alone stop conducting near vcal + 0.8 V at ss_cold, so an up
* event there moved under a tenth of its charge. The pfets carry it.
XH1    xfer   hold   stack  vss    sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum channel charge
XH2    stack  hold   vcal   vss    sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum channel charge
XH1P   xfer   hold_n stack  vdd    sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ shortest lvt pfet
XH2P   stack  hold_n vcal   vdd    sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ shortest lvt pfet
XCR1   vss    vcal   vss    vss    sky130_fd_pr__nfet_01v8_lvt W=20   L=8    ad=5.8  as=5.8  pd=40.6 ps=40.6 nf=1 $ reservoir, 1280 um2 in eight, lvt stays inverted at 0.8 V
XCR2   vss    vcal   vss    vss    sky130_fd_pr__nfet_01v8_lvt W=20   L=8    ad=5.8  as=5.8  pd=40.6 ps=40.6 nf=1 $ reservoir, 1280 um2 in eight, lvt stays inverted at 0.8 V
XCR3   vss    vcal   vss    vss    sky130_fd_pr__nfet_01v8_lvt W=20   L=8    ad=5.8  as=5.8  pd=40.6 ps=40.6 nf=1 $ reservoir, 1280 um2 in eight, lvt stays inverted at 0.8 V
XCR4   vss    vcal   vss    vss    sky130_fd_pr__nfet_01v8_lvt W=20   L=8    ad=5.8  as=5.8  pd=40.6 ps=40.6 nf=1 $ reservoir, 1280 um2 in eight, lvt stays inverted at 0.8 V
XCR5   vss    vcal   vss    vss    sky130_fd_pr__nfet_01v8_lvt W=20   L=8    ad=5.8  as=5.8  pd=40.6 ps=40.6 nf=1 $ reservoir, 1280 um2 in eight, lvt stays inverted at 0.8 V
XCR6   vss    vcal   vss    vss    sky130_fd_pr__nfet_01v8_lvt W=20   L=8    ad=5.8  as=5.8  pd=40.6 ps=40.6 nf=1 $ reservoir, 1280 um2 in eight, lvt stays inverted at 0.8 V
XCR7   vss    vcal   vss    vss    sky130_fd_pr__nfet_01v8_lvt W=20   L=8    ad=5.8  as=5.8  pd=40.6 ps=40.6 nf=1 $ reservoir, 1280 um2 in eight, lvt stays inverted at 0.8 V
XCR8   vss    vcal   vss    vss    sky130_fd_pr__nfet_01v8_lvt W=20   L=8    ad=5.8  as=5.8  pd=40.6 ps=40.6 nf=1 $ reservoir, 1280 um2 in eight, lvt stays inverted at 0.8 V

* MIM over the reservoir, both layers, one pair per MOS unit
XCM1   vcal   vss    sky130_fd_pr__cap_mim_m3_1 W=20 L=8
XCM2   vcal   vss    sky130_fd_pr__cap_mim_m3_1 W=20 L=8
XCM3   vcal   vss    sky130_fd_pr__cap_mim_m3_1 W=20 L=8
XCM4   vcal   vss    sky130_fd_pr__cap_mim_m3_1 W=20 L=8
XCM5   vcal   vss    sky130_fd_pr__cap_mim_m3_1 W=20 L=8
XCM6   vcal   vss    sky130_fd_pr__cap_mim_m3_1 W=20 L=8
XCM7   vcal   vss    sky130_fd_pr__cap_mim_m3_1 W=20 L=8
XCM8   vcal   vss    sky130_fd_pr__cap_mim_m3_1 W=20 L=8
XCN1   vss    vcal   sky130_fd_pr__cap_mim_m3_2 W=20 L=8
XCN2   vss    vcal   sky130_fd_pr__cap_mim_m3_2 W=20 L=8
XCN3   vss    vcal   sky130_fd_pr__cap_mim_m3_2 W=20 L=8
XCN4   vss    vcal   sky130_fd_pr__cap_mim_m3_2 W=20 L=8
XCN5   vss    vcal   sky130_fd_pr__cap_mim_m3_2 W=20 L=8
XCN6   vss    vcal   sky130_fd_pr__cap_mim_m3_2 W=20 L=8
XCN7   vss    vcal   sky130_fd_pr__cap_mim_m3_2 W=20 L=8
XCN8   vss    vcal   sky130_fd_pr__cap_mim_m3_2 W=20 L=8

* preset
XR1    vcal   pre    pstack vss    sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 32 cycles settle two reservoirs
XR2    pstack pre    vpre   vss    sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 32 cycles settle two reservoirs

.ends maziq_pump
