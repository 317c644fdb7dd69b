Design notes
============

Each entry is a failure met while building the slice, with its cause and fix. Figures are from
schematic simulation unless an entry says otherwise.

Transmitter
-----------

Weak wide driver finger
   A single 100 um PMOS finger gave about 30 % of the current of the same width split into
   fingers. The driver fingers are now at most 3 um wide.

Slow level search
   Plain ``.op`` points each needed gmin stepping (0.15 s a point), so the full code grid took
   70 s. The search sweeps the codes in Gray order inside one DC sweep and takes about 14 s.

Slow gate edges and LSB lag
   The first predriver gave 90 to 120 ps gate edges at the slow corner, and its LSB path lagged
   the MSB path by 25 to 45 ps. The drivers were scaled up and the LSB path made 0.65 of the MSB
   path instead of half.

Full scale at the fast corner with per-die codes
   A die has no level search of its own, so it keeps the codes found at 1.2 V and 25 C. With a
   380 mV target those codes gave 444 mV full scale (limit 400 mV) and a ratio of 0.913 at the
   fast corner, because a rail-driven PMOS gains about 17 % current at 1.26 V and -40 C. The
   nominal target is now 330 mV, which gives 384 mV and 0.939 at fast and 279 mV and 0.935 at
   slow (driver_levels). The price is 13 % less swing than the plan's 380 mV at every corner. A
   regulated gate drive would recover it and is the better fix once the eye budget needs it.

Serialiser edge timing moved with the data
   With the clock transistors next to the mux node, charge left on the idle half of the active
   leg moved q's edge with the data (53 ps peak to peak at tt). A small data transistor next to
   the node, with the stack widening towards the rail, brought it to 26 to 36 ps.

Glitch check in the serialiser bench did nothing
   In ngspice control code ``<>`` inside a ``let`` is read as a file redirection. The bench uses
   ``ne``, ``lt`` and ``gt``, and an injected glitch and a late launch are now reported.

Receiver
--------

Negative code-0 boost
   Without a fixed capacitor across the degeneration resistor, code 0 measured -0.15 to -0.36 dB
   from the output pole, and a figure that meets a lone maximum only by being negative is not a
   pass. A 0.12 pF MIM across the resistor lifts code 0 to +0.18 to +0.48 dB.

CTLE common-mode spread
   With rppd loads the output common mode ran from 0.19 V (slow_cold) to 0.33 V (slow). rhigh
   loads, whose temperature coefficient cancels most of the bias current's rise, hold it within
   0.24 to 0.29 V, at the cost of a DC gain spread of -2.3 to +0.3 dB.

Refdac step at the major carry
   Each closed shorting switch adds its on-resistance, so the 63-to-64 step was 5.6 mV at tt.
   Every block below the MSB is made 9 to 18 ohm longer to cancel the typical on-resistance, and
   the worst step is now 3.5 mV at the slow corner.

Refdac bench drove its code bits at 1.2 V
   At the 1.14 V corners the switches got too much gate drive and the worst step read 0.2 mV
   low. The bench takes the high level from the supply.

Slicer offset between codes +0 and -0
   The trim dummy was one device with two fingers, whose off-state capacitance was 9 % below the
   six-device array, which gave +-6 mV between the two zero codes. A one-finger dummy matches the
   array within 0.5 % at every corner.

Slicer clock-to-q at small overdrive
   Both outputs rise together to about 0.55 V and stall, because the integration nodes charge in
   about 50 ps and give little gain. Clock-to-q at 5 mV overdrive is 490 ps at tt and 799 ps at
   slow_cold, against 300 ps. It still resolves within the 833 ps evaluation phase, which the
   lane needs, but the latch needs a faster topology (double tail or output buffers).

Slicer stall at mid-rail
   At slow_cold a CMOS latch resolving at mid-rail has a time constant near 100 ps, which sets the
   799 ps clock-to-q. A double-tail latch (a second stage reset high, with always-on PMOS loads and
   NMOS inputs driven by the first stage) reaches 409 ps at slow_cold, 292 ps at tt, with PMOS
   cascodes (gates at vss) that stop the drain swing pulling the signal gates (3.5 mV of threshold
   shift on a 50 mV threshold at tt) and neutralising dummies on q and qb that bring the decision
   memory from 2.8 to 0.07 mV. With it the slow_cold lane's transient stops at its operating point
   (gmin and source stepping fail in the transmit pad's diodes), which the first-cut slicer does
   not do. The cause was not found, so the first-cut slicer stays in the product.

Slicer decision memory
   The first-cut slicer's trip point depends on its previous decision by up to 3.7 mV peak to peak
   at the fast corner, because the SR latch state loads the outputs unequally. It also makes the
   trim steps irregular (up to 3.6 mV, and a 0.26 mV reversal from +15 to +16 at fast). The block
   benches hold the latch state with a nodeset and take the offset between the two histories.

Calibration point differs from the working point
   Offset calibration trims each slicer with its inputs on vcm and the references at code 64. At
   the working thresholds the offset moves by 10 to 40 mV, so the residual after trim is 11.4 and
   17.6 mV at tt and 7.9 and 20.6 mV at slow_cold (slicer_cal, two samples each) against 8 mV. In
   runs made while the latch was being changed the signal pair sat at the CTLE's common mode (229
   to 299 mV across samples and corners) and the reference pair at the refdac's centre (285 to
   300 mV), and the residual followed their gap. One slicer alone at slow_cold moved 17 mV between zero and a
   -111 mV threshold with that common-mode gap, and 4 mV with none. The fix is not made yet: centre
   the refdac string on the CTLE's common mode, or calibrate each slicer at its working code after
   training.

