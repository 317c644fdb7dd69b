maeslice datasheet
==================

maeslice is one data slice of a DRAM interface PHY in IHP SG13G2 1.2 V CMOS. Each DQ pin carries
single-ended PAM4 at 1.2 GBd (UI 833 ps, 2.4 Gb/s) with eTI-MTA coding on groups of four symbols,
and a 600 MHz strobe is forwarded beside the data. A byte has eight data lanes and two flag lanes,
and one slice holds a transmitter and a receiver for each pin. One design serves two board
channels, a short one with 3 dB of loss at 600 MHz and a long one with 7 dB, and is set for either
by the boost register and by training.

We verify one data lane and the strobe path in transistors, and the whole byte in the logic and the
link model. Each figure in this datasheet names one or more of these sources:

- The model is the Python link model (peak distortion and budget), fed by block simulations of
  the same corner.
- Schematic figures come from transistor netlists with junction areas and the kit's estimated
  wire loads.
- The extracted slicer is the drawn slicer's extracted netlist (capacitance only). It stands in all
  six slicer positions of every bench that holds a slicer, and the other blocks stay schematic.
- RTL figures come from the SystemVerilog logic in Verilator or Icarus.

Each figure also names the run that made it. The results come from the clean-clone run of
``.ci/run`` on db232a8, which ran every sign-off bench at the four corners, with 8 mismatch
samples where a row asks for them, and the plots from the one on e501a30 (called the CI run
below).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Supply
     - 1.2 V +-5 %
   * - Temperature
     - -40 to 105 C
   * - Data
     - PAM4 at 1.2 GBd per pin, symbols mapped in binary (00 lowest, 11 highest)
   * - Strobe
     - 600 MHz, sent as the symbol pattern 0, 3, 0, 3 by a transmitter like the data's
   * - Controller clocks
     - ck0, ck90, ck180 and ck270 at 300 MHz
   * - Core clock
     - 75 MHz (ck0 divided by 4), 16 symbols per lane per word
   * - Channels
     - 40 ohm microstrip RLGC ladders with skin and dielectric loss and 200 fF at each end, 3 dB
       (short) and 7 dB (long) at 600 MHz. They are the project's own models, and no compliance
       with a standard is claimed.
   * - Corners
     - tt (1.2 V, 25 C), slow (ss, 1.14 V, 105 C), fast (ff, 1.26 V, -40 C), slow_cold (ss,
       1.14 V, -40 C)

Ports
-----

Pins of the slice
~~~~~~~~~~~~~~~~~

The transistor netlists of one pin are ``dq_tx`` (transmitter), ``dq_rx`` (receiver) and
``dqs_rx`` (strobe receiver and delay line), with ``bias`` shared by the slice. The strobe pin's
transmitter is a ``dq_tx`` with its symbol inputs tied to send 0, 3, 0, 3. Codes enter as one
rail-level net per bit, least significant bit first.

.. list-table::
   :header-rows: 1
   :widths: 12 28 10 50

   * - Cell
     - Port
     - Direction
     - Function
   * - dq_tx
     - m0..m3, l0..l3
     - in
     - MSB and LSB of the four symbols of each ck0 word, symbol 0 sent first
   * - dq_tx
     - ck0, ck90, ck180, ck270
     - in
     - quarter-rate clocks of the 4:1 serialisers
   * - dq_tx
     - tx_en
     - in
     - driver enable
   * - dq_tx
     - lt0..lt4, top0..top2
     - in
     - level codes lvl_trim and lvl_top
   * - dq_tx
     - pad
     - out
     - DQ pad, 400 mV full scale at most into the far end's 40 ohm termination
   * - dq_rx
     - pad
     - in
     - DQ pad with the rppd termination to ground
   * - dq_rx
     - vref_pad, bias
     - in
     - CTLE reference and tail bias from ``bias``
   * - dq_rx
     - b0..b2
     - in
     - CTLE boost code
   * - dq_rx
     - ck_even, ck_odd
     - in
     - 600 MHz sampling clocks from ``dqs_rx``
   * - dq_rx
     - cal
     - in
     - calibration, which opens the slicers' series switches and ties each slicer's signal gates
       to its own refdac outputs
   * - dq_rx
     - rK_0..rK_6 (K = 0, 1, 2)
     - in
     - refdac code of the low, middle and high threshold
   * - dq_rx
     - teK_0..teK_6, toK_0..toK_6
     - in
     - trim of the even and the odd slicer at threshold K, bit 6 the sign
   * - dq_rx
     - qe0..qe2, qo0..qo2
     - out
     - thermometer decisions of the even and the odd slicers
   * - dqs_rx
     - pad
     - in
     - strobe pad with its termination
   * - dqs_rx
     - d0..d6, s0..s4
     - in
     - delay code dly and skew code
   * - dqs_rx
     - ck_even, ck_odd
     - out
     - sampling clocks
   * - bias
     - bias_ctle, bias_strobe, vref_pad
     - out
     - tail biases and the CTLE's reference
   * - all
     - vdd, vss
     - supply
     - 1.2 V and ground

