* ------------------------------------------------------------------------------
* maziq_detect.spice : clock gate and pump pulse pairs
* ------------------------------------------------------------------------------
.subckt maziq_detect clk comp_en up dn decided clk_c p1 p2 n1 n2 vdd vss
* ------------------------------------------------------------------------------
* Clock buffer and comparator clock gate
* ------------------------------------------------------------------------------
XCK1P  ck_n   clk    vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XCK1N  ck_n   clk    vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XCK2P  ck     ck_n   vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XCK2N  ck     ck_n   vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum

XCGP1  clkc_n clk    vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XCGP2  clkc_n comp_en vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XCGN1  clkc_n clk    cg_1   vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XCGN2  cg_1   comp_en vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XCGOP  clk_c  clkc_n vdd    vdd    sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   nf=1 $ drives the comparator clock
XCGON  clk_c  clkc_n vss    vss    sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  nf=1 $ drives the comparator clock

* ------------------------------------------------------------------------------
* Delay lines
* ------------------------------------------------------------------------------
* The second pulse follows the comparator's own decision, because the
* decision is slowest at ff_hot where the CLK lines are fastest. decided
* rises when the latch has decided and falls when the detectors are cleared
* in the low phase. One nfet-limited stage delays its rise and resets fast.
* The stage runs only in a cycle with a request, which holds from 0.5 ns
* after the CLK fall to the next fall.
XRQP1  rq_1   up     vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XRQP2  req_n  dn     rq_1   vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XRQN1  req_n  up     vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XRQN2  req_n  dn     vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XRQIP  req    req_n  vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XRQIN  req    req_n  vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum

XDDSP  dd_p0  decided vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum, at the rail so no stored charge reaches the output
XDDQP  dd_p0  req    vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ holds the stage off without a request
XDDLP1 dd_a   vss    dd_p0  vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum, fast reset
XDDQN  dd_n1  req    vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum, at the rail
XDDSN  dd_n0  decided dd_n1  vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XDDLN1 dd_a   vdd    dd_n0  vss    sky130_fd_pr__nfet_01v8 W=0.42 L=3    ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ current limit, sets the delay
XDDRP  dly    dd_a   vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=1.0  ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ long channel limits crossbar on the slow ramp
XDDRN  dly    dd_a   vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=1.0  ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ long channel limits crossbar on the slow ramp
CWD    dly    vss    2f $ wire load

* The fall line delays the CLK fall through nfet-limited stages only, which
* follow the corners more closely than pfet ones. The pfet side only resets
* the line within the half period. d1 (two stages) opens the first pulse and
* d2 closes it.
XDFASP dfa_p0 ck_n   vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum, at the rail so no stored charge reaches the output
XDFALP1 dfa_a  vss    dfa_p0 vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ current limit, sets the delay
XDFASN dfa_n0 ck_n   vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum, at the rail so no stored charge reaches the output
XDFALN1 dfa_a  vdd    dfa_n0 vss    sky130_fd_pr__nfet_01v8 W=0.42 L=6.9  ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ current limit, sets the delay
XDFARP fl1    dfa_a  vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=1.0  ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ long channel limits crossbar on the slow ramp
XDFARN fl1    dfa_a  vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=1.0  ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ long channel limits crossbar on the slow ramp
XDFBSP dfb_p0 fl1    vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum, at the rail so no stored charge reaches the output
XDFBLP1 dfb_a  vss    dfb_p0 vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ current limit, sets the delay
XDFBSN dfb_n0 fl1    vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum, at the rail so no stored charge reaches the output
XDFBLN1 dfb_a  vdd    dfb_n0 vss    sky130_fd_pr__nfet_01v8 W=0.42 L=6.9  ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ current limit, sets the delay
XDFBRP fd1    dfb_a  vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=1.0  ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ long channel limits crossbar on the slow ramp
XDFBRN fd1    dfb_a  vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=1.0  ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ long channel limits crossbar on the slow ramp
XDFCSP dfc_p0 fd1    vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum, at the rail so no stored charge reaches the output
XDFCLP1 dfc_a  vss    dfc_p0 vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ current limit, sets the delay
XDFCSN dfc_n0 fd1    vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum, at the rail so no stored charge reaches the output
XDFCLN1 dfc_a  vdd    dfc_n0 vss    sky130_fd_pr__nfet_01v8 W=0.42 L=5    ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ current limit, sets the delay
XDFCRP fd2    dfc_a  vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=1.0  ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ long channel limits crossbar on the slow ramp
XDFCRN fd2    dfc_a  vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=1.0  ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ long channel limits crossbar on the slow ramp
XDFIP  fd2_n  fd2    vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XDFIN  fd2_n  fd2    vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
CWF1   fd1    vss    2f $ wire load
CWF2   fd2    vss    2f $ wire load

* ------------------------------------------------------------------------------
* Windows
* ------------------------------------------------------------------------------
* second pulse, decision + delay to the CLK fall
XW2P1  w2_n   ck     vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XW2P2  w2_n   dly    vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XW2N1  w2_n   ck     w2_1   vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XW2N2  w2_1   dly    vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XW2IP  w2     w2_n   vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XW2IN  w2     w2_n   vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum

* first pulse, fall + d1 to fall + d2
XW1P1  w1_n   ck_n   vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XW1P2  w1_n   fd1    vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XW1P3  w1_n   fd2_n  vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XW1N1  w1_n   ck_n   w1_1   vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XW1N2  w1_1   fd1    w1_2   vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XW1N3  w1_2   fd2_n  vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XW1IP  w1     w1_n   vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XW1IN  w1     w1_n   vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum

* ------------------------------------------------------------------------------
* Request gating
* ------------------------------------------------------------------------------
XGP1P1 p1_n   w1     vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XGP1P2 p1_n   up     vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XGP1N1 p1_n   w1     gp1_1  vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XGP1N2 gp1_1  up     vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XOP1P  p1     p1_n   vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ drives two pumps
XOP1N  p1     p1_n   vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ drives two pumps

XGP2P1 p2_n   w2     vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XGP2P2 p2_n   up     vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XGP2N1 p2_n   w2     gp2_1  vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XGP2N2 gp2_1  up     vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XOP2P  p2     p2_n   vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ drives two pumps
XOP2N  p2     p2_n   vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ drives two pumps

XGN1P1 n1_n   w1     vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XGN1P2 n1_n   dn     vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XGN1N1 n1_n   w1     gn1_1  vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XGN1N2 gn1_1  dn     vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XON1P  n1     n1_n   vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ drives two pumps
XON1N  n1     n1_n   vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ drives two pumps

XGN2P1 n2_n   w2     vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XGN2P2 n2_n   dn     vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XGN2N1 n2_n   w2     gn2_1  vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XGN2N2 gn2_1  dn     vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ minimum
XON2P  n2     n2_n   vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ drives two pumps
XON2N  n2     n2_n   vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 $ drives two pumps

.ends maziq_detect
