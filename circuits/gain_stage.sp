.subckt gain_stage x hit_n vdd vss

* FIRST INVERTER
* The NMOS is drawn at twice the minimum width and length, because the
* minimum device alone mismatches its replica in bias by 35 mV (one sigma).
xn1 y x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ matching to the replica, 7 mV sigma for the pair
xp1 y x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sets V_M near 0.9 V against xn1

* SCHMITT TRIGGER
* Thresholds on y are about 1.0 V rising and 0.7 V falling at tt. A pulse that
* peaks near the trip leaves y near 0.9 V for nanoseconds, and a plain inverter
* then gives a runt on hit_n that the counter can count twice.
xp2a pstack y vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58   $ drives the counter clock
xp2b hit_n y pstack vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58   $ drives the counter clock
xn2b hit_n y nstack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ drives the counter clock
xn2a nstack y vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ drives the counter clock
xp3 pstack hit_n vss vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sets the falling threshold
xn3 nstack hit_n vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sets the rising threshold
.ends
