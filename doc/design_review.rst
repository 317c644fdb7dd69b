Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each finding below
was shown with a failing case, and the plan carries its fix. The last column names the test or run
that covers the finding. Where the covering run misses its limit, the row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ck_even divided by 8 may start the word on either parity and any even symbol, and a
       self-synchronising checker passes at every frame, so a frame one symbol late decodes
       4 of 8 bits wrong.
     - critical
     - rx_deser gets a 0 to 15 symbol slip shared by the byte, and training ends with a framing
       step on coded PRBS7 that reports no-frame.
     - Logic bench (bench ``logic``): reframing at all 16 slips at the slow corner, full training
       at latencies 5, 10 and 15, and both delay solutions at slow, each with zero decoded
       errors. The lane replays its decisions into rx_deser with the trained slip.
   * - R2
     - Single-ended slicing leaves no voltage margin once offset, threshold step and noise are
       taken from a 30 mV eye.
     - critical
     - Differential CTLE outputs into StrongARMs with a signal pair and a reference pair, signed
       refdac tap pairs, a 380 mV level target and a 60 mV design target for the slow long eye.
     - Bench ``model`` prints the three eyes coded and uncoded, the per-side margin and the
       budget at every corner. tests/test_pulse.py and tests/test_peak.py check the
       peak-distortion code on pulses with a known worst case, coded against brute force.
   * - R3
     - Shorting the slicer inputs with the CTLE attached drives current through the switch and
       trims the slicer at the wrong common mode (10 to 19 mV false offset).
     - major
     - cal opens series switches from the CTLE and ties both slicer inputs to the CTLE's
       common-mode tap.
     - Built in the slicer and ctle, with tie switches as large as the series switches, which now
       take each slicer's own refp and refn, and a centring loop in each refdac that holds the
       string's midpoint on the CTLE's vcm tap. Bench
       ``slicer_cal`` calibrates six slicers with the CTLE and refdacs attached, 8 mismatch
       samples at every corner in CI, and measures the residual at each pair's operating point.
       With the tie switches on each slicer's own references and calibration at the working codes
       it meets 8 mV at every corner (``signoff sim`` on 6cde264, fast on d649554).
   * - R4
     - A 6-bit trim sized at one corner reaches only about +-27 mV at ss, 1.14 V, -40 C.
     - major
     - 7-bit trim (sign and 6 bits), range judged at the weakest corner and step at the
       strongest, and slow_cold among the locked corners.
     - slicer_trim bench (range at every locked corner) and ``make corners-extra``.
   * - R5
     - A failed slicer or a closed eye still ends training with done, and a 16-bit status
       cannot name one of 60 slicers.
     - major
     - Windows of at least 6 codes, failed pairs and lanes left out of the delay choice, ties to
       the middle of the longest run, cal_fail, no_eye, saturating errors, done only when all
       passed.
     - Logic bench cases with a slicer 40 mV past its trim range (its cal_fail bit only, done
       low, the other nine lanes within one code and clean) and with one lane's eye closed
       (its no_eye bit only).
   * - R6
     - Finite PMOS output resistance compresses the levels (0.868 ratio at c = 3 %), and a
       common trim only scales full scale.
     - major
     - lvl_top fingers conduct only for symbol 11, beside lvl_trim, and the level search sets
       both.
     - tests/test_levels.py (ratio on 0, 1, 2, 3 and 0, 0.97, 1.88, 2.73 in both orders, a
       missing level fails) and the level search in the lane.
   * - R7
     - A fixed reference for the strobe gives 50 to 125 ps of duty-cycle error after the long
       channel.
     - major
     - strobe_rx refers to the strobe pad's own RC average, and dline has a skew trim on ck_odd.
     - Bench ``strobe``: the strobe path from the real transmitter through the long channel,
       8 mismatch samples at every corner, spacing before and after the skew step. With the
       5-bit skew trim (L4) the trimmed spacing is within 3.8 ps at every corner.
   * - R8
     - The noise term came from .noise of a clocked latch, which has no valid operating point.
     - major
     - CTLE .noise to the slicer bandwidth plus the integration-phase estimate of the slicer.
     - Bench ``model`` prints CTLE noise, slicer gm, T_int and the combined sigma at every
       corner. tests/test_budget.py checks the noise code on an RC integrator against
       sqrt(kT/C).
   * - R9
     - Sixteen pulse transients per corner break the CI budget, and 32-UI pulses drop the
       skin-effect tail.
     - minor
     - One pulse transient per channel of at least 55 UI, the CTLE through its AC response.
     - tests/test_channel.py compares the 55-UI ladder pulse with the FFT of S21. Bench
       ``model`` runs one pulse transient per channel (100 UI), the CTLE by AC at every code,
       and prints its CPU time (``model_cpu_s``).
   * - R10
     - Refdac kickback lands on the other phase's sampling edge with no time to decay.
     - minor
     - At least 2.5 pF of MIM on each refdac output.
     - Bench ``refdac_kick``: two slicers on complementary clocks, row refdac_kickback at
       every corner.