Logic of the byte
~~~~~~~~~~~~~~~~~

``byte_top`` holds the PRBS7 sources, the eTI-MTA encoders and decoders, the gearboxes, the
deserialiser, the checkers, the register block and the training sequencer of one byte.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 60

   * - Port
     - Width
     - Direction
     - Function
   * - core_clk
     - 1
     - in
     - 75 MHz core clock, ck0 divided by 4
   * - ck0
     - 1
     - in
     - 300 MHz transmit clock of the gearboxes
   * - rst_n
     - 1
     - in
     - reset, asserted asynchronously and released just after a core_clk edge
   * - reg_address, reg_write, reg_write_data
     - 8, 1, 32
     - in
     - host port, written at a core_clk edge
   * - reg_read_data
     - 32
     - out
     - read data for the address of the previous cycle
   * - tx_msb, tx_lsb
     - 40, 40
     - out
     - four symbols a ck0 cycle for each lane (bit lane*4 + k is symbol k)
   * - tx_en
     - 1
     - out
     - driver enable
   * - ck_even, rx_rst_n
     - 1, 1
     - in
     - receive clock and the receive side's reset
   * - decisions
     - 60
     - in
     - slicer decisions, bit lane*6 + phase*3 + threshold
   * - cal, ctle_boost, lvl_trim, lvl_top
     - 1, 3, 5, 3
     - out
     - calibration and the board and level codes
   * - trim, vref
     - 420, 210
     - out
     - trims (7 bits a slicer) and refdac codes (7 bits a threshold)
   * - dly, skew
     - 7, 5
     - out
     - strobe delay and skew codes

Lanes 0 to 7 carry data and lanes 8 and 9 the flags. Flag lane m, symbol 4g + j carries the flags
{F2, F4} of data lane 4m + j in group g, as plain PAM4.

Registers
---------

The register block is written and read on the core clock through the host port. Reset values
are those of the RTL. While training drives the front end, writes to the trims, thresholds, dly,
skew and slip are ignored, and reads of thresholds, dly, skew and slip return the codes that
training is applying. Training's thresholds, dly, skew and slip enter the host's registers only
when it ends without a time-out, and calibration writes the trims itself.

