.subckt gain_stage x raw_n fire vdd vss

* FIRST INVERTER
* The NMOS fingers are twice the minimum width and length, because the
* minimum device alone mismatches its replica in bias by 35 mV (one sigma).
* Two fingers each, drain shared: near V_M the inverter must charge y within
* the pulse, and one finger each left the pulsed trip 0.7 uA higher at 0 C and
* 1.7 V than at 27 C and 1.8 V on slow parts; two fingers bring that to 0.5 uA.
xn1 y x vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.24 as=0.49 pd=2.26 ps=4.52   $ two fingers of 0.84; twice the area of one finger, whose pair with the replica gave 6.8 mV sigma
xp1 y x vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.58 ps=13.16   $ two fingers of 3, V_M 0.82 to 0.99 V against xn1

* SECOND INVERTER
* One finger of the first, so it switches where y crosses V_M and the decision
* stays where x crosses V_M. Three times this width loaded y enough to add
* 0.25 uA to the pulsed trip on slow parts, and twice this width gained nothing.
xn2 z y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ as xn1
xp2 z y vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ as xp1

* BUFFER
* Two more stages of gain after the decision. With the output taken from z, a
* pulse within 1 to 2 uA of the trip only dipped it part way on the extracted
* core, and the counter could read such a dip once, twice or not at all.
xn3 fire z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, loads z by 2 fF
xp3 fire z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ minimum, loads z by 2 fF, drives the load switch
xn4 raw_n fire vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the hit shaper and the route to it
xp4 raw_n fire vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the hit shaper and the route to it

* EDGE FEEDBACK
* raw_n is in phase with x. When a pulse barely crosses the trip, y and fire
* kick x back up through their own coupling as they swing, and on a fast part
* the output then stalled near half supply, turned back by 0.3 to 0.4 V and fell
* again, which the counter read as two edges. A small gate capacitance from
* raw_n onto x pushes x on in the direction it is already going once raw_n
* moves. It is a channel only while raw_n sits above x by a threshold, so it
* acts over most of a falling edge and the end of a rising one, and it carries
* no current at rest.
xfb x raw_n x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ about 1.8 fF of gate while raw_n is high, source and drain both on x
.ends
