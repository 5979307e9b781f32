.subckt fb_amp inp inn out pbias vdd vss

* TAIL BIAS
* The tail runs from its own gate line near weak inversion, because a tail on
* pbias would need 0.3 V of headroom that the pair leaves only at 1.8 V.
xtbu1 tbn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ five bias units, 10 uA
xtbu2 tbn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xtbu3 tbn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xtbu4 tbn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xtbu5 tbn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xtbn tbn tbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ diode for the 10 uA
xtbm ptail tbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ copies it into the tail diode
xtbd ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ one tail leg as a diode

* TAIL
xtail1 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 20 legs of 10 uA
xtail2 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail3 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail4 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail5 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail6 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail7 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail8 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail9 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail10 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail11 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail12 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail13 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail14 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail15 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail16 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail17 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail18 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail19 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg
xtail20 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ tail leg

* INPUT PAIR
xpa out inn tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.18 ad=5.8 as=5.8 pd=41.2 ps=41.2   $ short and wide, gm near 1.25 mS at 100 uA, L sets A0 with xno
xpb mirror inp tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.18 ad=5.8 as=5.8 pd=41.2 ps=41.2   $ matched to xpa

* MIRROR LOAD
xnd mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ short, keeps the mirror pole above 3 GHz
xnm out mirror vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.83 as=0.83 pd=6.28 ps=6.28   $ with xno, matched to xnd
xno out out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ diode share of the output side, sets A0
.ends
