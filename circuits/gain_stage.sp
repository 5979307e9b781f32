.subckt gain_stage x hit_n vdd vss

* FIRST INVERTER
xn1 y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, keeps C_x low
xp1 y x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sets V_M near 0.9 V

* SECOND INVERTER
xn2 hit_n y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the counter clock
xp2 hit_n y vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58   $ drives the counter clock
.ends
