Design notes
============

Each entry is a failure met while building the first cut, with its cause and fix. Figures are from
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
