.subckt fb_amp inp inn out pbias vdd vss

* TAIL BIAS
* The tail runs from its own gate line near weak inversion, because a tail on
* pbias would need 0.3 V of headroom that the pair leaves only at 1.8 V.
xtbu1 tbn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ five bias units, 10 uA
xtbu2 tbn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit
xtbu3 tbn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit
xtbu4 tbn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit
xtbu5 tbn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit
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
xpa out inn tail tail sky130_fd_pr__pfet_01v8 w=56 l=0.25 ad=8.12 as=8.12 pd=57.2 ps=57.2   $ L 0.25 keeps gds near 45 uS with 0.22 V of Vsd, so xno sets A0
xpb mirror inp tail tail sky130_fd_pr__pfet_01v8 w=56 l=0.25 ad=8.12 as=8.12 pd=57.2 ps=57.2   $ matched to xpa

* MIRROR LOAD
xnd mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ keeps the mirror pole above 2 GHz
xnm out mirror vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.3 ad=1.57 as=1.57 pd=11.38 ps=11.38   $ 0.9 of xnd, xno takes the rest
xno out out vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.6 ad=0.26 as=0.26 pd=2.38 ps=2.38   $ most of the 200 uS at out, A0 5.2 to 6.1
.ends