Second review
-------------

A second reading of the plan found six more cases. Each is kept here with its state.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Ref
     - Failing case
     - Fix
     - State
   * - S1
     - A slip wrong by 4, 8 or 12 symbols keeps groups and flags aligned, so the
       self-synchronising checker stays clean and every word mixes two sent words.
     - Frame on a marker unique within the 16-symbol word and accept only the slip that puts it
       at symbol 0. Check data words from all 16 alignments in the logic bench.
     - Built. The far end sends a marker word (symbols 3, 3 at its start, which no coded group
       can begin with) while a ctrl bit asks for it, and framing accepts only the slip that
       puts it at symbol 0. The logic bench frames data from all 16 alignments.
   * - S2
     - Searching level codes at every supply and temperature hides a swing above 400 mV that
       a die trimmed once at 1.2 V would show at 1.26 V.
     - Search once per process at 1.2 V and 25 C and hold the codes at every corner of that
       process.
     - Fixed. The lane and the driver_levels bench search once at 1.2 V and 25 C of the
       corner's process and hold the codes. With the plan's 380 mV target that gave 444 mV at
       the fast corner, so the nominal target is now 330 mV (384 mV at fast, 279 mV at slow).
   * - S3
     - Without the drawn and extracted slicer the lane rows pass on a schematic, and DRC and
       LVS never run.
     - A configuration of kind analog for the slicer with its trim DAC, its extracted netlist
       in all six lane positions, and a lane that fails without it.
     - ``signoff run signoff/slicer.toml`` (DRC, LVS, extraction, trim_range on the extracted
       netlist at every corner, and the two slicer faults); the layout key of the slicer in
       signoff/maeslice.toml; the lane's slicer_wiring_ff figure and its refusal of a slicer
       without extracted wiring (``tests/test_lane.py``).
   * - S4
     - Offset calibration ties the signal inputs to vcm but leaves the threshold on the
       reference pair, so the outer slicers never flip.
     - Step 1 sets all three refdacs to the zero-difference code and waits for settling, then
       restores vref. The SV model uses the same sequence.
     - Built in train_seq. The logic bench checks that the RTL and the Python search give the
       same trims on identical offsets. Since the tie switches take each slicer's own references,
       slicer_cal calibrates with every refdac at its pair's working code.
   * - S5
     - The controller cannot tell when to switch the far end from uncoded to coded PRBS7.
     - A status field for the current step, and a control bit confirming coded data before
       framing. The logic bench drives only the registers.
     - Built. Status shows the step (1 to 4) and a waiting-for-confirm bit, and the logic bench
       checks both through the registers.
   * - S6
     - The checker locks at the reset delay, which may sit on a data edge, and a sweep across a
       UI boundary changes the expected symbol.
     - Relock at each delay code with the start thresholds, keep a free-running reference while
       thresholds move, and count a failed lock as no window.
     - Built. The logic bench starts the strobe at three phases a third of a UI apart, one
       putting the reset delay code on a data edge.

Review of the first lane
------------------------