Trim is not the sum of its bits
   The six single-bit shifts overshoot magnitude 63 by 16 to 19 %, because the shift compresses as
   trim capacitance grows, and a table built from bit weights was not monotonic at the 31 to 32
   carry. The block benches measure eight magnitudes and interpolate.

vref_pad above the received middle
   vref_pad was sized for the 380 mV level target and sat at 190 mV, so the middle threshold needed
   -33 mV at tt. With the CTLE's DC gain of 0.80 the middle of the received levels is 148 mV at the
   pad, and the bias divider now gives 148 mV at tt (140 mV at slow_cold). The lane trains the
   middle refdac to code 66 of a zero code 64.

Strobe spacing under mismatch
   With 8 mismatch samples the strobe receiver puts the ck_even to ck_odd spacing up to 100 ps
   from one UI at the slow corner, beyond the skew trim's reach (+24 to +38 ps), so two of eight
   slow samples stay 16 and 55 ps off after the skew step, and in two more the receiver drops
   strobe pulses. The receiver needs an offset trim or larger input devices, or the skew range
   about +-110 ps.

Skew step spread
   The skew trim adds load to ck_odd in 15 equal steps, and the step spreads from 3.7 ps at fast
   to 8.6 ps at slow_cold, while even a pure RC step spreads 1.49 times over the rppd and MIM
   corners. Fifteen steps of at most 8 ps reach +-60 ps only at exactly 8 ps a step, so the range
   needs a wider skew code.

Strobe receiver stuck at the slow corner and late at tt
   At ss the strobe receiver never toggled, and at tt it took about 12 ns after the first pad
   edge to lock. The two-section reference filter settled over more than 15 ns, sitting 10 to
   20 mV below the pad mean until then, and the current comparators' small swing at ss could not
   overcome the hysteresis of the cross-coupled output latch. The reference is now one section of
   about 1 ns, whose 600 MHz ripple lags the pad by a quarter period and so shifts both crossings
   equally. One summing node replaces the two comparator legs, a shorted-inverter replica holds
   its mean at the inverter threshold, and it reaches the output inverters through 50 fF. The
   receiver now starts 1.3 to 2.3 ns after the first pad edge with a duty cycle of 48.3 to 50.0 %
   at the four corners (strobe path with the real transmitter and long channel, schematic).

Strobe skew trim too short for the lane
   With the first strobe receiver (duty cycle near 58 % at tt) the odd edges sat about 85 ps
   further from their eye centres than the even ones, beyond the skew trim's +38 to -45 ps, so
   the lane set skew to its end code. With the receiver fixed the lane picks skew codes 5 to 10
   of 0 to 15 at the four corners. The trim range is still short of the plan's +-60 ps.

Lane lost its first groups to a late strobe
   With the 330 mV level target the first strobe receiver started toggling only about 24 ns
   into the run at tt, after symbol 16, and the lane stopped with "no whole group was decided
   after the warm-up" because it checked only from symbol 16 on. The lane now checks the longest
   unbroken run of decisions that starts on a group boundary, and takes the delay and skew from
   the last, settled strobe edges of the training run. The strobe receiver fix above removed the
   late start itself.

Eye centre at the edge of a flat eye
   The lane first took the sampling phase with the largest smallest eye, which on the long
   channel lies at the early edge of a wide, skewed eye (the eye stays open 300 ps after it but
   closes 200 ps before it). The training step now takes the middle of the run of phases within
   90 % of the best height.

Logic
-----

Stale words at the start of calibration
   After a trim change the receive pipeline holds 7 words of old decisions, and skipping only 6
   flagged half the slicers as never flipping. The sequencer skips 9.

Relock at the reset thresholds
   The reset start thresholds sat at the edge of the 26 mV slow eye, so the checker's relock at
   each delay code failed at random. The host writes start thresholds from the model before
   training.

Delay at the edge of a flat eye
   Measured windows jittered by one code between runs, and the strict tie rule put the delay at the
   edge of a flat eye (dly 18 in an eye from 8 to 42 at slow). The search counts 16 words a code
   and takes windows within one code of the best as tied.

Word phase after training
   The model's deserialiser counts ck_even edges from its release at dly 64 and loses one whenever
   the delay steps back, so its word phase after training differs from a fresh release at the
   trained delay. With a fresh release the trained slip framed the transistor lane 12 symbols off
   at tt and slow. The lane now takes the word phase from the trained slip and the model's pulse
   and releases its receiver one UI ahead of the model's ck_even edge. The logic should report the
   word phase itself.

