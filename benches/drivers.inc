* ------------------------------------------------------------------------------
* drivers.inc : sequencer output buffers from kit transistors
* ------------------------------------------------------------------------------

.subckt seqbuf in out vddl vss
xp1 mid in  vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn1 mid in  vss  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
xp2 out mid vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn2 out mid vss  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
.ends seqbuf

.subckt seqinv in out vddl vss
xp1 out in vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn1 out in vss  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
.ends seqinv