A reading of the first lane's netlists, benches and CI run found five more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Ref
     - Failing case
     - Fix
     - State
   * - L1
     - The boost search built its pulse from an AC sweep and took the 9.4 MHz point as DC, which
       put a constant error on every cursor and read the eye a third low.
     - The pulse takes the CTLE's true DC gain from a DC sweep at the mid level.
     - Fixed. tests/test_pulse.py has a response with a zero-pole pair below the first AC point
       whose pulse must match the analytic one.
   * - L2
     - vref_pad stayed at the middle of the 380 mV levels after the target moved to 330 mV,
       so the middle threshold sat at -33 mV.
     - vref_pad re-centred (148 mV at tt).
     - Fixed in bias. The lane at tt trains the middle refdac to code 66 of a zero code 64, and
       the model prints the refdac headroom of every threshold.
   * - L3
     - Clock-to-q at 5 mV is 799 ps at slow_cold against a half period of 833 ps.
     - A double-tail latch reaches 409 ps at slow_cold on its own benches.
     - Open (slicer_speed in signoff/pending). With the double-tail latch the slow_cold lane's
       operating point does not converge, so it is not installed. Bench ``slicer_timing``
       prints clock-to-q (``signoff sim``; no row uses it, so CI does not run it).
   * - L4
     - The skew trim spans +38 to -45 ps at tt against +-60 ps.
     - The skew code is 5 bits (reset code 16) over three RC sections of the ck_odd path, with
       a matching fixed load on ck_even. The step stays within 3.4 to 7.5 ps and the range
       reaches +105/-114 ps at slow and +109/-118 ps at slow_cold.
     - Fixed. Bench ``dline_sweep`` prints range and step at every corner (``signoff sim``, no
       row in CI), and the strobe bench trains the code over 8 samples at every corner.
   * - L5
     - Decks and .spiceinit named the kit by an absolute path.
     - The kit comes from PDK_ROOT: signoff's [spice] include for the standard cells, and
       ``make spiceinit`` writes .spiceinit for decks run by hand.
     - Fixed. No committed file names the kit's install path.

Review of the trained lane and the drawn slicer
-----------------------------------------------

