* ------------------------------------------------------------------------------
* maziq_bias.spice : tail bias from IREF and vpre replica
* ------------------------------------------------------------------------------
.subckt maziq_bias iref en pre vbn vbc vpre vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XEP    en_n   en     vdd    vdd    sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ static
XEN    en_n   en     vss    vss    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ static

* ------------------------------------------------------------------------------
* Reference stack
* ------------------------------------------------------------------------------
* The 5 uA reference flows through the stack whatever en is, so the pin never
* floats. The upper diode puts the cascode gate about 0.55 V above vbn. The
* lower diode drives vbn itself: a pass gate between them sat near its own
* threshold at ss_cold (0.8 V on both ends, 1.62 V on the gate), so vbn crept
* up for microseconds under the comparator's clock kick.
XNC    iref   iref   vbn    vss    sky130_fd_pr__nfet_01v8_lvt W=20   L=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 nf=1 $ cascode gate step, wide to stay near threshold
XNR    vbn    vbn    vss    vss    sky130_fd_pr__nfet_01v8     W=2    L=2    ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copied by the comparator tail
CWR    vbn    vss    5f $ wire load

* vbn output
XBNO   vbn    en_n   vss    vss    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ tails off when disabled, takes the reference
XBNC   vss    vbn    vss    vss    sky130_fd_pr__nfet_01v8     W=4    L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 130 fF against tail kickback

* vbc output
XBCN   vbc    en     iref   vss    sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ gate load only
XBCP   vbc    en_n   iref   vdd    sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ gate load only
XBCO   vbc    en_n   vss    vss    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ cascode off when disabled
XBCC   vss    vbc    vss    vss    sky130_fd_pr__nfet_01v8     W=4    L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 130 fF against cascode kickback

* ------------------------------------------------------------------------------
* vpre replica
* ------------------------------------------------------------------------------
* Same chain as the source levels of maziq_pump, with the wide diodes in the
* fingers that the pump's drawing gives them, because the kit models a 2 um
* finger in another bin than a 10 um device. mid is the exact midpoint of
* high and low because XRPA and XRPB carry one current, sit in their own wells
* and have equal drops. The chain stays on while the sensor is disabled, like
* the pumps' own chains, so at TEST_EN mid is already at its level.
XRE    top    vss    vdd    vdd    sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ always on, as in each pump: a few nA at ss_cold can't charge mid within the preset
XRPD1  high   high   top    top    sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ five fingers of 2 um, as the pump high diode is drawn
XRPD2  high   high   top    top    sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ finger of the high diode
XRPD3  high   high   top    top    sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ finger of the high diode
XRPD4  high   high   top    top    sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ finger of the high diode
XRPD5  high   high   top    top    sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ finger of the high diode
XRPA   mid    mid    high   high   sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4    ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ copy of the pump chain
XRPB   low    low    mid    mid    sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4    ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ copy of the pump chain
XRND1  low    low    vss    vss    sky130_fd_pr__nfet_01v8_lvt W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ five fingers of 2 um, as the pump low diode is drawn
XRND2  low    low    vss    vss    sky130_fd_pr__nfet_01v8_lvt W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ finger of the low diode
XRND3  low    low    vss    vss    sky130_fd_pr__nfet_01v8_lvt W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ finger of the low diode
XRND4  low    low    vss    vss    sky130_fd_pr__nfet_01v8_lvt W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ finger of the low diode
XRND5  low    low    vss    vss    sky130_fd_pr__nfet_01v8_lvt W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ finger of the low diode

* ------------------------------------------------------------------------------
* vpre buffer, on only while pre is high
* ------------------------------------------------------------------------------
* A unity-gain OTA copies mid onto the two reservoirs. The replica chain
* carries 0.3 nA at ss_cold and 0.5 uA at ff_hot, so no follower biased from
* it settles 30 pF within the preset at every corner. The tail is an IREF
* copy gated by pre, so the buffer draws only a trickle outside the preset.
XOT1   otail  vbn    osw    vss    sky130_fd_pr__nfet_01v8     W=16   L=2    ad=4.64 as=4.64 pd=32.6 ps=32.6 nf=1 $ eight copies of the reference diode, 40 uA
XOT2   otail  vbn    osw    vss    sky130_fd_pr__nfet_01v8     W=16   L=2    ad=4.64 as=4.64 pd=32.6 ps=32.6 nf=1 $ eight more, 80 uA slews 30 pF at 2.6 V/us
XOTS   osw    pre    vss    vss    sky130_fd_pr__nfet_01v8     W=8    L=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1 $ tail switch, few mV drop
XOTK   otail  vbn    vss    vss    sky130_fd_pr__nfet_01v8     W=0.42 L=8    ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ 0.25 uA trickle holds the tail near its level, so the turn-on barely kicks mid

* input pair and mirror
XOIP   od     mid    otail  vss    sky130_fd_pr__nfet_01v8_lvt W=8    L=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1 $ lvt keeps the tail saturated at 0.8 V input, ss_cold
XOIN   vpre   vpre   otail  vss    sky130_fd_pr__nfet_01v8_lvt W=8    L=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1 $ matched to XOIP
XOLD   od     od     vdd    vdd    sky130_fd_pr__pfet_01v8     W=8    L=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1 $ mirror diode
XOLO   vpre   od     vdd    vdd    sky130_fd_pr__pfet_01v8     W=8    L=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1 $ mirror output

* compensation and mid decoupling
XOCC   vss    vpre   vss    vss    sky130_fd_pr__nfet_01v8_lvt W=20   L=20   ad=5.8  as=5.8  pd=40.6 ps=40.6 nf=1 $ 3.5 pF, inverted at 0.78 V, keeps the crossover below the mirror pole with the reservoirs behind their switches
XRMC   mid    vss    sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF takes the input pair's kick, which the chain restores only at nA
CWP    vpre   vss    5f $ wire load

.ends maziq_bias