.. list-table::
   :header-rows: 1
   :widths: 14 14 8 8 12 44

   * - Address
     - Name
     - Access
     - Bits
     - Reset
     - Fields and use
   * - 0x00
     - CTRL
     - rw
     - 8
     - 0
     - bit 0 start, 1 prbs, 2 bypass (coding off), 3 tx_en, 4 marker (one word in 16 is the framing
       marker), 5 confirm (the far end sends coded data), 6 reframe, 7 abort. Start, reframe and
       abort are one-cycle pulses and read 0.
   * - 0x01
     - CTLE_BOOST
     - rw
     - 3
     - 4
     - CTLE boost code, a board setting (3 on the long channel, 1 on the short one)
   * - 0x02
     - LVL_TRIM
     - rw
     - 5
     - 16
     - transmit level trim, found once a die at 1.2 V and 25 C: for each lvl_top, the lvl_trim
       whose settled near-end full scale into 2 ohm and a 40 ohm rppd (the channel's DC
       resistance and the far end's termination) lies nearest 330 mV is taken, and of those pairs
       the one with the best level ratio is kept. The 330 mV target keeps the full scale under
       400 mV at the fast corner (383.9 mV, schematic, ``driver_levels`` in the CI run of db232a8).
   * - 0x03
     - LVL_TOP
     - rw
     - 3
     - 0
     - transmit top-level trim, found with lvl_trim
   * - 0x04
     - DLY
     - rw
     - 7
     - 64
     - strobe delay code
   * - 0x05
     - SKEW
     - rw
     - 5
     - 16
     - ck_odd skew code (16 gives no skew)
   * - 0x06
     - SLIP
     - rw
     - 4
     - 0
     - word slip of the receive deserialiser in symbols, shared by the ten lanes
   * - 0x07
     - CLEAR
     - w
     - 
     - 
     - any write clears the error counts and bubble flags
   * - 0x08
     - STATUS
     - r
     - 10
     - 0
     - bit 0 done, 1 time-out, 2 no-frame, 3 failure, 6:4 step (0 idle, 1 calibration, 2 search,
       3 skew, 4 framing), 7 waiting for confirm, 8 deserialiser overflow (a word passed over because the strobe phase left the read window), 9 aborted
   * - 0x09
     - STEP_FAIL
     - r
     - 4
     - 0
     - one bit a step, bit 0 calibration, 1 search (or a lane without an eye), 2 skew, 3 framing
   * - 0x0a, 0x0b
     - CAL_FAIL
     - r
     - 32, 28
     - 0
     - one bit a slicer (lane*6 + phase*3 + threshold) whose output never flipped in calibration
   * - 0x0c
     - NO_EYE
     - r
     - 10
     - 0
     - one bit a lane without a window in the joint search
   * - 0x0d
     - LOCKED
     - r
     - 10
     - 0
     - PRBS7 checker locked, one bit a lane
   * - 0x0e
     - WORD_PHASE
     - r
     - 3
     - 0
     - ck_even pair at which the deserialiser's words started, captured when framing succeeds
   * - 0x10 to 0x13
     - CYCLES
     - r
     - 32 each
     - 0
     - core cycles of calibration, search, skew and framing in the last training, the second
       calibration's for calibration
   * - 0x20 + 8 lane + k
     - TRIM
     - rw
     - 7
     - 0
     - trim of slicer k (0 to 2 even, 3 to 5 odd, low to high) of a lane, bit 6 the sign and
       bits 5:0 the magnitude
   * - 0x70 + 4 lane + k
     - VREF
     - rw
     - 7
     - 39, 66, 93
     - refdac code of threshold k (low, middle, high) of a lane, with code 64 at zero difference
   * - 0xa0 + lane
     - ERRORS
     - r
     - 16
     - 0
     - saturating count of 16-symbol words with a PRBS7 error
   * - 0xb0 + lane
     - BUBBLES
     - r
     - 1
     - 0
     - a thermometer bubble seen since the last clear

The reset thresholds 39, 66 and 93 are the level middles of the typical corner, and training
starts from them at every corner.

Modes
-----

Normal operation
~~~~~~~~~~~~~~~~

In use the transmitter sends coded PRBS7 (prbs and tx_en set, bypass clear) and each data lane's
checker counts words with an error after the decoder. The flag lanes are checked only while they
carry PRBS7 with coding bypassed. The host sets the board's boost code and the die's level codes
before training, and training sets the thresholds, the trims, the strobe delay and skew and the
word slip.

Training
~~~~~~~~

The host starts training with the far end sending PRBS7 with coding bypassed. The steps run in
order, each under a time-out in core cycles:

.. list-table::
   :header-rows: 1
   :widths: 16 64 20

   * - Step
     - What it does
     - Time-out (core cycles)
   * - 1 calibration
     - With cal asserted and every refdac at its pair's start code, bisects each slicer's trim to
       the point where its output toggles half the time, one threshold pair of a lane at a time,
       and keeps the middle of the trim positions at which its decisions are mixed. A slicer whose
       output never flips is marked in CAL_FAIL.
     - 2^14
   * - 2 search
     - A coarse pass over every eighth delay code centres the start thresholds, then a fine pass
       finds each threshold's passing window at every second delay code. Windows narrower than
       6 codes do not count. The delay kept is the middle of the longest run of delays at which
       every lane's smallest window counts (the first of equal runs), so that the strobe sits in
       the middle of the eye in time, and each threshold is set to the middle of its window.
     - 2^18
   * - 1 calibration
     - As the first calibration, with every refdac at its pair's trained code.
     - 2^14
   * - 3 skew
     - Steps skew until the odd and even slicers' window centres lie within one delay code of
       each other, so after training the spacing can be off one UI by one to two delay steps.
     - 2^16
   * - 4 framing
     - Waits (STATUS bit 7) until the far end sends coded PRBS7 with markers and the host sets
       confirm, then watches 48 words at each of the 16 slips. It keeps the slip at which marker
       words lie at symbol 0 and the decoded checkers are locked and clean. Unless exactly one
       slip passes, no-frame is raised.
     - 2^14, and 2^20 for the wait for confirm

The search centres the delay in time because the height of the eye is no guide to its middle.
The short channel's eye rises slowly toward its late side, and the delays within one code of the
tallest window, which training kept before, put the strobe about 100 ps before the eye closes.
The table gives the model's time from the trained instant to the closure of the byte's smallest
eye at the trained thresholds, less the voltage impairment, on each side (model bench, schematic
and extracted slicer, ``signoff sim`` on d49d945 for the earlier rule and on bca350a), and the
codes that the logic (Verilator bench built from bca350a) trained on the front-end files written
by the same model runs. The timing impairment of the budget (38.3 ps at tt, 44.1 ps at slow)
counts against both sides.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Model, board boost code
     - long, tt
     - short, tt
     - long, slow
     - short, slow
   * - time margin early / late, tallest within one code (d49d945)
     - 82.6 / 368.3 ps
     - 538.2 / 104.6 ps
     - 68.5 / 324.3 ps
     - 535.6 / 75.8 ps
   * - time margin early / late, centred in time (bca350a)
     - 194.9 / 223.8 ps
     - 297.0 / 333.1 ps
     - 176.9 / 189.4 ps
     - 295.6 / 305.0 ps
   * - smallest eye at the trained instant, earlier rule and centred
     - 49.2, 41.7 mV
     - 61.3, 53.0 mV
     - 37.3, 31.7 mV
     - 45.3, 39.0 mV
   * - dly trained by the logic, lane 0 vref low, middle, high
     - 74; 39, 66, 92
     - 58; 38, 65, 93
     - 44; 37, 61, 85
     - 32; 36, 60, 86
   * - logic's sampling edge less the model's instant
     - -2.6 ps
     - +14.7 ps
     - +15.7 ps
     - -4.0 ps

Centring costs eye height, since the instant leaves the tallest part of the eye. At slow the long
channel's smallest eye keeps 1.7 mV over its 30 mV limit.

The host sequence is:

1. Set prbs, bypass and tx_en in CTRL at both ends.
2. Set start in CTRL as well.
3. Poll STATUS. When bit 7 is set, switch the far end to coded PRBS7 with markers and set confirm.
4. When the step field returns to 0, read done, time-out, aborted, no-frame and failure.
   STEP_FAIL, CAL_FAIL and NO_EYE show the parts that failed.

Done is raised only when every step passed and no slicer failed calibration. A time-out or an
abort leaves training from any step, the wait for confirm included, with done low and the
time-out or aborted bit set. The host's registers then keep their own thresholds, dly, skew and
slip, so the next start begins from them, while the trims already calibrated stay. A start in any
state, training included, begins training again from step 1 with the host's codes. A write that
sets start and abort together starts training, and an abort while training is idle does nothing.

To repeat framing alone after a training, the host writes DLY and SKEW while training is idle, in
any order and spacing, and then sets reframe with confirm still set. Framing runs as step 4 from
the host's codes, and its result enters the registers as after a full training. Writes of DLY and
SKEW never start training themselves. Reframe is taken only while training is idle and the last
start ran to its end, with or without done.

Calibration
~~~~~~~~~~~

During calibration (cal asserted) every slicer's series switches open and its signal gates are
tied to its own refdac outputs (gp to refp, gn to refn) through switches as large as the series
switches, so the slicer compares its reference difference with itself and the trim nulls its
offset at the threshold the refdac holds. A centring loop in each refdac holds its string's
midpoint on the CTLE's common-mode tap, so both pairs of a slicer see the same common mode in
calibration and in use.

Every refdac holds its pair's working code in calibration: the start table in the first
calibration and the trained codes in the second, which follows the search. Each lane's pairs are
trimmed high, low, middle. An outer slicer's decision is read as the MSB xor the LSB of its
symbols, so while one outer pair is searched the other sits at a trim end (low +63, high -63) and
decides the same way every time, and the high pair's result is held in training until the low
pair is done. The trim is the middle of the band of positions at which the 16 decisions counted
are mixed, or the upper end of the bisection's last step where none is.

Overrides and test modes
~~~~~~~~~~~~~~~~~~~~~~~~

The host can write every trim, threshold, dly, skew and slip while training is idle. With bypass
set the lanes carry uncoded PRBS7, and with prbs clear they send zeros. The RTL has no loopback
mode. The transistor lane joins the transmitter of one slice to the receiver of another across
the channel.

Results
-------

Figures are from the clean-clone CI run of db232a8 unless a row names another run. A short transistor run proves no low
error rate, so the lane gives the number of bits simulated beside its errors, and an error rate
from the model is an estimate with the noise and jitter it assumes (2 ps rms of random jitter and
0.67 to 0.86 mV rms of noise, as printed by the ``model`` bench).

The lane rows come from bench lane and the model's rows (eye height and width, eTI-MTA gain)
from bench model in that run, with the slicer's aperture in the model, training centred in time,
the strobe record settled and carrying the slicers' own clock load, and each slicer's offset
carried at the specification's 8 mV as a shift of its threshold to either side. The lane's
model_error_pct is taken at the model's own instant, its edge plus the aperture. The long
channel's eye width at slow misses its row with the offset at 8 mV and stands open, and its
smallest eye at slow keeps 1.7 mV over its limit.

Specification rows
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 9 9 9 9 13 16 10

   * - Figure
     - tt
     - slow
     - fast
     - slow_cold
     - Limit
     - Source (bench)
     - Status
   * - PRBS7 errors after the decoder, long channel
     - 0 of 153 bits
     - 0 of 153
     - 0 of 153
     - 0 of 153
     - 0 errors in at least 128 bits
     - schematic, extracted slicer (``lane``, CI run of db232a8)
     - met
   * - smallest sampled margin at the model's instant, model against transistors (model_error_pct)
     - 9.82 %
     - 6.45 %
     - 12.25 %
     - 15.58 %
     - at most 20 %
     - model, schematic, extracted slicer (``lane``, CI run of db232a8)
     - met
   * - energy per data bit, lane with its strobe path
     - 11.77 pJ
     - 8.93 pJ
     - 15.47 pJ
     - 9.16 pJ
     - at most 32 pJ at tt
     - schematic, extracted slicer (``lane``, CI run of db232a8)
     - met
   * - residual offset after trim, worst of six slicers in 8 samples
     - 5.33 mV
     - 6.14 mV
     - 5.82 mV
     - 6.24 mV
     - at most 8 mV
     - extracted slicer (``slicer_cal``, CI run of db232a8)
     - met
   * - slicer beyond the trim range reported as failed
     - 8 of 8 samples
     - 8 of 8
     - 8 of 8
     - 8 of 8
     - reported
     - extracted slicer (``slicer_cal``, as above)
     - met
   * - trim range, smaller side
     - 81.9 mV
     - 68.4 mV
     - 94.1 mV
     - 54.3 mV
     - at least 45 mV
     - extracted slicer (``slicer_trim``, CI run of db232a8)
     - met
   * - level ratio at the near-end pad after level trim
     - 0.947
     - 0.935
     - 0.939
     - 0.949
     - at least 0.92
     - schematic (``driver_levels``)
     - met
   * - full scale at the near-end pad
     - 329.6 mV
     - 278.8 mV
     - 383.9 mV
     - 297.4 mV
     - at most 400 mV
     - schematic (``driver_levels``)
     - met
   * - CTLE boost at 600 MHz, code 7
     - 8.15 dB
     - 8.22 dB
     - 8.09 dB
     - 7.59 dB
     - at least 6 dB
     - schematic (``ctle_ac``)
     - met
   * - CTLE boost at 600 MHz, code 0
     - 0.43 dB
     - 0.62 dB
     - 0.30 dB
     - 0.38 dB
     - at most 1 dB
     - schematic (``ctle_ac``)
     - met
   * - smallest eye at the slicer input, long channel, byte
     - 41.7 mV
     - 31.7 mV
     - 47.8 mV
     - 53.8 mV
     - at least 30 mV at slow
     - model (``model``, CI run of db232a8)
     - met
   * - eye width, long channel, each slicer's offset at 8 mV
     - 0.41 UI
     - 0.16 UI
     - 0.44 UI
     - 0.37 UI
     - at least 0.3 UI
     - model (``model``)
     - open at slow
   * - eye width, short channel, each slicer's offset at 8 mV
     - 0.69 UI
     - 0.63 UI
     - 0.70 UI
     - 0.64 UI
     - at least 0.3 UI
     - model (``model``)
     - met
   * - middle eye, eTI-MTA over uncoded PRBS7, long channel, worst cases (stretch, mta_gain)
     - 12.7 %
     - 15.2 %
     - 13.3 %
     - 11.4 %
     - at least 10 %
     - model (``model``)
     - met
   * - middle eye, eTI-MTA over uncoded, long channel, PRBS7 sequences through the same pulse
     - +2.43 %
     - +2.79 %
     - -1.01 %
     - +1.70 %
     -
     - model (``model``)
     - printed
   * - logic bench failures, encoder groups, calibration failure reported, unknowns after reset
     - 0 of 140 checks, 1024, 1, 0
     -
     -
     -
     - 0, 1024, 1, 0
     - RTL (``logic``, CI run of db232a8)
     - met
   * - detailed-route violations of the stock OpenROAD flow
     - 0
     -
     -
     -
     - 0
     - RTL through the flow bench (CI run of db232a8)
     - met
   * - setup and hold slack with 5 % derate, slow Liberty corner
     - +0.094 ns, +0.185 ns
     -
     -
     -
     - at least 0
     - as above
     - met
   * - setup and hold slack with 5 % derate, fast Liberty corner
     - +0.496 ns, +0.064 ns
     -
     -
     -
     - at least 0
     - as above
     - met

The eTI-MTA gain is given on two bases. mta_gain compares the middle eye's worst cases by peak
distortion, the coded worst case over the sequences that the encoder allows against the uncoded
one over every sequence, which is what a link must survive. The second row runs coded and uncoded
PRBS7 through the same pulse and compares the middle eyes that those sequences open, which is
what a PRBS7 test would show; there the encoder's gain is a few percent either way at the four
corners.

The energy limit applies at tt, and the other corners are given for information. The flow is a
bench of the sign-off configuration. Its figures above come from the CI run of db232a8. The
capture flops' clock reaches them 0.87 to 1.08 ns after the ck_even port at slow and 0.39 to
0.49 ns at fast, while the slicers are clocked at the port, so each decision
is taken on the edge opposite its slicer's clock, and each Liberty corner is timed against the
slicer's clock-to-q at its own process.

Budget rows of the project
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 12 22

   * - Figure
     - tt
     - slow
     - fast
     - slow_cold
     - Limit
     - Source (bench)
   * - refdac kickback within 100 ps of a sampling edge
     - 0.040 mV
     - 0.021 mV
     - 0.020 mV
     - 0.021 mV
     - at most 2 mV
     - schematic, extracted slicer (``refdac_kick``; tt on dea914f with the tie switches on the
       references, the other corners before)
   * - refdac settling after a full-scale step
     - 97.1 ns
     - 106.5 ns
     - 90.7 ns
     - 93.7 ns
     - at most 1000 ns
     - schematic, extracted slicer (``refdac_kick``)
   * - refdac largest step
     - 3.10 mV
     - 3.55 mV
     - 3.39 mV
     - 3.38 mV
     - at most 4 mV
     - schematic (``refdac_dc``)
   * - ck_even to ck_odd spacing against one UI at the skew code that bench strobe's search picks
       from the measured spacing, worst of 8 samples
     - 1.92 ps
     - 3.79 ps
     - 1.74 ps
     - 3.83 ps
     - at most 5 ps
     - schematic (``strobe``)
   * - serialiser retiming margin, bit errors in 44 bits
     - 366 ps, 0
     - 302 ps, 0
     - 414 ps, 0
     - 302 ps, 0
     - at least 100 ps, 0
     - schematic (``ser4_timing``)

Slicer offsets before and after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bench slicer_cal calibrates the six slicers of one lane at their working refdac codes with the
sequencer's own search and then finds each slicer's offset at its working threshold, over 8
mismatch samples a corner on the extracted slicer.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Figure
     - tt
     - slow
     - fast
     - slow_cold
     - Run
   * - offset before trim, 48 slicers, largest / rms
     - 26.5 / 10.7 mV
     - not run
     - 30.8 / 12.8 mV
     - 24.4 / 8.7 mV
     - ``SLICER_CAL_DATASHEET=1 signoff sim`` on 6cde264
   * - offset after trim, 48 slicers, worst / rms
     - 5.33 / 2.04 mV
     - 6.14 / 2.34 mV
     - 5.82 / 2.30 mV
     - 6.24 / 2.91 mV
     - ``signoff sim`` on 13476cb
   * - offset after trim calibrated at code 64, worst
     - 7.06 mV
     - 5.10 mV
     - 12.27 mV
     - 9.03 mV
     - CI run of a548703

The untrimmed offsets do not depend on the search after trim, so they come from the same cell and
samples on an earlier commit. The trim range at slow_cold, 54.3 mV on the extracted slicer, is 6.2
times the untrimmed sigma there.

The long-channel lane
~~~~~~~~~~~~~~~~~~~~~

The ``lane`` bench trains the byte logic on the link model's long-channel front end of its
corner, then runs the transistor lane on the codes found: PRBS7 through the RTL encoder, the
transmitter, the long channel and the receiver with its strobe path, then the RTL deserialiser
with the trained slip, the decoder and the checker. The lane runs without mismatch, so every
slicer carries the nominal slicer's trim. The boost code is the board's (3), and lvl_trim and
lvl_top come from the level search at 1.2 V and 25 C of the corner's process, held at the
corner's supply and temperature. The flag lane rides in logic with the trained slip.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Lane, long channel (CI run of db232a8)
     - tt
     - slow
     - fast
     - slow_cold
   * - bits checked after the decoder, errors
     - 153, 0
     - 153, 0
     - 153, 0
     - 153, 0
   * - symbols compared before decoding, errors, bubbles
     - 80, 0, 0
     - 80, 0, 0
     - 80, 0, 0
     - 80, 0, 0
   * - smallest sampled margin at the lane's edges, transistors and model
     - 31.08, 33.17 mV
     - 20.82, 20.85 mV
     - 31.90, 33.49 mV
     - 27.79, 27.49 mV
   * - smallest sampled margin at the model's instant, transistors and model
     - 27.48, 30.17 mV
     - 23.49, 21.98 mV
     - 28.80, 32.33 mV
     - 33.44, 38.65 mV
   * - capture edge error, mean over the checked run (lane after model)
     - 2.22 ps
     - 0.92 ps
     - 2.13 ps
     - 2.47 ps
   * - vref low, middle, high
     - 39, 66, 92
     - 37, 60, 84
     - 43, 70, 96
     - 31, 64, 96
   * - trim of the even slicers, low, middle, high (signed); odd slicers
     - -1, 0, +1; the same
     - -2, -1, +1; -2, -1, 0
     - 0, +1, +2; -1, +1, +2
     - -2, 0, +2; the same
   * - dly, skew, slip, word phase
     - 68, 16, 12, 1
     - 38, 16, 11, 1
     - 80, 17, 1, 4
     - 44, 16, 11, 1
   * - boost (model's own best), lvl_trim, lvl_top
     - 3 (3), 10, 3
     - 3 (2), 15, 4
     - 3 (3), 4, 3
     - 3 (2), 15, 4
   * - power: data driver, receiver, strobe driver, strobe receiver and delay line (mW)
     - 10.45, 2.48, 10.47, 1.53
     - 7.55, 2.34, 7.70, 1.29
     - 14.37, 2.75, 13.83, 1.81
     - 8.29, 1.62, 8.45, 1.09
   * - estimated error rate of the model, log10, worst-case pattern, each slicer's offset at 8 mV
     - -42
     - -12
     - -72
     - -139

Energy per data bit is (1.25 x (data driver + receiver + bias) + strobe path) / 2.4 Gb/s, with the
flag lanes' share charged to the data lane. The bias draws 0.04 to 0.08 mW.

The short-channel lane
~~~~~~~~~~~~~~~~~~~~~~

The short channel runs at tt as ``make lane-short``, with the strobe path also through the short
channel and the board's boost code 1, and the extracted slicer in all six positions.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Lane, short channel, tt (make lane-short)
     - on 43bac1a
     - on e501a30
   * - bits checked after the decoder, errors
     - 153, 0 (met)
     - 153, 65 (not met)
   * - symbols compared before decoding, errors, bubbles
     - 80, 0, 0
     - 80, 28, 0
   * - smallest sampled margin at the clock edges, transistors and model
     - 28.75, 30.64 mV
     - 35.97, 37.44 mV
   * - smallest margin at the model's instant (edge plus aperture), transistors and model
     - 31.78, 33.46 mV
     -
   * - model_error_pct
     - 5.29 %
     - 4.07 %
   * - offsets after the edges that explain every decision bit
     - -100 to 400 ps (whole scan)
     -
   * - vref low, middle, high
     - 38, 66, 93
     - 39, 66, 92
   * - trim of every slicer
     - 0
     - 0
   * - dly, skew, slip, word phase
     - 74, 16, 6, 1
     - 34, 16, 7, 2
   * - boost (model's own best), lvl_trim, lvl_top
     - 1 (1), 10, 3
     - 1 (1), 10, 3
   * - energy per data bit
     - 11.80 pJ
     - 11.62 pJ
   * - smallest eye and width, short channel, model
     - 52.9 mV, 0.71 UI
     - 61.3 mV, 0.73 UI

On e501a30 the trained delay put the edges at the late end of the short channel's eye, where the
model's eye was tallest, and the slicer, which follows its input about 95 ps after its clock edge
at tt, decided after the transistor eye had closed. The model now samples one aperture after the
edge and training centres the delay in time, and on 43bac1a the lane passes with the model's
instant 99.8 ps after the lane's edges. The model's smaller eye there (52.9 against 61.3 mV) is
the price of sampling the middle of the eye in time rather than its tallest point.

Open items
~~~~~~~~~~

In the CI run of db232a8 every row of the specification is met but one, the long channel's eye
width at slow with each slicer's offset carried at 8 mV (0.155 UI against 0.3 UI, model). These
parts stand open, and each is listed in ``signoff/pending``.

- The long channel's eye width at slow: more swing at slow is the fix. A level step against a
  replica gave 0.378 UI there (branch swingfix, not merged), but the calibration bench then missed
  the 8 mV residual at slow_cold.
- The slicer's clock-to-q at 5 mV is 539, 792, 367 and 913 ps at tt, slow, fast and slow_cold on
  the extracted slicer with its buffered outputs (bench ``slicer_timing``, 13476cb), against half
  a UI. The long-channel lane passes at every corner with it (CI run of db232a8).
- At ff, 1.26 V, -40 C with wcs passives the full scale is 408.6 mV with lvl_trim at its lowest
  code (``make crossed``, schematic), against 400 mV.
- The byte logic maps to about 21,100 standard cells, about twice the size aimed at, and its flow
  took 26.9 minutes on 2 cores in the CI run of db232a8 against 20.
- An 8 ns strobe wander loses a word at two of eight starts across a core cycle, which the
  deserialiser flags with OVERFLOW. A 5 ns wander keeps every word at every start.
- The model's block simulations take 504 to 543 CPU seconds a corner (lanes of the CI run of
  db232a8), against 3 minutes, and the lane and model benches each run them.
- The delay line's switched-off load units keep their plates' charge from the code before, which
  may add an error of about 1 ps to the strobe spacing.
- A clean-clone CI run takes 61.1 minutes against 30 (db232a8).

Plots
~~~~~

Each plot is generated by a script beside it in ``doc/plots``, which reads a lane run's folder
(``spec/lane/CORNER`` of a sign-off run), or for the margin scans a model run's
(``spec/model/CORNER``, ``make margin-scans``), and names that run in its title.

.. figure:: plots/eyes_long_tt.png

   Slicer input (outp - outn) on the long channel at tt, folded on every ck_even and ck_odd edge
   from the receiver's release to the end of the lane run, with the three thresholds dashed. Left,
   the link model's pulse superposed for the symbols the lane sent, at the lane's own sampling
   edges. Right, the transistor lane (schematic, extracted slicer). CI run, by
   ``doc/plots/eyes.py``.

.. figure:: plots/eyes_long_slow.png

   The same at the slow corner, which holds the smallest eye.

.. figure:: plots/eyes_short_tt.png

   The same on the short channel at tt (make lane-short on e501a30), where the lane failed before
   the model carried the slicer's aperture. The eye closes about 50 ps after the sampling edges.

.. figure:: plots/margin_scan_long_slow.png

   Link model, long channel, slow corner (model bench on bca350a). Above, the smallest eye of the
   byte (flag lanes, uncoded) and of a coded data lane, and the per-side margin to the trained
   thresholds, against the sampling phase, with the span over which the eye at those thresholds
   stays open (less the voltage impairment) shaded. Below, the estimated error rate at those
   thresholds with the model's budget: Gaussian noise of about 0.85 mV rms, 2 ps rms of Gaussian
   jitter, the static offset and threshold steps and the static timing error. The estimate
   assumes what the budget assumes and is no measurement. By ``doc/plots/margin_scan.py``.

.. figure:: plots/margin_scan_long_tt.png

   The same for the long channel at tt (model bench on bca350a).

.. figure:: plots/margin_scan_short_tt.png

   The same for the short channel at tt (model bench on bca350a). The eye is tallest near its
   late end, and the trained instant lies in the middle of the open span in time, 297 ps after
   it opens and 333 ps before it closes.

.. figure:: plots/training_long_tt.png

   Training of the byte logic (RTL in Verilator) on the long-channel front end that the tt lane
   trained on, with the same seed and reset release, against core cycles: the step, the trims of
   lane 0's even slicers during calibration, lane 0's thresholds and the delay, skew and slip
   codes. The numbers are the cycles of each step, framing with its wait for the confirm bit. The
   script checks that the codes equal the lane's and the first three step counts equal the
   bench's own. CI run, by ``doc/plots/training_trace.py`` with a monitor bound into train_seq
   (``doc/plots/training_monitor.sv``).

.. figure:: plots/channel_loss.png

   Loss of the two board channels (``make channels``).

.. figure:: plots/slicer_layout.png

   The drawn slicer with its trim DAC, 14.0 x 35.6 um, from ``layout/slicer.tcl`` by
   ``doc/plots/slicer_layout.py``.
