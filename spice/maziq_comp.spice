* ------------------------------------------------------------------------------
* maziq_comp.spice : stochastic comparator with calibration pair
* ------------------------------------------------------------------------------

.subckt maziq_comp inp inn vcp vcn clk_c vbn vbc dec vdd vss

* ==============================================================================
* Tail current source, 10 uA, runs in both phases
* ==============================================================================

XMT1 src  vbn  vss  vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copy of the 5 uA bias diode
XMT2 src  vbn  vss  vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ second copy, 10 uA in all
XMK  tail vbc  src  vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ wide, low Vgs keeps src above Vdsat

* ==============================================================================
* Input pair
* ==============================================================================

* The pair drives the latch outputs directly, because with its gates at VDD
* its sources sit near 0.8 V at ss_cold and the outputs are the only nodes
* high enough to keep it saturated.
XMI1 outn inp  tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ weak inversion for gm/I, L for matching
XMI2 outp inn  tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matched to XMI1

* ==============================================================================
* Calibration pair and its foot
* ==============================================================================

XMC1 outn vcp  foot vss sky130_fd_pr__nfet_01v8 W=0.6 L=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ gm near 0.3 of the input pair at 0.9 V
XMC2 outp vcn  foot vss sky130_fd_pr__nfet_01v8 W=0.6 L=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ matched to XMC1
XMF  foot clk_c vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ switch, few mV drop

* ==============================================================================
* Regenerative latch and precharge
* ==============================================================================

XML1 outp outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ Vsg near 0.67 V at ss_cold keeps the pair saturated
XML2 outn outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matched to XML1
XMEQ outp clk_c outn vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ equalizer, settles well within the low phase

* wire load
CWP outp vss 3f
CWN outn vss 3f

* ==============================================================================
* Clock inverter
* ==============================================================================

XMCKP clk_b clk_c vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ minimum inverter
XMCKN clk_b clk_c vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum inverter

* ==============================================================================
* Differential set and reset detectors
* ==============================================================================

* Each detector conducts only when its own output exceeds the other by a
* threshold, so set and reset are never active together, and both are held
* low while the latch is equalized.
XMDS set   outn outp vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ small load on the latch
XMDR reset outp outn vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ matched to XMDS
XMCS set   clk_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ clears set in the low phase
XMCR reset clk_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ clears reset in the low phase

* ==============================================================================
* Detector buffers
* ==============================================================================

* Set and reset carry equal loads, so the stored decision cannot kick the
* latch outputs apart at the next rising edge.
XMSP setb  set   vdd  vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ minimum inverter
XMSN setb  set   vss  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum inverter
XMRP resetb reset vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ minimum inverter
XMRN resetb reset vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum inverter

* ==============================================================================
* Output latch
* ==============================================================================

* q = NAND(setb, qb)
XMQP1 q    setb  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ minimum
XMQP2 q    qb    vdd  vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ minimum
XMQN1 q    setb  qa   vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ series pair, twice minimum
XMQN2 qa   qb    vss  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ series pair, twice minimum

* qb = NAND(resetb, q)
XMBP1 qb   resetb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ minimum
XMBP2 qb   q     vdd  vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ minimum
XMBN1 qb   resetb qc  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ series pair, twice minimum
XMBN2 qc   q     vss  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ series pair, twice minimum

* output buffer
XMOP dec   qb    vdd  vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1 $ drives about 10 fF
XMON dec   qb    vss  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ drives about 10 fF

.ends maziq_comp
