.subckt threshold_dac out b3 b2 b1 b0 pbias pcas vdd vss

* UNIT SOURCES
xunit1 mid1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ b3, copy of the bias unit
xunit2 mid2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ b3, copy of the bias unit
xunit3 mid3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ b3, copy of the bias unit
xunit4 mid4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ b3, copy of the bias unit
xunit5 mid5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ b3, copy of the bias unit
xunit6 mid6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ b3, copy of the bias unit
xunit7 mid7 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ b3, copy of the bias unit
xunit8 mid8 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ b3, copy of the bias unit
xunit9 mid9 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ b2, copy of the bias unit
xunit10 mid10 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ b2, copy of the bias unit
xunit11 mid11 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ b2, copy of the bias unit
xunit12 mid12 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ b2, copy of the bias unit
xunit13 mid13 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ b1, copy of the bias unit
xunit14 mid14 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ b1, copy of the bias unit
xunit15 mid15 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ b0, copy of the bias unit
xunit16 mid16 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ dummy, copy of the bias unit

* CASCODES
xcascode1 leg1 pcas mid1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ b3, copy of the bias cascode
xcascode2 leg2 pcas mid2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ b3, copy of the bias cascode
xcascode3 leg3 pcas mid3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ b3, copy of the bias cascode
xcascode4 leg4 pcas mid4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ b3, copy of the bias cascode
xcascode5 leg5 pcas mid5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ b3, copy of the bias cascode
xcascode6 leg6 pcas mid6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ b3, copy of the bias cascode
xcascode7 leg7 pcas mid7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ b3, copy of the bias cascode
xcascode8 leg8 pcas mid8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ b3, copy of the bias cascode
xcascode9 leg9 pcas mid9 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ b2, copy of the bias cascode
xcascode10 leg10 pcas mid10 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ b2, copy of the bias cascode
xcascode11 leg11 pcas mid11 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ b2, copy of the bias cascode
xcascode12 leg12 pcas mid12 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ b2, copy of the bias cascode
xcascode13 leg13 pcas mid13 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ b1, copy of the bias cascode
xcascode14 leg14 pcas mid14 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ b1, copy of the bias cascode
xcascode15 leg15 pcas mid15 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ b0, copy of the bias cascode
xcascode16 leg16 pcas mid16 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy, copy of the bias cascode

* SWITCHES
* The dummy switch is held off so that unit 16 loads out, pbias and pcas like the others.
xswitch1 leg1 b3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ b3, minimum size for small gate charge
xswitch2 leg2 b3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ b3, minimum size for small gate charge
xswitch3 leg3 b3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ b3, minimum size for small gate charge
xswitch4 leg4 b3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ b3, minimum size for small gate charge
xswitch5 leg5 b3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ b3, minimum size for small gate charge
xswitch6 leg6 b3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ b3, minimum size for small gate charge
xswitch7 leg7 b3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ b3, minimum size for small gate charge
xswitch8 leg8 b3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ b3, minimum size for small gate charge
xswitch9 leg9 b2 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ b2, minimum size for small gate charge
xswitch10 leg10 b2 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ b2, minimum size for small gate charge
xswitch11 leg11 b2 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ b2, minimum size for small gate charge
xswitch12 leg12 b2 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ b2, minimum size for small gate charge
xswitch13 leg13 b1 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ b1, minimum size for small gate charge
xswitch14 leg14 b1 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ b1, minimum size for small gate charge
xswitch15 leg15 b0 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ b0, minimum size for small gate charge
xswitch16 leg16 vss out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ dummy, minimum size for small gate charge

* ESTIMATED WIRE LOADS
cout out vss 20f  $ output route along the unit row, estimate
cpbias pbias vss 10f  $ gate line along the unit row, estimate
cpcas pcas vss 10f  $ gate line along the unit row, estimate
.ends
