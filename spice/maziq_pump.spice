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
XDHIP  hold   hold_n vdd    vdd    sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, three gates
XDHIN  hold   hold_n vss    vss    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, three gates

* gear inverter
XDGP   gear_n gear   vdd    vdd    sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ static
XDGN   gear_n gear   vss    vss    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ static

* preset inverter
XDRP   pre_n  pre    vdd    vdd    sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, the preset pfet is slow enough
XDRN   pre_n  pre    vss    vss    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, the preset pfet is slow enough

* ------------------------------------------------------------------------------
* Source levels
* ------------------------------------------------------------------------------
* The chain is a copy of the vpre replica in maziq_bias, so vpre sits at the
* midpoint of high and low. Keep the two chains identical.
XLE    top    vss    vdd    vdd    sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copy of the replica enable switch
XLPD   high   high   top    top    sky130_fd_pr__pfet_01v8_lvt W=10   L=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6 nf=1 $ wide, small drop keeps the span
XLPA   mid    mid    high   high   sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4    ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ weak, sets chain current and span
XLPB   low    low    mid    mid    sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4    ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ same as XLPA, own well
XLND   low    low    vss    vss    sky130_fd_pr__nfet_01v8_lvt W=10   L=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6 nf=1 $ wide, small drop keeps the span

* The fine levels are taps of a divider across the span. Its three diodes carry
* one current and sit in their own wells, so the midpoint of hfine and lfine
* is that of high and low, which vpre copies. The middle diode is 19 times as
* wide per length as the outer two, so it takes about a fifth of the span at
* tt (0.21 to 0.25 V over the corners) where equal diodes take a third. The
* divider draws 25 nA at tt and 0.5 uA at ff_hot, and moves mid by under 4 mV.
XQA    hfine  hfine  high   high   sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2    ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ half of XLPA's length, loads the chain lightly
XQB    lfine  lfine  hfine  hfine  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ sets the fine span, see above
XQC    low    low    lfine  lfine  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2    ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ same as XQA, keeps the taps symmetric
XLCH   hfine  vss    sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ supplies the fine transfer charge
XLCL   lfine  vss    sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ supplies the fine transfer charge

* ------------------------------------------------------------------------------
* Source select by gear
* ------------------------------------------------------------------------------
* The coarse gear charges from the rails, the fine gear from hfine and lfine.
* hsrc sits at vdd through the coarse gear, and an lvt XSHF there leaked 200 nA
* into hfine at ff_hot, so XSHF is a standard pfet in a well of its own on
* hsrc, which still passes hfine (0.92 V) at ss_cold.
XSHC   hsrc   gear_n vdd    vdd    sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ coarse, rail
XSHF   hsrc   gear   hfine  hsrc   sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ fine, body on hsrc
XSLC   lsrc   gear   vss    vss    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ coarse, rail
XSLF   lsrc   gear_n lfine  vss    sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ fine, lvt passes lfine at ss_cold

* ------------------------------------------------------------------------------
* Fine transfer node
* ------------------------------------------------------------------------------
* xfer carries only these four devices, in two shared strips, so no gear
* switch loads it. Its charge per event is about 2 fF (devices and wiring)
* times the fine level less vcal, plus the kick of its own switches, which at
* ff_hot is most of it. The hold pfet balances the hold nfet's channel charge,
* which otherwise lifted both reservoirs by up to 23 uV at every event.
XSH    xfer   p1_n   hsrc   vdd    sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ shortest lvt pfet, a standard one left hfine unpassed at ss_cold
XSL    xfer   n1     lsrc   vss    sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, lvt passes lfine at ss_cold
XH1    xfer   hold   stack  vss    sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum channel charge
XH1P   xfer   hold_n stack  vdd    sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ shortest lvt pfet, charge balance

* ------------------------------------------------------------------------------
* Coarse transfer onto the stack node
* ------------------------------------------------------------------------------
* The gear capacitor sits on the stack node between the hold switches, so no
* gear switch loads xfer. In the fine gear the series selects open, and their
* inner nodes float with the stack, so the stack only returns to vcal.
XCS    hcor   gear_n hsrc   vdd    sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ coarse select, off at hfine in the fine gear
XCH    stack  p1_n   hcor   vdd    sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum
XCT    lcor   gear   lsrc   vss    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ coarse select, off at lfine in the fine gear
XCL    stack  n1     lcor   vss    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum
XCG    stack  vss    sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 $ with about 6 fF of stack wiring sets the coarse step

* ------------------------------------------------------------------------------
* Hold switches and reservoir
* ------------------------------------------------------------------------------
* The nfet alone stops conducting near vcal + 0.8 V at ss_cold, so a coarse up
* event there moved under a tenth of its charge. The pfet carries it.
XH2    stack  hold   vcal   vss    sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum channel charge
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
* A complementary pair, because near vpre at ss_cold either device alone sits
* at its threshold. From either rail these sizes leave the reservoir within
* 0.3 mV of vpre after 800 ns, and half of them left 11 mV.
XRN    vcal   pre    vpre   vss    sky130_fd_pr__nfet_01v8_lvt W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ preset, see above
XRP    vcal   pre_n  vpre   vdd    sky130_fd_pr__pfet_01v8_lvt W=4    L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ preset, see above

.ends maziq_pump