A reading of the trained lane, the drawn slicer and the byte logic found eleven more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Ref
     - Failing case
     - Fix
     - State
   * - M1
     - The model carries the slicer offset as half a trim step plus 2 mV (2.7 mV at slow), where
       the specification allows 8 mV, and the slow long-channel eye width falls to 0.110 UI with
       8 mV.
     - Carry the offset at the specification's limit as a threshold shift of either sign.
     - Open. The model carries each slicer's offset at the locked limit's 8 mV, read from the
       limits file, as a threshold shift to either side with the worse side counting, on top of
       half the refdac step. The long-channel eye width at slow is then 0.155 UI against 0.3 UI
       (bench model, ``signoff sim`` on 7a8a129), with 0.299 UI the best that the model's own
       choices reach, and row eye_width_long stands in signoff/pending with three attempts in the
       design notes (Long-channel eye width at slow with the offset at its limit). The residual
       that calibration leaves is 6.24 mV at worst (slicer_cal, CI run of f053ed7).
   * - M2
     - The full scale is 279 mV at slow and 384 mV at fast with per-die level codes, and 408.6 mV
       at ff, 1.26 V, -40 C with wcs passives.
     - Hold the swing between 350 and 400 mV at every locked and crossed corner.
     - Open. Row crossed_driver_full_scale stands in signoff/pending (``make crossed``). A level
       step against a replica held the full scale within 354 to 393 mV at the locked and crossed
       corners (driver_levels and ``make crossed``, schematic) but failed the lane at slow_cold and
       fast in the clean-clone CI of 3b119ba. With vref_pad re-centred and a new start table
       (branch swingfix, not merged) every lane met its rows, but the calibration bench missed
       offset_residual at slow_cold (11.37 mV over 8 samples), so it is not installed (design
       notes, Full scale at the crossed corners).
   * - M3
     - model_error_pct compared both margins at the transistor lane's own sampling instants, so a
       model with a wrong strobe delay still agreed.
     - Compare at the model's own instant for the trained dly and skew, and hold the error in
       time to a row.
     - Fixed. The lane takes model_error_pct at the model's instant (its edge plus the aperture)
       and prints the capture edge error. Row decision_instant holds the model's instant within
       17 ps of the nearest instant that explains every decision: 0 ps at every corner, with
       model_error_pct 9.99, 15.37, 14.09 and 1.25 % (bench lane, CI run of f053ed7). The capture
       edge's remaining mean error of 10 to 14 ps came from the strobe block run's clock load
       estimates and its coarser step; with the slicers and the lane's step in that run the
       lane's ck_even lies 0.9 to 2.5 ps from the model's on average, with model_error_pct 9.82,
       6.45, 12.25 and 15.58 % (``signoff sim`` of bench lane on ba9c10f at each corner; design
       notes, Strobe path loaded by estimates and stepped coarser than the lane).
   * - M4
     - Calibration ran at refdac code 64 with the signal gates on vcm, so the trim nulled each
       slicer's offset at zero difference, and the signal pair's 2.3 % gain deficit left the outer
       thresholds off (+2.0 mV at +86 mV, ff, -40 C, nominal die). The bisection settled on the
       edge of the band of mixed counts that decision memory gives.
     - Every refdac holds its pair's working code in calibration, the start table first and the
       trained codes in a second calibration after the fine pass, with the skew step and its
       centring training every lane on the new trims. The bisection ends by widening the band of
       mixed counts and keeps its middle. The front-end model carries the gain deficit and ties
       each slicer to its own references in calibration.
     - Fixed. With cal set the slicer ties gp to refp and gn to refn, and op and on drive
       inverters ahead of a NAND SR latch, drawn again (``signoff run signoff/slicer.toml``, DRC
       and LVS passed, both slicer faults caught). Bench slicer_cal, which calibrates at the
       working codes with the sequencer's own search, gives a worst residual of 5.33, 6.14, 5.82
       and 6.24 mV at tt, slow, fast and slow_cold over 8 samples on the extracted slicer
       (``signoff sim`` on 13476cb), against 7.06, 5.10, 12.27 and 9.03 mV before. On the typical
       front end the outer slicers' mean offset at the trained codes is +0.31 and -0.02 mV after
       the second calibration against -1.50 and +2.30 mV when trimmed once at code 64 (logic bench
       cases tt and cal_zero, ``signoff sim`` on a2e8faf).
   * - M5
     - Clock-to-q at 5 mV was 948 ps at slow_cold on the extracted slicer against the 833 ps
       evaluation phase: the cross-coupled PMOS sits on dp under the tail and the inputs, and at
       ss, -40 C both latch devices are in weak inversion at the stall point.
     - The double-tail latch, with the lane's operating point found.
     - Open. Buffers ahead of the SR latch (M4) took the extracted slicer to 913 ps at slow_cold
       (bench slicer_timing). A double-tail latch on the schematic meets 592 ps there and carries
       the lane at tt, slow and slow_cold with no error, its operating point converging without a
       nodeset, but its untrimmed offset is half as large again and it is not drawn (design notes,
       Double-tail slicer on the schematic). Two redrawn cells with shorter op and on wiring
       gave 764 and 830 ps at slow_cold on the extracted slicer but missed the 8 mV residual
       after trim at slow_cold (11.54 and 11.35 mV over 8 samples), from the tail's kick on the
       signal gates and the trim step across the sign change, so neither is installed (design
       notes, Redrawn slicer with the buffers beside the latch). Row slicer_speed stays in
       signoff/pending.
   * - M6
     - A flop of rx_deser had both resets in its event list, which read_slang rejects, and its
       FIFO was written on a flop's output, which the clock-tree builder and the timer do not
       follow. Synthesis took 12 minutes and 8 GB for 125,574 generic gates with 18,580 flops.
     - One reset net a flop and no clock from logic: the deserialiser writes on ck_even, each
       clock domain leaves reset through its own synchroniser, and the word count and word phase
       cross in Gray code. Binary symbols with a bubble flag for each half of a word gather in
       a building register and enter a four-word memory whole, the slip is applied on the strobe
       side, the search scans one threshold of every lane at a time and keeps a running best over
       the delays, and the checkers count words with an error.
     - Synthesises, above the size aimed at. Yosys reads the top with read_slang and ``synth
       -top byte_top`` takes about 30 s and 0.3 GB for 24,689 generic cells with 4,241 flops;
       mapped onto the kit's standard cells the design is 22,647 cells, about twice the 10,000
       aimed at for the flow beside CI. The logic bench holds every case it held before. The
       two-slot word memory of N5 later brought the byte to 21,402 cells with 4,089 flops (b03f702).
   * - M7
     - Training wrote its codes into the host's registers while it drove, and a time-out dropped
       drive without restoring them, so a calibration time-out left 64, 64, 64 as the next start.
     - Training keeps its thresholds, delay, skew and slip in its own registers, which reach the
       front end through a mux while it drives, and the host's registers take them only when
       training ends without a time-out. Calibration writes each trim, which it owns.
     - Fixed. Logic bench cases restart_early and restart_late stall the strobe in each step in
       turn; every time-out must leave the host's thresholds, delay, skew and slip, and the next
       start, and a start after done, must end in done with clean PRBS7.
   * - M8
     - With a slicer past its trim range its lane never locks, so done stayed low through the
       window term and not through the calibration flags, and the failure bit left no_eye out.
     - no_eye joins the search step's failure bit, and with it the status failure bit.
     - Fixed. Logic bench case cal_escape gives one slicer an offset beyond its trim range while
       cal is set only, so its lane trains: done must stay low with no_eye clear and the slicer's
       cal_fail bit and the failure bit set. The fault logic_done_cal_gate (done without the
       calibration flags) is caught by it, and logic_cal_tie stays caught.
   * - M9
     - A core reset alone left the FIFO's write side running (write count 8 against read count
       0, overflow latched), and the word phase crossed as three binary bits that could be read
       torn at 3 to 4 and 7 to 0.
     - Both sides of the deserialiser leave reset from either reset through their own
       synchronisers, and the word phase crosses in Gray code.
     - Fixed. Logic bench case core_reset resets the core alone after training and requires the
       read side within two words of the write side, no overflow and a clean training after it.
       Every case counts the changes of the word phase's crossing register and requires one bit a
       change, with wraps from 3 to 4 or 7 to 0 seen.
   * - M10
     - The lane's boost code was the model's choice at each corner (4 at fast), and training
       started from thresholds computed from each corner's own model.
     - One boost code a board (long 3, short 1, the model's choices at tt) at every corner, and
       one start table, the reset values of the vref registers (38, 66, 93, the typical corner's
       level middles). A coarse pass over every eighth delay code centres the start codes before
       the fine search.
     - Fixed. The lane bench trains from the reset table on boost 3 at slow and fast: 153 bits
       with no error at each, model_error_pct 0.73 % at slow and 6.48 % at fast, codes vref 37,
       60, 85 and dly 84 at slow and 45, 70, 95 and dly 66 at fast (``signoff sim`` of bench lane
       at each corner). The logic bench trains its slow front end from the typical corner's
       table, and the model bench judges its eye rows at the board's boost and prints its own best
       code beside them. The lanes at tt and slow_cold were not run again.
   * - M11
     - The delay line's off load units leave their MIM bottom plates without a DC path, so a
       skew step depends on what came before.
     - A minimum PMOS gated by the unit's own code bit ties every off unit's plate to its node,
       on the delay and the skew units. Long-L keepers left too much history (design notes).
       A bench, dline_history, reads the even delay and the spacing per code on the first strobe
       pulse 1 ns after a step from the far end of the range and from a neighbour.
     - Open. On branch dline2 (56a219a, not merged) the spacing differs by 0.000 ps between histories at
       every corner on the first pulse to enter the line 1 ns after a step (``signoff sim`` of
       dline_history), and the even delay by 0.084 ps at tt, 1.896 ps at slow, 0.144 ps at fast
       and 0.567 ps at slow_cold. The strobe bench at slow then misses strobe_duty_trimmed
       (24.76 ps over 8 samples), because the first edges after a multi-bit skew step are off by
       tens of picoseconds, so the keepers are not merged. Row strobe_skew_guard stands in
       signoff/pending.

Review of the flow, the datasheet and the short channel
-------------------------------------------------------

A reading of the flow, the constraints, the model and the benches, with a run of the
short-channel lane, found ten more cases, and a reset run in Icarus one more. The rows below are those of the slicer's aperture, the
agreement in time, training's centring in time, the strobe record, the logic's timing, the
benches' independence and CI's cost.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Ref
     - Failing case
     - Fix
     - State
   * - N1
     - Block runs were stored by their deck and read by the other benches of a sign-off run and
       by the faults planted from it, so the model bench measured none of its own blocks.
     - The store is removed. Every bench and every fault simulates each block that it reads, and
       no run writes a cache.
     - Fixed. The model and lane benches print the CPU time of their own block runs
       (block_cpu_s, 411.1 s at tt in a ``signoff sim`` of bench model), and
       tests/test_blocks.py and tests/test_spice.py require a second measurement to simulate
       again.
   * - N2
     - The model and the logic bench's front end decided at the slicer's clock edge, while the
       extracted slicer follows its input until about 96 ps after its clock's mid crossing, so
       training on the model set the edges about that much early and the short-channel lane
       failed.
     - The slicer's block run measures the aperture at every corner by a bisection of an input
       step's time (15 mV either side of the trip, after a 0 and after a 1, at the slicer's
       pins). The front-end file carries it, and the SV front end, the lane's run plan and the
       budget's strobe edge decide one aperture after the edge.
     - Fixed in the model. aperture_ps is 95.19 ps at tt and 143.13 ps at slow (``signoff sim``
       of bench model on 375bf01, extracted slicer) with the eye rows unchanged, and the logic
       bench trains on front-end files that carry it with 0 failures in 131 checks (``signoff
       sim`` on 322ddfd). tests/test_blocks.py finds an 80 ps sampler's aperture behind the
       bench's input delay and refuses garbled records. With N3, N4 and N8 merged, ``make
       lane-short`` at tt gives 0 errors in 153 bits (43bac1a, dly 74, the model's instant 99.8
       ps after the lane's edges).
   * - N3
     - model_error_pct took both margins at the lane's own strobe edges, while the slicer
       follows its input for about 100 ps after its clock edge, so the failing short-channel
       lane met it at 3.29 % with a transistor margin of -40.6 mV against the model's +37.4 mV
       where its slicers decided.
     - The lane scans the offsets from its own edges (-100 to +400 ps in 2 ps steps) for the
       offsets at which the recorded slicer input explains the most decision bits. The model's
       instant (its own edges plus the slicer's aperture) is compared with the nearest of them,
       and model_error_pct compares the transistor margin there with the model's at its own
       instant. Row decision_instant holds the difference within the timing budget's static
       strobe placement (17 ps).
     - Met on the long channel, where the decisions confirm the model's instant but fix none:
       every offset of the scan explains all 240 bits at tt, and every offset up to 332 ps does
       at slow_cold. instant_error_ps is 0 at both, and model_error_pct is 6.56 % at tt
       (``signoff sim`` lane on e070fbb) and 11.6 % at slow_cold (recomputed from the record of
       the run on 36a04b2), with the aperture held at 0 until the model measures it (N2). The
       short channel, where the decisions fix the instant, is not run yet. tests/test_lane.py
       finds a known instant of 90 ps within the 2 ps step and fails on a record without
       decisions or with a garbled table.
   * - N4
     - The joint search kept the middle of the delays whose smallest window lay within one refdac
       code of the tallest. The short channel's eye rises toward its late side, so the model's
       instant lay 105 ps before the eye closed and 538 ps after it opened (tt, 76 ps before the
       closure at slow), and the long channel's 83 ps after it opened (68 ps at slow).
     - train_seq keeps the middle of the longest run of delays at which every lane's smallest
       window spans at least 6 codes, and the model's trained_phase takes the same rule with 6
       refdac steps. The model bench prints the time margin on each side of the trained instant
       for both channels.
     - Fixed in the model and the logic. The model bench on bca350a gives 194.9 / 223.8 ps early
       / late on the long channel and 297.0 / 333.1 ps on the short one at tt, 176.9 / 189.4 and
       295.6 / 305.0 ps at slow, with every model row met (smallest long eye 31.7 mV at slow
       against 30). The logic bench checks the kept delay against the Python search on its own
       windows and against the model's instant at tt and slow (135 checks, 0 failures in
       a ``signoff sim`` of bench logic), and tests/test_logic_model.py trains the RTL on eyes
       that rise toward either side. At fast and slow_cold (489d9ee) the margins are 193.0 /
       242.9 and 174.6 / 211.2 ps on the long channel and 301.4 / 328.4 and 288.5 / 305.9 ps on
       the short one. The lanes are not run with it yet.
   * - N5
     - The deserialiser's write enabled about 1,360 memory flops from word_done and the slot
       select in one ck_even period (-0.276 ns routed at the slow corner), and the strobe side's
       reset missed recovery into the same flops by 0.18 ns.
     - Two word slots read at a phase set once after release, with a ready flag a slot that
       detects a phase past the window. Write enables and the slip select are registered in
       kept copies, the converted symbols are registered, and the reset reaches the control
       flops alone.
     - The memory write and the recovery meet their checks in the flow bench, and the slip
       synchroniser's agreement is registered, which mended the last setup miss at slow (+0.178
       ns of setup at slow, flow bench on 1d1fcd3; +0.159 ns on e91dba9 with the column control
       pipelined). Lane tests hold a 5 ns strobe wander at
       eight starts across a core cycle with every word in order; an 8 ns wander loses a word at
       two of the eight starts and sets overflow (listed misses, deser_wander in signoff/pending).
   * - N6
     - Every decision was budgeted 0.5 ns after ck_even, while an odd decision arrives one UI
       plus the slicer's clock-to-q after it, past the capture edge.
     - Each decision is captured on the ck_even edge opposite its slicer's clock, even ones on
       the falling edge and odd ones on the rising edge, near the middle of the slicer's hold.
       The input delays count from the ck_even port with the extracted slicer's clock-to-q at
       each Liberty corner's own process: 947.6 and 396.8 ps at slow (slow_cold at 5 mV, slow at
       350 mV), 367.0 and 186.6 ps at fast, and the odd ones carry the skew trim's 110 ps. The
       flow bench prints the capture flops' clock latency at both corners.
     - Met in the flow bench on 1d1fcd3: hold +0.149 ns at slow and +0.048 ns at fast, setup
       +0.178 and +0.541 ns, with capture latencies of 0.89 to 1.10 ns at slow and 0.41 to 0.51
       ns at fast and no delay cell on a decision, and on e91dba9 hold +0.213 and +0.067 ns,
       setup +0.159 and +0.529 ns. A bound for slow_cold, the fast tree against
       the slow process's clock-to-q, meets setup by 0.018 ns (one timing run, README). The lane
       reads each decision at the end of its slicer's hold, and tests/test_lane.py catches a read
       at the wrong edge.
   * - N7
     - A DLY write started reframing and a SKEW write after it was lost. START was taken only
       in IDLE, and nothing ended the wait for confirm.
     - Reframing starts from a control bit of its own (CTRL bit 6), an abort bit (CTRL bit 7)
       leaves training from any step as a time-out does, and START begins training again from
       any state.
     - Fixed. Logic bench cases write DLY then SKEW 0, 1 and 2 idle cycles apart and read both
       back, abort in each step and in the confirm wait and start again to done, and start while
       training runs (131 checks, 0 failures in a ``signoff sim`` of bench logic).
   * - N8
     - The strobe block run held 7 words, and ck_even's period was still 2 to 13 ps short at its
       end, so the model's ck_even came 14 to 68 ps later than the lane's over the checked run
       (slow_cold worst).
     - The run holds 18 words and fails unless ck_even's mean period over the last word lies
       within 0.25 ps of two UI. The lane prints the capture edge error averaged over every
       checked edge (capture_edge_error_mean_ps) beside the first one's.
     - Mended in part. The strobe run ends within 0.11 ps of settled at every corner, and the
       lane's first capture edge lies 3.29 ps (tt) and 0.02 ps (slow_cold) before the model's.
       Over the checked run the lane's ck_even still comes 10.31 ps (tt) and 14.96 ps
       (slow_cold) before the model's on average, steady within 0.8 ps (``signoff sim`` lane on
       36a04b2), a remainder since traced to the strobe block run's clock loads and step (M3).
       On the short channel training then chose dly 30, and ``make lane-short`` at tt gave 0
       errors in 153 bits (e070fbb). tests/test_blocks.py fails a record that ends before it
       settles.
   * - N9
     - CI needed about 17,400 CPU s without the store and 20,200 with the flow, against about
       14,400 for 30 minutes on 8 cores.
     - slicer_trim in sign-off searches only the three codes of the trim range (45 transients
       for 105), and the whole table moved to ``make slicer-trim-table``. Smooth clock and data
       edges were tried on the lane and the strobe bench and moved printed figures, so they were
       not kept (design notes, CI past 30 minutes).
     - Over the aim. The clean-clone CI time of the current tree and its CPU seconds stand in the README and in ci_time (signoff/pending).
   * - N10
     - signoff prints only the pending rows whose key names a check, so the project's rows
       appeared nowhere in CI's output, and lane_short read an older tree's run and blamed the
       slicer's speed.
     - ``make test`` ends by printing signoff/pending. lane_short gives the run of the current
       logic and reads the cause no further than the waveform shows.
     - Fixed for the printing. The cause of the short channel's errors is open with N2 to N4.
   * - N11
     - Icarus read the checker loop's genvar as z after its instance, so BUBBLES never reset; the
       reset test read only CTRL.
     - The flag's process precedes the instance; the reset test reads every address.
     - Fixed: reset_unknowns 0 (bench logic).
