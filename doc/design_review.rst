Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each finding below
was shown with a failing case, and the plan carries its fix. The last column names the test or run
that covers the finding, or says "planned" where that part is not built yet. Every planned item is a
row of signoff/pending.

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
     - The lane frames by the eye centre it found and prints the slip it used (lane bench).
       The logic bench sweeping latency over 0 to 15 symbols is planned.
   * - R2
     - Single-ended slicing leaves no voltage margin once offset, threshold step and noise are
       taken from a 30 mV eye.
     - critical
     - Differential CTLE outputs into StrongARMs with a signal pair and a reference pair, signed
       refdac tap pairs, a 380 mV level target and a 60 mV design target for the slow long eye.
     - Blocks built this way (ctle, slicer, refdac). The lane prints the training eye at the
       CTLE output. tests/test_pulse.py checks the peak-distortion code on pulses with a
       known h0 - 3 sum |hk|. The model's eye at every corner is planned.
   * - R3
     - Shorting the slicer inputs with the CTLE attached drives current through the switch and
       trims the slicer at the wrong common mode (10 to 19 mV false offset).
     - major
     - cal opens series switches from the CTLE and ties both slicer inputs to the CTLE's
       common-mode tap.
     - Built in the slicer and ctle (vcm port). slicer_cal with 8 mismatch samples at every
       corner is planned.
   * - R4
     - A 6-bit trim sized at one corner reaches only about +-27 mV at ss, 1.14 V, -40 C.
     - major
     - 7-bit trim (sign and 6 bits), range judged at the weakest corner and step at the
       strongest, and slow_cold among the locked corners.
     - slicer_trim bench (range at every locked corner). corners-extra is planned.
   * - R5
     - A failed slicer or a closed eye still ends training with done, and a 16-bit status
       cannot name one of 60 slicers.
     - major
     - Windows of at least 6 codes, failed pairs and lanes left out of the delay choice, ties to
       the middle of the longest run, cal_fail, no_eye, saturating errors, done only when all
       passed.
     - planned (train_seq, regs and the logic bench)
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
     - The lane sets skew from the odd phase's distance to the eye centre and prints it.
       The strobe bench with mismatch at every corner is planned.
   * - R8
     - The noise term came from .noise of a clocked latch, which has no valid operating point.
     - major
     - CTLE .noise to the slicer bandwidth plus the integration-phase estimate of the slicer.
     - planned (model)
   * - R9
     - Sixteen pulse transients per corner break the CI budget, and 32-UI pulses drop the
       skin-effect tail.
     - minor
     - One pulse transient per channel of at least 55 UI, the CTLE through its AC response.
     - tests/test_channel.py compares the 55-UI ladder pulse with the FFT of S21 and prints the
       truncation error. The lane picks the boost code from AC responses.
   * - R10
     - Refdac kickback lands on the other phase's sampling edge with no time to decay.
     - minor
     - At least 2.5 pF of MIM on each refdac output.
     - Built in refdac. The two-slicer kickback bench is planned.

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
     - not built (framing_marker in signoff/pending). The lane also compares the decoded bits
       with the sent ones directly, which such a shift fails.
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
     - not built (slicer_layout in signoff/pending).
   * - S4
     - Offset calibration ties the signal inputs to vcm but leaves the threshold on the
       reference pair, so the outer slicers never flip.
     - Step 1 sets all three refdacs to the zero-difference code and waits for settling, then
       restores vref. The SV model and slicer_cal use the same sequence.
     - not built (slicer_cal and train_seq in signoff/pending carry the rule).
   * - S5
     - The controller cannot tell when to switch the far end from uncoded to coded PRBS7.
     - A status field for the current step, and a control bit confirming coded data before
       framing. The logic bench drives only the registers.
     - not built (training_step_status in signoff/pending).
   * - S6
     - The checker locks at the reset delay, which may sit on a data edge, and a sweep across a
       UI boundary changes the expected symbol.
     - Relock at each delay code with the start thresholds, keep a free-running reference while
       thresholds move, and count a failed lock as no window.
     - not built (training_lock_per_delay in signoff/pending).
