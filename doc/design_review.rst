Design review of the channel
============================

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases through it (headroom, range, stability and start-up at the worst corner, the logic's sequences, the CPU time of the longest run) and reported the faults they could show. A second reading of the plan added two cases on the trim procedure (R12 and R13). Every finding below was fixed in the plan before design started, and no limit of the specification was eased.

The last column names the test or run that covers each finding. Where that test does not exist yet, it says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With nothing at ``x`` but the 50 uA load, M1 can never carry more than 50 uA, so the channel can absorb a mean detector current no larger than the trip. The 100 MHz train averages 16 uA (22.4 uA with a 5 ns flat top), ``in`` sags, ``x`` stays low after the first pulse and only one of 12 pulses is counted.
     - serious
     - A lower clamp at ``x`` sources M1's demand beyond the load and never lets ``x`` fall below ``in`` + 0.15 V, so M1 stays saturated and ``in`` stays regulated. The pulse is defined as 5 ns at half maximum.
     - ``train`` at every corner (locked row, in CI), which also prints the minimum of ``in``. ``overload`` (320 uA, then 32 uA 10 ns later) carries no row and runs at every corner in ``make extra-benches`` (recorded runs). ``make train-flat-top`` (5 ns flat top, +3 uA pedestal) counted 12 at every corner (recorded runs).
   * - R2
     - The first inverter switches at 1.0 V or below, while an unclamped ``x`` rests near vdd - 0.4 V. A pulse then removes about 13 fC before the inverter switches, which puts the pulsed trip about 4 uA above the static one, beyond the trim range, and lets it drift with temperature.
     - serious
     - An upper clamp holds ``x`` about 0.2 V above V_M at idle. Both clamp levels come from a replica of the first inverter, so they follow V_M. C_x is kept at 35 fF or less, and the design centres the pulsed trip.
     - ``trim`` (locked row, in CI) prints the raw error and the code. ``trip`` (static and pulsed trip) carries no row and runs in ``make extra-benches`` (recorded runs). Extracted, ``x`` carries about 30 fF of wiring, so the 35 fF was not held, and the pulsed trip sits 0.17 to 2.53 uA above the static one (commit 0896947; listed).
   * - R3
     - The load at ``g`` is nearer 50 fF than 30 fF, and the crossover is A0 gm1 / (2 pi C_in). With A0 of 10 the margin is 44.5 degrees at typical and lower at ff_0C_1v90 with M1 at its largest current.
     - serious
     - A0 near 6 at typical and at least 5 at ss_85C_1v70. The amplifier is sized at ff_0C_1v90 at the pulse peak (about 1.7 mS, tail near 200 uA), and power was budgeted again.
     - ``loop`` at every corner at three operating points (locked row, in CI); ``rin`` at every corner (locked row, in CI).
   * - R4
     - ``inhibit`` and ``rst_n`` are asynchronous to ``hit_n``. With a binary state, an ``inhibit`` edge inside the setup window at count 7 can read 0 or 15.
     - serious
     - The state is Gray-coded and saturates at 15, and ``count`` is its binary value, so such an edge can only give n or n+1.
     - The ``channel`` bench (locked row, in CI) holds the count under ``inhibit``. The ``counter`` bench (locked rows, in CI) checks the RTL against a reference model over directed cases and 20,000 seeded random events. ``make inhibit-sweep`` on the routed counter's cells in 10 ps steps at counts 7 and 15 read only n or n+1 at three corners (recorded runs).
   * - R5
     - The trim procedure could write a wrong code. One 15-pulse staircase over the 7.75 uA needed at code 0 has 0.55 uA steps, a one-count error moves the estimate by 2 to 3 codes, the sign-bit step can be out of order, and an over-count is invisible with a counter that saturates at 15.
     - serious
     - At most 14 pulses a staircase, a coarse staircase at code 0 and then a bracket search with fine staircases, a fit of each staircase, and refusal of a short record, an over-count, a trip outside the staircase, no bracket, or a bracket out of order.
     - Unit tests of the trim procedure on synthetic trip curves (``tests/test_trim.py``, in CI).
   * - R6
     - The CPU budget did not close. A trim sample needs at least 60 pulses, and 80 samples at several minutes each would not fit in CI.
     - serious
     - One ngspice process a sample, staircases only as needed, and the cost of one sample measured and recorded.
     - CPU time of one ``trim`` sample at ss_85C_1v70, recorded in the README (28.8 s for the whole command at commit 0896947, with the counter's RTL through d_cosim in that bench only).
   * - R7
     - A loop bench at a fixed 15 uA detector current sits above the trip of a part whose trip is 14 uA. ``g`` rails, and the phase margin means nothing. At a 19 uA trip it misses the worst point.
     - serious
     - The ``loop`` bench finds the trip by a DC sweep, measures 1 uA below it, and refuses to print a margin unless M1 is saturated and ``in`` is within 20 mV of idle at each point.
     - ``loop`` in CI, and ``make loop-trim`` with trim codes that put the trip near 14 and near 18 uA (recorded runs).
   * - R8
     - signoff does not check the conditions inside a command bench, so a trim bench that never moved to 27 C and 1.8 V would trim at the corner and pass.
     - minor
     - The ``trim`` bench prints the temperature and supply of both phases as read from the simulator, and exits non-zero when they are not the row's.
     - Unit test of the bench's phase set-up (``tests/test_trim_bench.py``, in CI).
   * - R9
     - At ss_0C_1v70 the amplifier's offset holds ``in`` near 0.42 V, below the 0.45 V floor that the sinks were given.
     - minor
     - Every sink stays saturated down to ``in`` = 0.40 V. The amplifier pair has L of 0.25 um or less and its n-well tied to its source.
     - ``loop`` (in CI) prints the idle level of ``in``, the tail's margin and each sink's margin at every corner, and ``rin`` prints those of the trim DAC. Devices inside the extracted core have no names to probe, so ``loop`` takes them from the block schematics.
   * - R10
     - The response budget assumed a step of overdrive, but the overdrive is a 16 uA/ns ramp lagged by the input time constant, which gives 2.3 to 2.8 ns at typical with the unclamped swing.
     - minor
     - The ramp is budgeted explicitly, with C_x at most 35 fF and 7 fC to remove with the clamps.
     - ``response`` at every corner (locked row, in CI), which also prints when ``x`` crosses V_M; stretch row at typical.
   * - R11
     - The model has no recovery state, so its count loss against rate would be optimistic if the transistors lose pulses after a large one.
     - minor
     - The lower clamp keeps the linear model valid above the trip, and the model's pulse-pair resolution is compared with a two-pulse transistor run before the count-loss record is used.
     - ``make pulse-pair-model`` (recorded runs): the model's pair limit is 7.0 ns against the transistors' 6.64 ns at tt_27C_1v80 and 6.88 ns at ss_0C_1v70, within the 1 ns aim. ``make count-loss`` uses the transistors' limit as the dead time.
   * - R12
     - One counter read per staircase lets a truncated or double-counted staircase set a wrong code. Fourteen pulses from 12.75 to 19.25 uA with a true trip of 16 uA read 7. Lose the last three pulses and the read is 4, which is what a 17.5 uA trip gives, so the part ships 1.5 uA low. The hold phase counts the same way and cancels the error.
     - serious
     - The tester record is the counter value after every pulse. The procedure requires one entry per pulse sent and increments of 0 or 1 only, and fits the trip to those increments.
     - Unit tests of the trim procedure with lost and double-counted pulses (in CI). The ``trim`` bench reads the counter after every pulse.
   * - R13
     - The ``trim`` row holds each sample only at its own corner. The typical samples are held at 27 C and 1.8 V, the trim point itself, the fast samples only cold at 1.9 V and the slow ones only at 1.7 V. A design whose trip moves 1.5 uA at 85 C on fast parts passes.
     - serious
     - A recorded make target holds the trimmed tt, ss and ff samples at each combination of 0 or 85 C and 1.7 or 1.9 V, against the same limit.
     - ``make trim-hold-grid`` (recorded runs). Every tt and ff sample held within the limit at all four combinations. The ss samples went past it at 0 C and 1.7 V only, as in the ``trim_error`` row, which stays listed.

Review of the schematic channel
-------------------------------

The channel as first built was reviewed against the plan and run outside CI, and nine findings came back. The fifth corner ``ff_85C_1v70`` is now part of every row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Input resistance of 324 Ohm at ff, 85 C, 1.7 V. A0 fell to 3.85 there.
     - serious
     - We found that the pair's output device sat 0.22 V from triode with L of 0.18 um, so its gds (120 uS) set A0. The pair is now L 0.25 um (W 56 um) and the mirror L 0.3 um, and the output diode ``xno`` carries most of the output conductance.
     - ``rin`` at all five corners (locked row, in CI); ``rin_core`` on the extracted core (``signoff/frontend.toml``, in CI).
   * - L2
     - The Schmitt second stage decided on ``y`` at an untracked threshold, so ``x`` had to fall 49 mV below V_M at 0 C and 1.7 V.
     - serious
     - The second inverter is a copy of the first, so the decision is taken where ``x`` crosses V_M. Hysteresis is a 2 uA load unit that a third inverter drops while the channel fires, so both edges follow ``x`` through V_M. On the extracted core the matched pair alone gave a partial swing over 1 to 2 uA of input, so two buffer inverters follow it and drive ``hit_n``.
     - ``trip`` at every corner (``make extra-benches``); ``trim`` row at all five corners (in CI). Pulsed minus static trip is 0.17 to 2.53 uA on the extracted core (commit 0896947), above the 0.5 uA aim (listed). Trim attempt 3 drew the gain stage's halves together, gave the first inverter two fingers, widened the upper clamp and fed ``hit_n`` back onto ``x`` through a small gate capacitance; the load is 1 uA short of the sink, and the trim row holds every sample.
   * - L3
     - Load units at another drain voltage than their reference, load cascode in triode, clamp-replica sinks in triode at 1.7 V and 0 C.
     - serious
     - One PMOS cascode unit (W 1, L 0.15 um at 2 uA) for the reference, the load and every DAC unit, PMOS units at W 4 um for headroom, and weak-inversion currents for both clamp replicas. The load unit now matches the sink unit within 0.1%.
     - Untrimmed trip spread in ``trim`` (raw error, in CI); margins printed by ``rin``.
   * - L4
     - One count of a Poisson train lost at ff, 85 C, 1.7 V from the trapezoidal rule at 0.25 ns.
     - serious
     - Every deck that simulates the counter's cells integrates with Gear at a 50 ps step, because Gear at 0.25 ns lost counts on the extracted core at ff_85C_1v70. The trim bench reads the counter's RTL through d_cosim instead.
     - ``make half-step`` (train at five corners and the typical sequence at 25 ps, every count unchanged; recorded runs).
   * - L5
     - The trim procedure wrote a dead trim bit silently, refused good end codes, ties, small drops, and could not see a count before the first pulse.
     - serious
     - Residual bound at the written code, end codes flagged, ties to the inside, one fine step of tolerance, a reading after reset, interpolation between codes.
     - Known-answer tests with inputs in ``tests/cases/`` (in CI).
   * - L6
     - The ``loop`` bench never reached M1's largest current.
     - minor
     - The bench adds the peak at threshold code 0 with a +3 uA pedestal (M1 near 84 uA).
     - ``loop`` at every corner (locked row, in CI).
   * - L7
     - A sourcing pedestal present before power-up started ``in`` tens of volts high, and reset was released before the bias settled.
     - minor
     - Pedestals ramp with the supply, and reset is released at 1.5 us, after ``pbias`` settles to 1 mV (1.3 us). The trim bench starts each staircase from the operating point, where everything has settled, and releases reset at 10 ns.
     - ``make pedestal-start`` (-3 uA pedestal, no pulses, ss_0C_1v70, count 0; recorded runs).
   * - L8
     - Vref from an ideal source, DACs held at an ideal 0.5 V, one thread not set, benches starting before the bias settled.
     - minor
     - Vref through 1 kOhm, both DACs drive the input node through an ammeter, ``set num_threads=1`` everywhere, later starts.
     - The benches themselves.
   * - L9
     - A stale pending row and a stale trip table.
     - minor
     - The NMOS unit margin is printed by ``loop`` with the other margins at every corner, and the stale row is gone. The trip table was rerun on the extracted core with ``make extra-benches``.
     - ``signoff/pending`` and the recorded runs.

Review of the drawn channel
---------------------------

The channel with its core drawn and extracted was run outside CI: pulse pairs, Poisson trains, a supply step, mismatch at slow and cold, pedestals at the end codes, temperature, a dead trim bit on transistors and synthetic trim curves, the trim row held at fast, hot and high supply, a coordinate check of the drawn arrays, and the counter through the kit's stock OpenROAD flow. Every locked row held in those runs. The ten findings concern margins, the trim procedure, and what the model and the counter flow had to take into account.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - With t3 of the trim DAC tied off at tt, the transistor trim bench wrote code 0 at +0.35 uA, exactly the residual bound, and passed the part. The trip stepped 2.40 uA between codes -1 and 0. On synthetic curves a dead t3 was written unflagged at 40 of 71 offsets inside the untrimmed spread, a dead t4 at 36.
     - serious
     - The procedure refuses a bracket wider than the widest healthy step plus the order tolerance (0.7 uA), reads the trips at codes -16 and +15 once and refuses a span outside 7.30 to 8.20 uA or an end more than 0.65 uA from a healthy DAC's, refuses a slope outside 0.125 to 0.5 uA a code, and stops at six readings a part.
     - Known-answer tests in ``tests/cases/`` (in CI): each bit dead in turn over the untrimmed spread, a DAC at 40% of its gain, and the staircases of the transistor run with t3 tied off (``make trim-dead-bit``, recorded runs), which the procedure now refuses at tt_27C_1v80 and ff_0C_1v90. A dead t0 is not caught and stays a listed miss, as does one good synthetic part that needs a seventh reading.
   * - D2
     - The end-of-range flag never left the trim bench, so a part written at an end code with no bracket, or with a DAC at 40% of its gain, looked like any other. A fitted slope outside the procedure's limits only clipped the next guess.
     - moderate
     - Every result and refusal goes into the tester's record with its flags, and the ``trim`` bench prints the flags, the DAC span and slope and the number of readings as figures with no row. A fitted slope outside the limits is refused. The datasheet says what a tester does with a refused or flagged part.
     - Known-answer tests for the end code without a bracket and the DAC at 40% of its gain (in CI); ``trim`` in CI prints the flags of every sample.
   * - D3
     - Trimmed at 27 C and 1.8 V and held at ff, 85 C, 1.9 V, 20 samples read -0.95 to -0.55 uA, 0.05 uA inside the row. The recorded hold grid had only 5 samples there.
     - moderate
     - The hold grid runs 20 samples of each process, and the datasheet gives its worst figure. The supply sensitivity was taken out later (T1).
     - The ``trim_hold_grid`` row in CI (T1).
   * - D4
     - Pairs of 32 uA pulses closer than 6.65 ns (tt) or 6.9 ns (ss_0C_1v70) count once, and near that limit ``hit_n`` is high for only 0.72 ns at half supply before the second fall. Nothing showed what the flip-flops do with a clock pulse narrower than their minimum width.
     - moderate
     - The measured pair limit is the dead time of the count-loss law at each corner. The counter's constraints and flow check the flip-flops' minimum clock pulse width, and the pair run near the limit must read 1 or 2 and nothing else.
     - ``make pulse-pair`` on the routed counter, 10 ps steps at tt_27C_1v80 and ss_0C_1v70 (recorded runs): every step read 1 or 2, limits 6.54 and 6.84 ns, ``hit_n`` high 0.39 and 0.44 ns at the limit. The ``flow`` bench (in CI) checks the clock pulse width with that high time, 0.095 ns short of the slow corner's minimum (listed). ``make pulse-pair-model`` compares the model's limit (7.0 ns) with these.
   * - D5
     - The kit's stock flow adds clock-tree and hold cells to the counter, but the channel's benches simulated the synthesised netlist, so the response and train rows judged a counter that is not the one built.
     - moderate
     - The flow takes the project's synthesised netlist, ``make counter`` types out the routed one, and every transistor bench simulates it. The response bench also measures to the flip-flops' clock pins.
     - ``make counter`` routes the counter and types out its routed netlist, which ``response``, ``train`` and ``channel`` simulate in CI. ``response`` prints the delay to the flip-flops' clock pins.
   * - D6
     - Net ``x`` carries 71 fF at idle on the extraction against the plan's 35 fF, 29.7 fF of it wiring over four rows. About 5.8 fF is the extraction giving the edge-feedback device the whole n-diffusion of ``x`` as its source area. This charge puts the pulsed trip 0.17 to 2.53 uA above the static one.
     - minor
     - The budget is restated as extracted, and the datasheet gives the capacitance and the double count. Bringing ``x`` onto one row is later work for the response goal.
     - ``make x-capacitance`` (recorded runs): 70.9 fF at 10 MHz at tt_27C_1v80, 5.6 fF of it the double count. The datasheet's layout notes.
   * - D7
     - The README's set-up named signoff, ngspice, Yosys and the PDK, but ``make`` also needs Verilator, g++, the klayout Python module and libngspice, which only ``.ci/run`` installed or checked.
     - minor
     - The README lists every prerequisite with how ``.ci/run`` installs or checks it.
     - ``.ci/run`` on a clean clone with an empty HOME (README, Results).
   * - D8
     - The load and sink arrays are not common-centroid as the plan says. The rows ``load_b`` and ``sink_b`` are not palindromes, and the centroids of the two PMOS reference groups are 3.3 um apart. The effect is well under 0.1 uA at ordinary gradients.
     - minor
     - The rows are left as drawn, and the datasheet states the measured centroids. Redrawing them would move every extracted figure for an effect well under 0.1 uA.
     - ``make core-centroids`` (recorded runs): load 0.89 and 2.46 um from its two references, the references 3.34 um apart, sink 1.00 um from its reference.
   * - D9
     - The lowest usable threshold code with a +3 uA pedestal (4) was derived, not simulated.
     - minor
     - A recorded run of codes 3 and 4 with a +3 uA pedestal from power-up at three corners, which the README and the datasheet cite.
     - ``make low-codes`` on the routed counter (recorded runs): code 4 counted 6 of 6 at all three corners, code 3 latched at tt_27C_1v80 and ff_85C_1v70.
   * - D10
     - ``count`` is the binary value of the Gray state, decoded by gates, so while a count advances the pins pass through wrong codes (7, 15, 11, 8 within 350 ps in a Poisson run at ss_0C_1v70). A readout that samples while counting can be off by up to 7.
     - minor
     - The datasheet gives the readout protocol: ``inhibit`` asserted and ``hit_n`` settled before ``count`` is read. The eight-channel serial readout is to capture the Gray state and decode it after capture.
     - The counter's Verilator bench (``counter``, in CI) reads ``count`` only with ``inhibit`` asserted and ``hit_n`` settled; its model-driven part reads 30 ns after the last pulse, with ``hit_n`` settled. The datasheet's readout protocol.

Review of the complete channel
------------------------------

The channel with every row met (commit c271629) was run outside CI on the extracted core and the routed counter: pulse pairs down to 2 ps steps at four corners and over five mismatch samples, unequal pairs, Poisson trains, ``rst_n`` and ``inhibit`` edges swept across a pulse, overload pairs, the model away from its fit and on its own ramp, count loss through the model, and dead or stuck trim bits. Every count read n+1 or n+2. The findings concern the counter's clock, which the analog chain could drive faster and narrower than the counter is timed for, and the model, whose trip did not act as its parameters say.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A 17.8 uA pulse followed 6.9 ns later by a 64 uA one, at ss_0C_1v70, made the gain stage's output fall twice 3.08 ns apart, against the 3.50 ns that the routed counter needs at the slow Liberty corner. The constraints assumed 5 ns.
     - serious
     - A hit shaper between the gain stage (output ``raw_n``) and the counter serves every fall with one clock pulse of a guaranteed least low and high time, with one fall held pending. The constraints clock the counter at the shaper's guaranteed 4.5 ns period and 1.2 ns high time.
     - Done. The shaper is placed and drives the four clock pins, and the constraints clock the counter at 4.5 ns and 1.2 ns. The channel draws 0.761 mW with it at trim code -1 on a +3 uA sinking pedestal (CI, commit 3cc25bb). ``make shaper-search`` through the whole extracted channel (recorded runs, commit a7a2071) found no two falls of ``hit_n`` closer than 5.78 ns at ff_0C_1v90, 6.27 ns at tt_27C_1v80 and 7.39 ns at ss_0C_1v70, and no count error in 312 pairs. The shaper's locked row holds in CI.
   * - C2
     - At the pair limit the high time between two falls closed smoothly to zero, and the flip-flops' clock pins saw 0.19 ns (tt) and 0.25 ns (ss_0C_1v70) against a 0.53 ns minimum width.
     - serious
     - The shaper of C1. The flow bench's pulse-width slack is the locked row ``counter_pulse_width_slack``. Narrow widths are read with a step of 10 ps or less.
     - Done. ``counter_pulse_width_slack`` is met in CI with the clock pins on ``hit_n`` (README, Results). The search found no high time of ``hit_n`` under 2.53 ns (ff_0C_1v90), and the shaper's own row on it holds in CI.
   * - C3
     - The pair deck made its two pulses with one periodic source shorter than the pulse, so the first pulse's fall was cut and the currents never added. The recorded limits were about 0.1 ns short.
     - moderate
     - The pair deck sums two sources, and the limits and the figures taken from them were rerun.
     - ``make pulse-pair`` (recorded runs): equal-pair limits 6.624 ns (tt_27C_1v80) and 6.851 ns (ss_0C_1v70), with unequal pairs in both orders and 320 then 32 uA. With the shaper placed, the same bisections in ``make shaper-search`` gave 6.624, 6.833 and 6.440 ns at tt_27C_1v80, ss_0C_1v70 and ff_0C_1v90. The count-loss record with the model's shaper (recorded runs, commit f7a27b4) takes tau from the equal-pair limits it bisects again, 6.628 ns (tt_27C_1v80) and 6.860 ns (ss_0C_1v70).
   * - C4
     - The model's ``i_trip`` and ``i_hyst`` did not act as named: on its own ramp it tripped 0.43 to 0.59 uA below ``i_trip`` with about half the transistors' hysteresis, because the dropped load unit followed a tanh with a fixed 10 mV width.
     - moderate
     - The trip and release are fitted on the model's own ramp, as the charge and gate terms are on the step, and the model bench prints both beside the transistors'. A test checks a fitted trip against its target.
     - The ``model`` bench in CI prints the model's own trip and release beside the transistors'; they agree within 0.003 uA at every corner at commit f51334b, and in CI at commit 3cc25bb within 0.007 uA at every corner but ss_0C_1v70, where the model's trip lies 0.16 uA above the transistors'. ``tests/test_model.py`` checks a fitted trip and release against a known answer.
   * - C5
     - After a 320 uA pulse the transistors counted a 32 uA pulse 7.0 ns later and the model only from 8.5 ns, because the model sent the whole input current into ``x``.
     - moderate
     - The current that reaches ``x`` is limited as the common gate limits it, and the overload pair is part of the model's pair target.
     - ``make pulse-pair-model`` with the shaper placed (recorded runs, commit f7a27b4): 320 then 32 uA 0.13 ns early at ss_0C_1v70 but 2.15 ns late at tt_27C_1v80, where the transistors count the second pulse from 3.55 ns. Listed as ``model-pair-limits``.
   * - C6
     - The model's input was a resistor with 274 fF in parallel, read at 3 GHz, while the transistors' input is inductive below the loop's crossover. With a 3 pF detector two errors of 0.22 and 0.36 ns cancelled to 0.14 ns.
     - moderate
     - The input follows the transistors' impedance at 10 and 100 MHz through the regulation loop's gain and time constant, and the gate delay follows the slew of ``x``.
     - The ``model`` bench prints R and C at 10 and 100 MHz for both: within 1.2% in R and 6% in C at commit f51334b, and in CI at commit 3cc25bb within 0.9% and 5.1% at four corners but 2.1% and 16.5% at ff_85C_1v70. With a 3 pF detector the delay error is 0.02 ns or less, and with 4 ns edges the model is 0.10 ns early (recorded runs, commit f7a27b4).
   * - C7
     - With t1 dead or stuck and a DAC span of 7.75 uA or more, 40 to 53 of 136 untrimmed offsets were written without a flag at up to 0.40 uA, beyond the procedure's own 0.35 uA bound, and a dead bit was refused as ``ReadingBudgetExceeded`` like a noisy part.
     - moderate
     - A second staircase at the written code when it reads more than 0.30 uA off, a flag when no reading is left for it, and a refusal of its own (``DacStepOutOfRange``) for a trip jump outside what a healthy DAC gives.
     - Known-answer tests with t0 and t1 dead and stuck at spans of 7.6, 7.75 and 8.0 uA (``tests/test_trim.py``, in CI): no part is written without a flag beyond 0.30 uA. Parts written inside the bound with a broken bit, and 2 to 5 refused for the budget, stay listed misses (pending rows ``trim-dead-t0`` and ``trim-reading-budget``).
   * - C8
     - The datasheet gave 0.72 ns for the narrowest high time, said the procedure talks to the tester through one call, gave no staircase timing, did not name the extra reading at a window edge, and called 2.7 ns at ss_85C_1v70 the slowest response.
     - minor
     - Each is corrected.
     - The datasheet.
   * - C9
     - ``make`` outside ``.ci/run`` stopped in the flow script because the Makefile gave ``FLOW_HOME`` no default, and the flow bench's ``sta`` was named neither in the tool table nor in ``.ci/run``.
     - minor
     - The Makefile gives ``FLOW_HOME`` the default of ``.ci/run``, and ``sta`` is named and checked.
     - ``.ci/run`` on a clean clone with an empty HOME (README, Results).
   * - C10
     - The transistor benches simulated the routed counter's cells without the routed wiring (1 to 9 fF a net).
     - minor
     - ``scripts/counter_spice.py`` adds each net's capacitance from the flow's SPEF.
     - ``make counter`` in CI, and the known-answer and refusal tests of the SPEF reader (``tests/test_counter_spice.py``).

Review of the hit shaper plan
-----------------------------

The shaper changes the architecture, so its plan was reviewed by reading before design. Every budget held when recomputed, and the plan carries the fixes below. The drawn shaper meets its two rows and the channel's power row, but not the plan's budgets on its greatest period, delay and supply (listed as ``shaper-budgets``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - A latch at its balance point still gives a runt, and at the pair limit the gain stage's output can leave the latch balanced, so a latch that drives ``hit_n`` while it resolves passes a pulse narrower than 0.53 ns. No sweep finds that spacing.
     - serious
     - ``hit_n`` leaves the output latch through a Seitz filter, which moves only once the latch has resolved, and the low and high times are timed from ``hit_n``.
     - The shaper's schematic and its drawn layout contain the filter. The ``shaper`` bench's runts of swept width and height give no ``hit_n`` pulse narrower than its least high time, 2.09 ns or more drawn over 20 samples at ff_85C_1v70 (recorded runs, commit 488dc97), and the whole-channel search none under 2.53 ns.
   * - H2
     - Inside the extracted core the shaper can be reached only through the gain stage, and bisecting the worst input over 100 samples would add an hour to CI.
     - serious
     - The shaper is its own drawn leaf with its own configuration and a bench that drives it alone from a copy of the gain stage's output inverter. The search through the whole channel is a recorded make target.
     - ``signoff/hit_shaper.toml`` (kind analog, DRC and LVS in CI) with the ``shaper`` bench at five corners and 20 samples. ``make shaper-search`` (recorded runs, commit a7a2071) at tt_27C_1v80, ss_0C_1v70 and ff_0C_1v90: 104 pairs a corner, spacings 2 ps apart across each limit, 0 count errors.
   * - H3
     - Constraints that hold figures copied from one shaper run are not tied to the circuit, so a layout edit could cut the high time and the slack rows would still pass.
     - serious
     - A locked row on the shaper's least period (4.5 ns, every corner, 20 samples) and a project row on its least high time (1.2 ns), and constraints written at exactly those limits.
     - ``shaper_least_period`` (locked) and ``shaper_least_high`` rows in CI, and ``flow/counter.sdc`` at exactly 4.5 and 1.2 ns, with ``hit_n``'s input transition from the shaper's worst edges.
   * - H4
     - With a 1.2 ns high time the low time is at least 3.3 ns, so the falls of C1, 3.08 ns apart, would count 1, and a long high time would lose a near-trip pulse after a large one.
     - moderate
     - A pending flag, set by a fall that arrives while ``hit_n`` is held and served when the high time ends. The period is capped at 6.0 ns.
     - The ``shaper`` bench's pairs and three-fall cases, and the whole-channel search, where every pair counted as the pending rule allows. On the shaper's own bench a pair of falls 0.7 ns apart counts 1 at every corner but ff_0C_1v90, and the greatest period is 5.71 to 7.56 ns (listed as ``shaper-budgets``).
   * - H5
     - An error in the model's dead time moves the counted fraction by about n times that error, so 0.36 ns is 3.6% at 100 MHz.
     - moderate
     - The model's pair limits must agree with the transistors' within 0.2 ns.
     - ``make pulse-pair-model`` with the shaper placed (recorded runs, commit f7a27b4): equal pairs and a near-trip pulse then 64 uA within 0.10 ns at tt_27C_1v80 and ss_0C_1v70, but 64 uA then the near-trip pulse 1.75 and 2.97 ns late and 320 then 32 uA 2.15 ns late at tt_27C_1v80. Listed as ``model-pair-limits``. The count-loss record on the model with its shaper (commit f7a27b4) follows the paralysable law within 0.72% up to 20 MHz except at ss_0C_1v70 with a -3 uA pedestal (listed as ``count-loss-law``).

Faults in the trimmed channel
-----------------------------

Three faults were found once the shaper was placed: one by holding trimmed parts at every combination of the supply and temperature ends, one by running the train at the typical part's trim code, and one by measuring the input resistance on a pedestal.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Trimmed fast parts held at 85 C and 1.9 V read -1.05 uA.
     - moderate
     - A copy of the upper clamp takes its current at V_M out of the trip.
     - ``trim_hold_grid`` row in CI, 20 samples a corner.
   * - T2
     - At trim code -1 the train drew 0.801 mW, and 0.805 mW on a +3 uA pedestal.
     - moderate
     - The inverter replica is halved.
     - ``train`` at code -1, with and without the pedestal, in CI.
   * - T3
     - At ff_85C_1v70 with 3 uA sourced into ``in`` the input resistance read 301.9 Ohm.
     - minor
     - Mirrors return the copy's current into ``x``.
     - ``rin`` at idle and on -3 and +3 uA pedestals in CI.
