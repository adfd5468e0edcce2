* ------------------------------------------------------------------------------
* maziq_comp.spice : stochastic comparator with calibration pair
* ------------------------------------------------------------------------------

.subckt maziq_comp inp inn vcp vcn clk_c vbn vbc dec decided vdd vss

* ==============================================================================
* Preamplifier tail, 10 uA, runs in both phases
* ==============================================================================

XMT1 src  vbn  vss  vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copy of the 5 uA bias diode
XMT2 src  vbn  vss  vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ second copy, 10 uA in all
XMK  tail vbc  src  vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ wide, low Vgs keeps src above Vdsat

* ==============================================================================
* Preamplifier
* ==============================================================================

* The input pair works continuously, so its noise is band-limited by the
* preamplifier pole rather than by the fast regeneration of the latch.
XMI1 an   inp  tail vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ weak inversion for gm/I, L for matching
XMI2 ap   inn  tail vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ matched to XMI1

* Diode loads set the common mode near VDD - 0.45 V, high enough to keep the
* input pair saturated at ss_cold, and the cross-coupled pair raises the gain.
* Keep the cross-coupled pair near 0.6 of the diodes. With the drawn wiring
* on an and ap, 0.8 slowed the recovery from the latch kick past the low
* phase and the next decision followed the last one.
XMD1 an   an   vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ diode load
XMD2 ap   ap   vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ diode load
XMX1 an   ap   vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98 nf=1 $ 0.6 of the diode
XMX2 ap   an   vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98 nf=1 $ 0.6 of the diode

* ==============================================================================
* Calibration pair and its foot, low phase
* ==============================================================================

* The foot conducts while the latch is equalized, so the calibration
* imbalance has settled on an and ap when the latch is released. A foot on
* clk_c reached the latch only through the preamplifier pole and gave about a
* quarter of the pair's static gain. The foot current is a bias copy, so the
* pair is off whenever the bias is disabled and clk_c rests low.
XMC1 an   vcp  foot vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ lvt leaves the foot above 0.1 V at 0.9 V gates
XMC2 ap   vcn  foot vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matched to XMC1
XMS1 foot vbn  fsw  vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copy of the 5 uA bias diode
XMS2 foot vbn  fsw  vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half copy, 7.5 uA in all
XMF  fsw  clk_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ switch, few mV drop

* ==============================================================================
* Latch input stage, 2.5 uA precharging, 22.5 uA evaluating
* ==============================================================================

* The falling latch output slews on the tail current before a detector
* turns on, so the tail is raised only while evaluating.
XMT3 ltail vbn vss  vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half copy, sets the precharge level
XMT4 ltail vbn lsw  vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ double copy of the 5 uA bias diode
XMT5 ltail vbn lsw  vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ second double copy, 20 uA boost
XMTS lsw  clk_c vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ switch, few mV drop
XML3 outn ap   ltail vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small kickback onto the preamplifier
XML4 outp an   ltail vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matched to XML3

* ==============================================================================
* Regenerative latch and precharge
* ==============================================================================

XML1 outp outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small for speed, level stays above 0.9 V at ss_cold
XML2 outn outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matched to XML1
XMEQ outp clk_c outn vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 $ equalizer, narrow for latch speed, settles within the low phase

* ==============================================================================
* Clock inverter
* ==============================================================================

* clk_b drives the detector clears and the calibration foot
XMCKP clk_b clk_c vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1 $ shares the output latch strip
XMCKN clk_b clk_c vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum inverter

* ==============================================================================
* Differential set and reset detectors
* ==============================================================================

* Each detector conducts only when its own output exceeds the other by a
* threshold, so set and reset are never active together, and both are held
* low while the latch is equalized. The detectors are standard-threshold
* devices, because an lvt pfet is near zero threshold at ff_hot, where both
* detectors conducted at balance and loaded the latch.
XMDS set   outn outp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, small load on the latch
XMDR reset outp outn vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ matched to XMDS
XMCS set   clk_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ clears set in the low phase
XMCR reset clk_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ clears reset in the low phase

* ==============================================================================
* Detector buffers
* ==============================================================================

* Set and reset carry equal loads, so the stored decision cannot kick the
* latch outputs apart at the next rising edge.
XMSP setb  set   vdd  vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ minimum inverter
XMSN setb  set   vss  vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1 $ wide, setb also drives the decision flag
XMRP resetb reset vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ minimum inverter
XMRN resetb reset vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1 $ matched to XMSN

* ==============================================================================
* Decision flag
* ==============================================================================

* decided is high from the latch's decision until the clears, and times the
* second pump pulse in maziq_detect.
XMFP1 decided setb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ shares the detector buffer strip
XMFP2 decided resetb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ matched to XMFP1
XMFN1 decided setb fstack vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1 $ shares the output buffer strip
XMFN2 fstack resetb vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1 $ matched to XMFN1

* ==============================================================================
* Output latch
* ==============================================================================

* q = NAND(setb, qb)
XMQP1 q    setb  vdd  vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1 $ wide, the flag loads setb and resetb
XMQP2 q    qb    vdd  vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1 $ matched to XMQP1
XMQN1 q    setb  qa   vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1 $ series pair, wide
XMQN2 qa   qb    vss  vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1 $ series pair, wide

* qb = NAND(resetb, q)
XMBP1 qb   resetb vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1 $ matched to XMQP1
XMBP2 qb   q     vdd  vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1 $ matched to XMQP1
XMBN1 qb   resetb qc  vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1 $ series pair, wide
XMBN2 qc   q     vss  vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1 $ series pair, wide

* output buffer
XMOP dec   qb    vdd  vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 nf=1 $ drives about 10 fF
XMON dec   qb    vss  vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1 $ drives about 10 fF

.ends maziq_comp
