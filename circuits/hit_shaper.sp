.subckt hit_shaper raw_n hit_n nbias pbias vdd vss

* ARM
* arm_n is low once raw_n has been high with nothing pending, so a raw_n that
* stays low sets the pending latch once.
xarn1 arm_n raw_n arms vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ re-arms for a close second fall
xarn2 arms p_n vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ re-arms for a close second fall
xarn3 arm_n arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xarp1 armt arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ the disarm must beat the clear, which starts from f
xarp2 arm_n raw_n armt vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ the disarm must beat the clear, which starts from f
xarp3 arm_n p_n armt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xann1 arm arm_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xann2 arm p vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ disarms quickly once p is set
xanp1 armu arm_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ arm must rise before a fall 0.4 ns after raw_n rises
xanp2 arm p armu vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ arm must rise before a fall 0.4 ns after raw_n rises

* PENDING LATCH
* Set wins over clear, so a fall during the hand-over is kept.
xpn1 p p_n ps vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, so that a set by a short runt wins over it
xpn2 ps raw_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, so that a set by a short runt wins over it
xpn3 ps arm_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, so that a set by a short runt wins over it
xpp1 p p_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, holds only
xpp2 pt arm_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ set stack, first stage of the response
xpp3 p raw_n pt vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ set stack, first stage of the response
xqn1 p_n p qs vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ p_n must fall before a 0.2 ns runt of raw_n ends
xqn2 qs clr_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ p_n must fall before a 0.2 ns runt of raw_n ends
xqp1 p_n p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xqp2 p_n clr_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ ends the clear of p quickly

* HAND-OVER
* The pending latch is cleared once the output latch is seen set, and taken
* goes high as soon as p has fallen, which ends the clear. A fall after that
* is kept as the next pending one, and the ready timer's precharge, gated by
* taken, always runs to its end. The clear starts from f, a stage ahead of
* hit_n and already past the filter, so that a second fall 0.7 ns after the
* first finds the pending latch cleared and armed.
xtn1 t_n f tns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xtn2 tns p_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xtn3 tns taken vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, holds
xtp1 t_n f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xtp2 t_n p_n tpt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xtp3 tpt taken vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xtin taken t_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xtip taken t_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xcn1 clr_n f cs vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ starts the hand-over, against about 3 fF on clr_n
xcn2 cs t_n vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ starts the hand-over, against about 3 fF on clr_n
xcp1 clr_n f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xcp2 clr_n t_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum

* OUTPUT LATCH
* Set by p and ready, reset by the end of the low time (rst_n low).
xln1 l_n p lna vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ set stack, second stage of the response
xln2 lna ready vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ set stack, second stage of the response
xln3 l_n l lnb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, holds
xln4 lnb rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, holds
xlp1 lnc l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ reset stack, ends the low time
xlp2 lnc rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ reset stack, ends the low time
xlp3 l_n p lnc vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ minimum for a reset that needs p or ready low
xlp4 l_n ready lnc vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ minimum for a reset that needs p or ready low
xli1 l l_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xli2 l l_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ third stage of the response, also charges f through the filter

* METASTABILITY FILTER
* f rises only once l stands a threshold above l_n, so a latch that hangs near
* its balance point leaves f and hit_n where they are.
xfp f l_n l vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ fourth stage of the response, drives the output stage and the timers
xfn f l_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, so that l_n carries little gate

* OUTPUT
xon hit_n f vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ last stage of the response, about 24 fF with the four clock pins and route
xop hit_n f vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ rise near 0.3 ns into that load

* LOW TIMER
* A pbias unit charges a from vss while f is high and is steered to vss
* otherwise. It runs all the time, so its drain stays near the node it feeds,
* no channel charge of the unit reaches a and pbias is not kicked.
xua da pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=2 ad=0.783 as=0.783 pd=5.98 ps=5.98   $ pbias unit at 3.3 uA, half the core unit's length so a carries less drain
xsa a f da vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ low threshold and wide, so it still passes a near 0.9 V at the unit's current on slow cold parts
xda da hit_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xra a hit_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, clears a while hit_n is high
xadn rst_n a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, as the ready detector, so the two thresholds track
xadp rst_n a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, as the ready detector, threshold near 0.75 V with little through-current
* Once rst_n starts to fall it pulls a on up, so the crossing is sharp and the
* gates that rst_n feeds carry little through-current.
xka1 ka hit_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, off while a is cleared
xka2 a rst_n ka vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum

* READY TIMER
* An nbias unit discharges b from vdd after f falls, until ready. The low
* time ends where a rises through the detector's threshold and this one where
* b falls through it, so their sum follows the supply and not the threshold.
* While it is steered away, two followers like the switch hold db where the
* switch will hold it, one threshold below vdd, so the ramp starts at once.
* Parked at vdd, db first had to fall by that threshold, about 1 ns that
* moved with the process.
xub db nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ nbias unit at 3 uA; at half length a narrow unit lost a fifth of its current
xsbn b steer db vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, low threshold, so it passes b down to the detector's threshold
xdf db f vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as the switch, so db waits where the switch will hold it
xdr db ready vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as the switch
xgn1 steer f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xgn2 steer ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xgp1 gt f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xgp2 steer ready gt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xrb1 bt hit_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, sets b while hit_n is low; on the vdd side, so the rise of hit_n does not lift b
xrb2 b t_n bt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, waits for the pending latch to clear
xbdn ready b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, little gate on b
xbdp ready b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, as the low timer's detector
* The unit is steered off at ready, so ready pulls b on down itself and
* cannot hang half way. It lets go while hit_n is low, so the precharge
* meets no fight.
xkb1 b ready kb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xkb2 kb hit_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, off while b is set
.ends
