* ------------------------------------------------------------------------------
* maziq_bias.spice : tail bias from IREF and vpre replica
* ------------------------------------------------------------------------------
.subckt maziq_bias iref en vbn vbc vpre vdd vss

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
* Same chain as the source levels of maziq_pump. mid is the exact midpoint of
* high and low because XRPA and XRPB carry one current, sit in their own wells
* and have equal drops. The chain stays on while the sensor is disabled, like
* the pumps' own chains, so vpre needs only the followers to settle.
XRE    top    vss    vdd    vdd    sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ always on, as in each pump: a few nA at ss_cold can't charge the follower gates within the preset
XRPD   high   high   top    top    sky130_fd_pr__pfet_01v8_lvt W=10   L=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6 nf=1 $ copy of the pump high diode
XRPA   mid    mid    high   high   sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4    ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ copy of the pump chain
XRPB   low    low    mid    mid    sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4    ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ copy of the pump chain
XRND   low    low    vss    vss    sky130_fd_pr__nfet_01v8_lvt W=10   L=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6 nf=1 $ copy of the pump low diode

* push-pull output
* Both followers sit one pfet drop from mid, so the output is mid at a
* quiescent current set by the width ratio, and either side can slew hard
* during the preset of two reservoirs.
XFE    ftop   en_n   vdd    vdd    sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ enable, low drop
XFN    ftop   high   vpre   vss    sky130_fd_pr__nfet_01v8_lvt W=10   L=1    ad=2.9  as=2.9  pd=20.6 ps=20.6 nf=1 $ pull-up follower, sized for vpre equal to mid
XFP    fbot   low    vpre   vpre   sky130_fd_pr__pfet_01v8_lvt W=8.4  L=4    ad=2.44 as=2.44 pd=17.4 ps=17.4 nf=1 $ pull-down follower, ratio of XRPB
XFF    fbot   en     vss    vss    sky130_fd_pr__nfet_01v8     W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ enable, low drop
CWP    vpre   vss    5f $ wire load

.ends maziq_bias
