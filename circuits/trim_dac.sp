.subckt trim_dac out t4 t3 t2 t1 t0 nbias ncas pbias pcas vdd vss

* SOURCE BITS
* A bit of 2/n uA is n bias units in series, so every bit tracks the 2 uA unit without a new geometry.
* Body effect along a stack makes it give 4 to 8% less than 2/n uA. The trim search absorbs this.
* t3, 2 uA
xunit3_1 mid3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit copy
xcascode3 leg3 pcas mid3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bias cascode copy
xswitch3 leg3 t3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size for small gate charge

* t2, 1 uA
xunit2_1 stack2_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit copy, 1 of 2 in series
xunit2_2 mid2 pbias stack2_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit copy, 2 of 2 in series
xcascode2 leg2 pcas mid2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bias cascode copy
xswitch2 leg2 t2 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size for small gate charge

* t1, 0.5 uA
xunit1_1 stack1_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit copy, 1 of 4 in series
xunit1_2 stack1_2 pbias stack1_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit copy, 2 of 4 in series
xunit1_3 stack1_3 pbias stack1_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit copy, 3 of 4 in series
xunit1_4 mid1 pbias stack1_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit copy, 4 of 4 in series
xcascode1 leg1 pcas mid1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bias cascode copy
xswitch1 leg1 t1 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size for small gate charge

* t0, 0.25 uA
xunit0_1 stack0_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit copy, 1 of 8 in series
xunit0_2 stack0_2 pbias stack0_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit copy, 2 of 8 in series
xunit0_3 stack0_3 pbias stack0_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit copy, 3 of 8 in series
xunit0_4 stack0_4 pbias stack0_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit copy, 4 of 8 in series
xunit0_5 stack0_5 pbias stack0_4 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit copy, 5 of 8 in series
xunit0_6 stack0_6 pbias stack0_5 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit copy, 6 of 8 in series
xunit0_7 stack0_7 pbias stack0_6 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit copy, 7 of 8 in series
xunit0_8 mid0 pbias stack0_7 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit copy, 8 of 8 in series
xcascode0 leg0 pcas mid0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bias cascode copy
xswitch0 leg0 t0 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size for small gate charge

* SINK BIT
* t4, 4 uA from two bias units
xsink1 sinkmid1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the 2 uA NMOS bias unit
xsinkcascode1 sinkleg1 ncas sinkmid1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NMOS bias cascode copy
xsinkswitch1 out t4 sinkleg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, about 10 mV at 2 uA
xsink2 sinkmid2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the 2 uA NMOS bias unit
xsinkcascode2 sinkleg2 ncas sinkmid2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NMOS bias cascode copy
xsinkswitch2 out t4 sinkleg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, about 10 mV at 2 uA

* ESTIMATED WIRE LOADS
cout out vss 10f  $ output route across the trim cells, estimate
.ends