Fault slicer inside the trim range
   The calibration-failure case planted +80 mV on one slicer. With the front end from block
   simulations the trim reaches 83 mV at tt, so training trimmed it and the case failed. The
   planted offset is now the trim's own reach plus 40 mV.

Benches and tools
-----------------

Parallel sign-off runs share one folder
   Two ``signoff sim`` runs of one bench at different corners refuse to share
   build/signoff/NAME.sim.BENCH, so parallel corner runs need ``--out``.

A later ``.param vdd`` overrides the corner's supply
   Decks that set ``.param vdd=1.2`` after sign-off's header ran every corner at 1.2 V. No deck
   sets vdd or the temperature now.

Verilator initial-block counters
   In Verilator 5.046 a counter set to 0 in an ``initial`` block and incremented inside a loop
   containing ``#1`` reads back as 0 after the loop, so the encoder bench printed
   ``encoder_cases = 0``. The counters are initialised in their declarations.

Peak distortion picked a dead phase
   The worst-eye search took the largest value over all sampling phases, and a phase with no
   signal scores zero, above any closed eye. Phases whose largest cursor is not positive are
   skipped.

wrdata expressions
   ``wrdata file v(b) -i(v1)`` writes one column ``v(b)-i(v1)``. Supply currents are written as
   ``i(v1)`` and negated in Python.

Verilator real delays and pragmas
   Real delays in ns came out wrongly rounded, so the logic bench and its front-end model run in
   1 ps units with integer delays. A comment starting with the word "Verilator" is read as a
   pragma and stops the build.

Icarus generate scoping
   Continuous assignments placed after a generate if/else inside a generate loop lost the genvar in
   Icarus 13. They are placed ahead of the if.

Step control moved pulses and delays
   With ngspice's default tolerances the far-end pulse peaked 35 ps early and 3 % low, the delay
   at dly 64 read 62 ps long with a 200 ps step, and the 63 to 64 step read 6.6 ps at 20 ps
   against 4.6 ps at 2 ps. The pulse runs set trtol 0.5 with a UI/8 tail step, and the delay-line
   runs use a 10 ps step.

Serialiser operating point
   With the clocks held, the retiming latches kept whatever state the solver picked, so every
   symbol gave the same pad level. Settled levels come from the predriver driven by kit buffers.

Clock feedthrough in the pad pulse
   The pulse was taken as the far-end pad less its value at the launch, so whatever repeats every
   UI while the clocks run added up in the cursor sums. A second run with only symbol 0s and the
   same clocks is subtracted.

Skin-effect tail past the record
   The pulse record ends at 100 UI, where each cursor still carries 10 to 14 uV, and the tail past
   it is worth 5 to 6 mV of eye on the long channel at tt. The model carries the last cursor on as
   a t^-3/2 skin-effect tail and closes every eye by it, because a far cursor is free under the
   code. The settled level step gives a second estimate (the DC response less the record's DC
   content), 8 mV at tt, but it depends on how well the transient's levels match the operating
   points, and at fast it read 12 mV on the short channel, so it is not used.

Tallest eye with a narrow width
   The boost search took the code with the tallest eye, and one code above the best the height rose
   a few percent while the sharper pulse halved the width (0.205 UI at tt, 0.126 UI at fast). The
   model takes the code with the largest product of height and width.

Delay-line bits interact
   Plain superposition of single-bit delays missed code 127 by 7.7 ps at tt. Five interacting pairs
   bring codes 127 and 63 within 2 ps at every corner. The first edge after a static start is about
   110 ps late while the off units' bottom plates charge, so the second edge is measured.

PULSE clocks and latch decisions
   A PULSE source's corners made ngspice collapse its time step at every edge, and sine sources
   into the kit buffers cut one calibration evaluation from 80 s to 28 s. With steps of 40 ps or
   more a slicer's threshold moved by 2.7 mV, so latch decisions run at 25 ps or less.

Skew write disturbs ck_odd
   A skew code write disturbs ck_odd for about 1 ns, and the strobe's duty cycle still drifts at
   40 ns, so the strobe bench waits after each write and refers each code to the last strobe pulse.

Level search under mismatch
   With mismatch the level search stopped on the ratio (0.902 and 0.908 at tt), so the strobe bench
   takes the codes of a die without mismatch.

Fault checks rerun every row
   ``signoff run --only faults`` reruns every bench at every corner, so a fault is tried by hand on
   a patched copy of the tree while designing.

Channel
-------

Non-causal dielectric
   A constant C with G = 2 pi f C tan(delta) makes S21 non-causal, and no ladder could match its
   pulse. The reference line uses a wideband Debye (Djordjevic-Sarkar) dielectric with tan(delta)
   0.02 at 600 MHz.

Ladder impedance
   With skin loss in the series arms and dielectric loss in the shunt arms, a three-section
   ladder reflected about 0.16 at each end. Each shunt arm is built as the exact dual of its
   series arm, which keeps the ladder at 40 ohm at every frequency.
