.subckt bias ibias nbias ncas pbias pcas vclh vcll vm vdd vss

* INPUT BRANCH
* The input diode has no cascode on purpose. A cascode gated by ncas would
* leave the bench current with no path until ncas is up, and start-up fails.
xnin ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ five units wide, takes the bench current
xnpref pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ copies the input into the PMOS reference

* PMOS REFERENCE
xpref1 pref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit, 2 uA, Vdsat near 0.21 V for the cascode's room
xpref2 pref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit
xpref3 pref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit
xpref4 pref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit
xpref5 pref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit
xprefc1 pbias pcas pref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode unit, 2 uA, the one geometry of every PMOS cascode, so copies sit at this drain voltage
xprefc2 pbias pcas pref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode unit
xprefc3 pbias pcas pref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode unit
xprefc4 pbias pcas pref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode unit
xprefc5 pbias pcas pref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode unit

* NMOS REFERENCE
xpn1 pn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit
xpn2 pn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit
xpn3 pn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit
xpn4 pn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit
xpn5 pn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit
xpnc1 nbias pcas pn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode unit
xpnc2 nbias pcas pn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode unit
xpnc3 nbias pcas pn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode unit
xpnc4 nbias pcas pn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode unit
xpnc5 nbias pcas pn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode unit
xnrefc nbias ncas nref vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ cascode of five units, low-voltage scheme
xnref1 nref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit, 2 uA at gm/Id near 10
xnref2 nref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xnref3 nref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xnref4 nref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xnref5 nref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit

* CASCODE LINES
xpncas pq pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit feeding the ncas diode
xpncasc ncas pcas pq vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode of that unit
xncas ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ narrow diode, puts the unit drains near 0.25 V
xnpcas pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit on the input diode so that start-up cannot hang
xpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ puts the PMOS unit drains 0.33 to 0.5 V below vdd

* CLAMP LEVELS
* A one-finger replica of the first inverter of the gain stage sits at its own
* switching point vm, at half the first inverter's through-current. Replicas of
* the two clamps hang from it, four times as wide and at 2 uA, so each clamp
* would pass 0.5 uA with x at that point if it saw the replica's drain voltage.
* At 1.7 V and 0 C vclh sits near 0.08 V and vcll 0.2 V below vdd, so both
* replica currents come from weak-inversion devices that stay saturated there.
xrepn vm vm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ as one finger of the first inverter
xrepp vm vm vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ as one finger of the first inverter
xclhr1 vclh vclh vm vm sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ as the upper clamp, two fingers
xclhr2 vclh vclh vm vm sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ as the upper clamp, two fingers
xclhr3 vclh vclh vm vm sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ as the upper clamp, two fingers
xclhr4 vclh vclh vm vm sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ as the upper clamp, two fingers
xclhs vclh nweak vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 2 uA, weak inversion, 1.7 uA at 0.08 V
xcllr1 vcll vcll vm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as the lower clamp
xcllr2 vcll vcll vm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as the lower clamp
xcllr3 vcll vcll vm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as the lower clamp
xcllr4 vcll vcll vm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as the lower clamp
xclls vcll pweak vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 2 uA, weak inversion, saturated from 0.1 V

* WEAK-INVERSION LINES
xnweaku nweak pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit, 2 uA
xnweakd nweak nweak vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ as xclhs
xpweaku pweak nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit, 2 uA
xpweakd pweak pweak vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ as xclls
.ends
