# maeslice

maeslice is one data slice of a DRAM interface PHY in IHP SG13G2 1.2 V CMOS. Each DQ pin carries
single-ended PAM4 at 1.2 GBd (2.4 Gb/s) with eTI-MTA coding on groups of four symbols, and a
600 MHz strobe is forwarded beside the data. One design serves two board channels (3 dB and 7 dB
of loss at 600 MHz), set by registers and training. Supply is 1.2 V +-5 % and temperature runs
from -40 to 105 C.

The datasheet (`doc/datasheet.rst`) gives the ports, registers, modes and results with the run
behind each figure, and its plots are made by the scripts in `doc/plots/` from lane run folders
and the model.

## Block diagram

```
  core clock 75 MHz         ck0..ck270 300 MHz
        |                         |
  PRBS7 -> eti_mta_enc -> tx_gearbox -> ser4 (MSB) --+
                                     -> ser4 (LSB) --+-> predrv -> txdrv -> pad ==== channel ====+
                                                                                                 |
  strobe 0,3,0,3 -> ser4 x2 -> predrv -> txdrv -> pad ==== channel ==== pad -> strobe_rx -> dline
                                                                                            |    |
                                                                                     ck_even ck_odd
                                                                                            |    |
  pad (rppd termination) -> ctle -> 3 x (even slicer, odd slicer) <- 3 refdac              v    v
                                         | thermometer
                                         v
                      deserialise and frame -> eti_mta_dec -> PRBS7 checker
  bias: CTLE and strobe receiver tails, vref_pad
```

Every block is one SPICE subcircuit under `cells/`, with the reason for each size beside the
device, junction areas and estimated wire loads (the kit's `cparasitic`). The slicer is also drawn
(`layout/slicer.tcl`, below), and every bench that holds it simulates its extracted netlist, which
carries the drawn wiring; as for any drawn block, its schematic has no estimated wire loads and is
read only by LVS and with `--schematic` (Kit and tool notes, section signoff). `dq_tx`, `dq_rx` and
`dqs_rx` are the pin levels above them, included by the benches. The logic of the byte is
SystemVerilog under `rtl/` (coding, PRBS7, gearbox, `rx_deser`, `regs`, `train_seq` and the
top `byte_top`), with its benches under `tb/`. The Python package `model/` is the link model
(pulses, peak distortion coded and uncoded, the budget, the front-end file for the logic bench),
`simulation/` holds the bench plumbing (ngspice and RTL runners, block simulations, waveform
measurements, the level search), and `channels/` holds the generated board channels.

## Results

Every figure below is from schematic netlists with estimated wire loads and the extracted
netlist of the drawn slicer, or from the link model fed by block simulations of those netlists at
the same corner. The source column says "extracted slicer" where the slicer takes part. The run
that made each figure is named. Rows marked open stand in `signoff/pending`.

| figure | tt | slow | fast | slow_cold | limit | source and run |
|---|---|---|---|---|---|---|
| lane PRBS7 errors after the decoder, long channel | 0 of 153 bits | 0 of 153 | 0 of 153 | 0 of 153 | 0 | schematic, extracted slicer, bench lane, CI run of db232a8 |
| lane symbols compared (before decoding) | 80, 0 errors | 80, 0 | 80, 0 | 80, 0 | | as above |
| lane model_error_pct at the model's instant (its edge plus the aperture) | 9.82 % | 6.45 % | 12.25 % | 15.58 % | at most 20 % | schematic, extracted slicer and model, as above |
| smallest sampled margin at the model's instant, transistors and model | 27.48, 30.17 mV | 23.49, 21.98 mV | 28.80, 32.33 mV | 33.44, 38.65 mV | | as above |
| smallest sampled margin at the lane's own edges, transistors and model | 31.08, 33.17 mV | 20.82, 20.85 mV | 31.90, 33.49 mV | 27.79, 27.49 mV | | as above |
| model's instant after the lane's edges; offsets that explain every decision | 90.1 ps; -100 to 400 ps | 137.6 ps; -100 to 400 ps | 57.6 ps; -100 to 370 ps | 143.7 ps; -100 to 400 ps | | as above |
| model's instant less the nearest instant that explains the decisions (decision_instant) | 0 ps | 0 ps | 0 ps | 0 ps | within 17 ps | as above |
| capture edge error, first edge and mean over the checked run (lane after model) | 7.88, 2.22 ps | 13.62, 0.92 ps | 6.66, 2.13 ps | 20.48, 2.47 ps | | as above |
| codes from training: vref low, middle, high; dly; skew; slip | 39, 66, 92; 68; 16; 12 | 37, 60, 84; 38; 16; 11 | 43, 70, 96; 80; 17; 1 | 31, 64, 96; 44; 16; 11 | | RTL on the model, as above |
| level codes lvl_trim, lvl_top | 10, 3 | 15, 4 | 4, 3 | 15, 4 | | schematic level search, as above |
| energy per data bit | 11.77 pJ | 8.93 pJ | 15.47 pJ | 9.16 pJ | at most 32 pJ at tt | schematic, extracted slicer, as above |
| slicer aperture | 98.5 ps | 148.6 ps | 66.5 ps | 143.5 ps | | extracted slicer, model block run, as above |
| smallest eye, long channel, byte | 41.7 mV | 31.7 mV | 47.8 mV | 53.8 mV | at least 30 mV | model, bench model, CI run of db232a8 |
| eye width, long channel, each slicer's offset at 8 mV | 0.41 UI | 0.16 UI | 0.44 UI | 0.37 UI | at least 0.3 UI | model, as above (open at slow, eye_width_long) |
| eye width, short channel, as above | 0.69 UI | 0.63 UI | 0.70 UI | 0.64 UI | at least 0.3 UI | model, as above |
| time margin early, late of the trained instant, long channel | 172.9, 203.5 ps | 140.0, 4.6 ps | 173.7, 228.2 ps | 154.4, 195.2 ps | | model, as above |
| time margin early, late of the trained instant, short channel | 288.0, 325.2 ps | 272.0, 294.1 ps | 293.4, 323.1 ps | 277.5, 299.6 ps | | model, as above |
| middle eye coded over uncoded, long channel, worst cases (mta_gain) | 12.7 % | 15.2 % | 13.3 % | 11.4 % | at least 10 % (stretch) | model, as above |
| middle eye coded over uncoded, long channel, PRBS7 sequences through the same pulse | +2.43 % | +2.79 % | -1.01 % | +1.70 % | | model, as above |
| boost code, long and short channel (board setting); model's best | 3, 1; 3, 1 | 3, 1; 2, 1 | 3, 1; 3, 1 | 3, 1; 2, 1 | | model, as above |
| CTLE boost at code 7 | 8.15 dB | 8.22 dB | 8.09 dB | 7.59 dB | at least 6 dB | schematic, bench `ctle_ac` |
| CTLE boost at code 0 | 0.43 dB | 0.62 dB | 0.30 dB | 0.38 dB | at most 1 dB | schematic, bench `ctle_ac` |
| slicer trim range | 81.9 mV | 68.4 mV | 94.1 mV | 54.3 mV | at least 45 mV | extracted slicer, bench `slicer_trim`, CI run of db232a8 |
| residual offset after trim, worst of 8 samples | 5.33 mV | 6.14 mV | 5.82 mV | 6.24 mV | at most 8 mV | extracted slicer, bench `slicer_cal`, CI run of db232a8 |
| slicer beyond the trim range flagged | 8 of 8 samples | 8 of 8 | 8 of 8 | 8 of 8 | 1 | extracted slicer, bench `slicer_cal`, as above |
| full scale at the near-end pad | 329.6 mV | 278.8 mV | 383.9 mV | 297.4 mV | at most 400 mV | schematic, bench `driver_levels` |
| level ratio | 0.947 | 0.935 | 0.939 | 0.949 | at least 0.92 | schematic, bench `driver_levels` |
| refdac kickback, differential | 0.040 mV | 0.036 mV | 0.040 mV | 0.037 mV | at most 2 mV | schematic, extracted slicer, bench `refdac_kick`, CI run of db232a8 |
| refdac largest step | 3.10 mV | 3.55 mV | 3.39 mV | 3.38 mV | at most 4 mV | schematic, bench `refdac_dc` |
| serialiser retiming margin | 366 ps | 302 ps | 414 ps | 302 ps | at least 100 ps | schematic, bench `ser4_timing` |
| strobe spacing error at the skew code that bench strobe's search picks from the measured spacing, worst of 8 samples | 1.92 ps | 3.79 ps | 1.74 ps | 3.83 ps | at most 5 ps | schematic, bench `strobe` |
| logic bench failures, calibration failure reported | 0 of 140 checks, 1 | | | | 0, 1 | RTL, bench `logic`, CI run of db232a8 |
| channel loss at 600 MHz | 3.00 dB short, 7.00 dB long | | | | 3 and 7 dB | ngspice AC of the ladders, `tests/test_channel.py` |

Every figure of the table comes from the clean-clone CI run of db232a8 (`make test`, every
corner, 8 mismatch samples where a row has them), except where a row names another run. That run
ended in SIGNOFF OPEN for the slice, with eye_width_long at slow the one row on the pending list,
and SIGNOFF PASS for the drawn slicer. The rows without a run named (driver_levels, ctle_ac,
refdac_dc, ser4_timing, strobe) gave the same figures in it as in the run before, of f053ed7. A short run proves no low error
rate, so the lane's bit count is printed with its errors.

## The link model

The `model` bench measures the blocks of its corner through the netlists that sign-off hands it,
then runs the link model:

- the far-end pad pulse per channel from one transistor transient of 100 UI, with a second run of
  only symbol 0s subtracted to remove clock feedthrough;
- the CTLE by its AC response at every boost code, with the true DC gain from a DC sweep;
- the refdac's transfer at every code on the receiving slice's own CTLE tap with the pad at the
  mid level, since the centring loop sets the chain current, and so the step, from that tap;
- the slicer's aperture, the time after its clock's mid crossing from which an input step across
  its trip no longer changes its decision, at the slicer's pins (below);
- peak distortion for uncoded PAM4 and for eTI-MTA, whose worst case is a dynamic program over the
  group position and the sequences the encoder allows;
- the tail past the record carried on as a t^-3/2 skin-effect tail and taken off every eye;
- a voltage and timing budget from the refdac step, each slicer's offset at the locked limit's
  8 mV (read from `signoff/maeslice.limits.toml`) as a shift of its threshold to either side, the
  worse side counting, CTLE noise integrated to the slicer's bandwidth, the slicer's integration noise sqrt(4kT gamma/(gm T_int)) with gamma = 1,
  the delay and skew steps, the duty error and 2 ps rms of assumed random jitter, with Q = 7.03
  for 1e-12.

The flag lanes are uncoded, so the byte's smallest eye is the uncoded one. The model samples
where training would: in the middle in time of the longest run of phases whose smallest eye spans
at least 6 refdac steps, the window that the joint search in `train_seq` counts. The eye rows are judged at
the board's boost code, and the bench also prints the code with the largest product of eye height
and width at that phase (best_boost_long, best_boost_short). The bench prints a bit error rate only as
an estimate, with the noise and jitter above (log10 of -125, -54, -155 and -248 at tt, slow, fast
and slow_cold on the long channel, worst-case pattern, before training was centred in time).

For each channel the bench prints the time from the trained instant to the closure of the byte's
smallest eye at the trained thresholds, less the voltage impairment, on the early and on the late
side (time_margin_early_long_ps and so on). The timing impairment (timing_impairment_ps) counts
against both. The model bench also writes both channels' front-end files into its run folder
(`frontend/`), from which `make margin-scans` draws the datasheet's margin scans.

| model bench, `signoff sim`, schematic and extracted slicer | tt, d49d945 | tt, bca350a | slow, d49d945 | slow, bca350a | fast, 489d9ee | slow_cold, 489d9ee |
|---|---|---|---|---|---|---|
| training's rule | tallest within one code | centred in time | tallest within one code | centred in time | centred in time | centred in time |
| time margin early / late, long channel | 82.6 / 368.3 ps | 194.9 / 223.8 ps | 68.5 / 324.3 ps | 176.9 / 189.4 ps | 193.0 / 242.9 ps | 174.6 / 211.2 ps |
| time margin early / late, short channel | 538.2 / 104.6 ps | 297.0 / 333.1 ps | 535.6 / 75.8 ps | 295.6 / 305.0 ps | 301.4 / 328.4 ps | 288.5 / 305.9 ps |
| smallest eye, long channel (at least 30 mV) | 49.2 mV | 41.7 mV | 37.3 mV | 31.7 mV | 47.7 mV | 53.8 mV |
| smallest eye, short channel | 61.3 mV | 53.0 mV | 45.3 mV | 39.0 mV | 66.2 mV | 62.0 mV |
| eye width long, short (at least 0.3 UI) | 0.50, 0.73 UI | 0.46, 0.71 UI | 0.42, 0.68 UI | 0.39, 0.67 UI | 0.48, 0.71 UI | 0.41, 0.66 UI |
| middle eye coded over uncoded (at least 10 %) | 12.8 % | 12.8 % | 15.3 % | 15.3 % | 13.3 % | 11.5 % |
| log10 error rate estimate, long channel | -125.4 | -88.4 | -53.6 | -38.5 | -131.2 | -240.2 |

The old rule put the short channel's instant 105 ps (tt) and 76 ps (slow) before the eye closed,
and the long channel's 83 and 68 ps after it opened. Centred, the two sides lie within 50 ps of
each other on both channels. The eye heights fall because the instant no longer sits at the
tallest part of the eye, and at slow the long channel's smallest eye keeps only 1.7 mV over its
limit. The fast and slow_cold runs (one `signoff sim` of both, model code as on bca350a) meet
every model row as well, where the clean-clone run of 74a69f9 gave 52.2 and 58.9 mV for the long
channel's smallest eye. The results table above is from the lanes at every corner on 43bac1a, with this rule.

A StrongARM slicer keeps integrating its input after its clock edge, so it decides later than the
edge. The slicer's block run measures that aperture at every corner on the netlist that sign-off
hands it (the extracted slicer). The input steps 15 mV either side of the slicer's trip, which is
half of the 30 mV smallest eye on each side, rising after a decided 0 and falling after a 1. Two
probes bracket the step time between -150 and +450 ps from the clock's mid crossing and a bisection
of 11 probes follows, each a transient from the operating point, so the aperture is found to 0.3 ps
by count. The step's time is taken where it crosses the trip at the slicer's pins, and the
aperture is the mean of the rising and the falling step. Wherever the model decides, it samples
the slicer pulse one aperture after the ck_even or ck_odd edge:

- the front-end file carries the aperture (aperture_ps), and the SV front end decides there;
- the lane's run plan predicts the symbols it will take there;
- the budget places the strobe edge one aperture before the trained instant. The bench prints
  the trained instant from the launch of the symbol (phase_long_ps, phase_short_ps), the edge that
  reaches it (edge_long_ps, edge_short_ps) and the aperture (aperture_ps).

| bench `model`, extracted slicer (`signoff sim` on 375bf01) | tt | slow |
|---|---|---|
| aperture, mean of both steps | 95.19 ps | 143.13 ps |
| rising step, falling step | 95.20, 95.19 ps | 143.13, 143.13 ps |
| trained instant and its edge, long channel | 8385.4, 8290.2 ps | 8593.8, 8450.6 ps |
| CPU of the two slicer runs (with the aperture) | 59.9 s | 66.4 s |

The eye rows do not move with the aperture, because the eyes are taken at the decision instant.
At tt the run above and one of the tree before the aperture (3b00989) both gave 49.23 mV, 0.496 UI, 0.725 UI and 12.75 %
(eye_long_mv, width_long_ui, width_short_ui, mta_gain_pct), and at slow the run above gave
37.28 mV, 0.423 UI, 0.681 UI and 15.28 %, as in the CI run under Results. What moves is the
strobe edge that training sets. The two slicer runs cost about 7 CPU s more a corner than without
the aperture.

## Training logic

`train_seq` runs offset calibration, the joint search of the three thresholds and the delay, a
second calibration, the skew step and framing, each with a time-out in core cycles (calibration
2^14 each time, search 2^18, skew 2^16, framing 2^14, confirm wait 2^20), and raises done only
when every step passed and no slicer failed calibration. In calibration every refdac holds its
pair's working code, the start table the first time and the trained codes the second, so each
slicer is trimmed at the threshold it works at, and the skew step and its centring train every
lane on the new trims. Each trim is the middle of the band of trim positions at which the
slicer's 16 decisions are mixed, found by a bisection and a widening of its last step. Training starts from the host's thresholds, whose reset values 39, 66 and 93
(the typical corner's level middles of an earlier front end, where the current one gives 39, 66
and 93, open in `signoff/pending` as reset_thresholds) serve every corner, and a coarse pass over
every eighth delay code centres them before the fine search. The search relocks its checkers on the middle slicers
alone at each delay, scans one threshold of every lane at a time and keeps a running best over the
delays: the longest run of delays at which every lane's smallest window spans at least 6 codes,
the first of equal runs. It keeps the middle of that run, so the instant lies in the middle of
the eye in time and not at its tallest point. The logic bench traces the fine pass at tt and slow
and checks that the delay kept is the one that the Python search takes on the same windows, and
that it lies within two fine steps of the model's instant. Training holds its thresholds, delay, skew and slip in registers of its own, which reach
the front end through a mux while it drives, and the host's registers take them only when it ends
without a time-out or an abort, so a start after either begins from the host's codes. A start in
any state begins training again, and framing is repeated alone by a control bit of its own.
Framing accepts only the slip that puts a marker word at symbol 0, and waits for the coded-data
confirm bit.

The boost code is a board setting, 3 on the long channel and 1 on the short one at every corner
(the model's choices at tt). The model prints its own best code beside it as information.

`rx_deser` takes the even decisions on the rising ck_even edge and the odd ones on the falling
edge, because an odd decision settles one UI plus the slicer's clock-to-q after the rising edge.
Both are retimed into an even-odd pair, converted to binary symbols with a bubble flag for each
half word in a registered stage, and gathered in a building register. Whole words go into two
slots, each written from a registered enable kept in one copy for each half of a lane's word, and
the strobe side's reset reaches its control flops alone. The read side sets its phase once after
release and takes one word at every core edge. A ready flag for each slot, taken with the word,
shows a strobe phase that has left the window: on the early side the word is taken again a cycle
later, and on the late side a word is passed over and OVERFLOW is set. The window is about 5.8 ns
either way, against a delay-line range of 1.5 ns at tt and 2.4 ns at slow. The write count and the
word phase cross to the core clock in Gray code, and each side leaves reset through its own
synchroniser from either reset. The error registers count 16-symbol words with an error, and
BUBBLES is one flag a lane.

The `logic` bench trains the byte through its registers around an SV model of the front end
(`tb/frontend_model.sv`), which reads a front-end file written by the link model from block
simulations at tt and slow (`tests/cases/`, made by `python3 benches/link.py frontend CORNER
PATH` on 375bf01, with the schematic slicer's aperture of 83 ps at tt and 122 ps at slow). Its
cases cover both corners (the slow one from the typical start table), front-end latency and both
delay solutions, all 16 word alignments, a slicer past its trim range, a slicer that fails
calibration alone, a closed lane, three strobe phases across a UI, restarts after done, after a
time-out in each step and after a failure, an abort in each step and in the confirm wait, a start
while training runs, DLY and SKEW writes at 0 to 2 idle cycles apart and reframing by its control
bit, a core reset alone, the word phase's Gray crossing, the step status and confirm wait,
equality of the RTL calibration with the Python search, the delay kept by the joint search
against the Python search and the model's instant at tt and slow, and the slicers' offsets at the
trained thresholds, after the second calibration and when trimmed once at code 64 (140 checks, dly
66 at tt and 36 at slow, `signoff sim` on a2e8faf). The front-end model takes the signal pair's
gain deficit from the file (gain_deficit_ppm, 2.3 %, added to the files in `tests/cases/` by
`python3 -m model.frontend PATH`). The Icarus reset tests
cover prbs7, tx_gearbox and the whole byte top, whose test also reads every register address
after the release. `make logic` builds the Verilator bench once, and
the lane, the logic bench and the tests run that build and refuse one older than its sources.

Yosys reads the whole logic through read_slang and synthesises it with no error. Mapped onto
the kit's standard cells (`synth -flatten`, dfflibmap and abc on the slow Liberty) the byte is
21,402 cells with 4,089 flops on b03f702, against 22,647 with 4,241 before the two-slot word
memory. That is still about twice the 10,000 aimed at for a flow of 20 minutes on 2 cores (open in
`signoff/pending`, logic_size). Training maps to about 9,800 cells alone and the registers to
about 3,400.

## The flow

The `flow` bench of the sign-off configuration runs the byte logic through the stock OpenROAD flow
(`flow/run.py`, also `make flow`) on 2 cores, from the RTL through synthesis, placement, clock tree
and routing, and times the routed layout at the slow and fast Liberty corners with 5 % derate. It
prints the five flow figures, the cell count, the capture flops' clock latency at both corners and
its own CPU seconds, and fails on a missing report, an unparsed line or a failed step.

The slicer decisions are timed from the ck_even port, where the slicers' clock is. Each is
captured on the ck_even edge opposite its slicer's clock, so that the logic's clock tree, about as
long as a clock-to-q, puts the capture near the middle of the strobe period for which the slicer
holds it. The slicers share the die with the logic, so each Liberty corner takes the extracted
slicer's clock-to-q at its own process (bench `slicer_timing`, longest at 5 mV, shortest at 350 mV):

| decisions | launched by | captured on | slow corner (ss), max / min | fast corner (ff), max / min |
|---|---|---|---|---|
| even (lane*6 + 0 to 2) | rising ck_even | falling ck_even | 913.3 / 434.5 ps | 366.8 / 204.8 ps |
| odd (lane*6 + 3 to 5) | ck_odd, near falling ck_even | rising ck_even | 913.3 + 110 / 434.5 - 110 ps | 366.8 + 110 / 204.8 - 110 ps |

The 913.3 ps is from slow_cold and the 434.5 ps from slow, on the slicer with buffered outputs
(`signoff sim` of bench slicer_timing on 13476cb); the constraints round them outwards. The
slicer before the buffers gave 947.6 / 396.8 and 367.0 / 186.6 ps, which the columns up to
e91dba9 below were timed against. The 110 ps is the skew trim's reach on
ck_odd at the slow corners. The flow's repair session holds both Liberty corners with one set of
constraints, the slow process's.

| flow bench (`signoff sim signoff/maeslice.toml flow`) | 657d26f | b03f702 | 1d1fcd3 | e91dba9 | f053ed7 (CI) | db232a8 (CI) | limit |
|---|---|---|---|---|---|---|---|
| cells after synthesis | 32,478 | 32,071 | 32,506 | 27,509 | 31,414 | 31,414 (24,551 at the floorplan) | |
| route violations | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| setup slack, slow / fast | -0.189 / +0.441 ns | -0.078 / +0.445 ns | +0.178 / +0.541 ns | +0.159 / +0.529 ns | +0.177 / +0.544 ns | +0.094 / +0.496 ns | at least 0 |
| hold slack, slow / fast | -0.869 / -0.355 ns | -0.882 / -0.369 ns | +0.149 / +0.048 ns | +0.213 / +0.067 ns | +0.210 / +0.078 ns | +0.185 / +0.064 ns | at least 0 |
| capture flops' clock latency, slow | 0.881 to 1.086 ns | 0.779 to 1.107 ns | 0.892 to 1.098 ns | 0.908 to 1.118 ns | 0.866 to 1.078 ns | 0.867 to 1.085 ns | |
| capture flops' clock latency, fast | 0.403 to 0.496 ns | 0.363 to 0.513 ns | 0.408 to 0.506 ns | 0.419 to 0.516 ns | 0.393 to 0.493 ns | 0.394 to 0.498 ns | |
| CPU time on 2 cores | 2,867 s | 2,794 s | 3,328 s | 2,646 s (24.9 min) | 2,995 s (32.7 min) | 2,747 s (26.9 min) | |

The db232a8 column is the flow bench of the clean-clone CI run of that commit, started 25.0
minutes into the run; its synthesis has ABC's buffers removed before the floorplan (design notes,
Synthesis buffers from ABC's wire-load model). The f053ed7 column is the flow bench of the CI run
of that commit, started 25 minutes into the run and alone on the machine for its last 19 minutes. Its logic carries the second calibration, its
data flops take rst_n without tie cells, and its input delays are the buffered slicer's. The
synthesis gives 3,883 more sg13g2_buf_1 than on e91dba9, a rise whose cause is not yet separated
(pending row logic_size). The 1d1fcd3 and e91dba9 columns are runs of `python3 flow/run.py` on
those commits' RTL and constraints, the first beside other runs on a loaded machine, the second nearly alone. Between
them training was centred in time, which the logic maps to 4,997 fewer cells, and the column
control of rx_deser was pipelined (design notes, Column count in one ck_even period). Up to b03f702 the even decisions were taken on the rising edge
and the odd ones on the falling edge, at the end of their slicers' hold, so the tree's latency
raced the next decision (design notes, Decisions taken at the end of their hold). On 1d1fcd3 the
decisions' worst hold slack at slow is +0.236 ns (odd_capture[25]) with no delay cells, and the
worst paths at both corners lie elsewhere: the strobe side's reset release at slow (setup) and a
register write at fast (hold).

The slow Liberty corner (1.08 V, 125 C) is slower than the logic at slow_cold (1.14 V, -40 C),
where the slicer is slowest, and no Liberty corner of the kit matches slow_cold. As a bound, the
routed layout of 1d1fcd3 was timed once with the fast corner's tree, the shortest the tree can
have, against the slow process's clock-to-q (`corner_sta.tcl` with the fast Liberty and
`FLOW_TIMING_CORNER=slow`): setup is met by 0.018 ns on odd_capture[8] and hold by 0.048 ns. This
pairing is not a gate of the flow bench, and its setup margin is thin.

## Receiver

The CTLE is one PMOS source-degenerated stage with a 3-bit MIM boost code. Every boosting code
also closes a shelf branch across the degeneration (5.2 kohm and 2.4 pF, zero near 11 MHz) that
lifts the mid band by about 0.5 dB against the long channel's skin-effect tail. Without it the
long-channel eye was 26.2 mV and 0.10 UI wide at slow. A taller shelf gives more eye but
equalises away most of the eTI-MTA gain (9.25 % at fast with 3.5 kohm), so the shelf is held at
0.5 dB. The strobe's skew trim on ck_odd is 5 bits over three RC sections, with steps of 3.4 to
7.5 ps and a range of about +-110 ps at the slow corners, because strobe transmitter and delay
line mismatch put the spacing up to about 75 ps from one UI there.

## The drawn slicer

The slicer with its trim DAC is drawn by `layout/slicer.tcl`, a Magic script that places the
kit's devices and wires them by hand (`make layout` writes `build/layout/slicer.gds`). The two
input pairs share one row of ten fingers (dummy SP RP SN RN RN SN RP SP dummy) with a common
centroid, the trim array faces its dummy across the latch's axis, and the op and on tracks swap
over at the centre so that both meet the same neighbours. op and on run on metal 4 past the SR
latch to a row of their own below the supply rail, where each drives one inverter, and the
inverters' outputs return on metal 4 to the NAND latch. The tie switches of each calibration row
take their source from the slicer's own reference (refn for the gn row, refp for the gp row) on
metal 4 beside the tail gate's straps. The cell is 14.0 x 35.6 um (499.1 um2).

![slicer layout](doc/plots/slicer_layout.png)

The plot is generated from the GDS by `doc/plots/slicer_layout.py` (KLayout's Python module).

`signoff/slicer.toml` (kind analog) runs the kit's KLayout DRC deck, netgen LVS and Magic's
extraction (capacitance only), and holds the extracted slicer to the trim range at every corner.
`signoff/maeslice.toml` names the same layout for the slicer, so the lane, the calibration, trim,
timing and refdac benches and the model's slicer runs all simulate the extracted netlist, and the
lane prints its slicer's wiring capacitance and stops if it finds none. Other blocks keep their
estimated wire loads.

| figure | schematic | extracted layout | run |
|---|---|---|---|
| wiring capacitance | | 100.4 fF (91.2 fF before the output buffers) | `signoff run signoff/slicer.toml` on d649554 |
| trim range, smaller side, tt / slow / fast / slow_cold | 105.8 / 89.4 / 120.3 / 72.5 mV | 81.9 / 68.4 / 94.1 / 54.3 mV | bench `slicer_trim`, d649554 |
| offset at code +0, tt / slow_cold / fast | -0.42 / -0.22 / -0.85 mV | 0.85 / 0.85 / 1.29 mV | bench `slicer_trim`, d649554 |
| clock-to-q at 5 mV, tt / slow_cold | 411 / 714 ps | 539 / 913 ps | bench `slicer_timing`, `signoff sim` on d649554 |
| clock-to-q at 5 mV, slow / fast | not run | 792 / 367 ps | bench `slicer_timing`, `signoff sim` on 13476cb |
| clock-to-q at 350 mV, tt / slow_cold | 242 / 376 ps | 299 / 460 ps | bench `slicer_timing`, as above |
| clock-to-q at 350 mV, slow / fast | not run | 434 / 205 ps | bench `slicer_timing`, `signoff sim` on 13476cb |
| slicer power at 600 MHz, tt | 96 uW | 121 uW | bench `slicer_timing`, as above |
| offset before trim, tt, 48 slicers (8 samples), largest / rms | 25.9 / 12.1 mV (42 slicers) | 26.5 / 10.7 mV | bench `slicer_cal` with the offsets before trim, `signoff sim` on 6cde264 |
| offset after trim, tt, 48 slicers, largest / rms | 9.82 / 3.05 mV (42 slicers) | 5.33 / 2.04 mV | bench `slicer_cal`, as above |

The schematic column is the slicer as it stands without wire loads, which the layout replaced.
The offsets come from the same seeds, but the extracted netlist splits every finger into a device
of its own, so each sample draws other mismatch there and only the statistics compare. The kit
draws length and width mismatch once an instance, so the schematic's two-finger devices carry a
length term that the extracted netlist halves, and the schematic's untrimmed rms may exceed the
extracted one by up to a factor of 1.41 (1.14 here). The schematic's sample 2 at tt stopped on a
time step too small in the pad's ESD diode, so its column holds 7 samples. What the layout costs
is speed: the extracted wiring puts about 11 fF on each of op and on, and clock-to-q at 5 mV
grows by about a quarter. The offsets at code 0 are the slicer's own, from the first decision
after the latch's operating point; with the output buffers the trip no longer depends on the
latch's state (the same 0.85 mV at tt after a 0 and after a 1, extracted). The figures are from
`signoff sim` and `signoff run` of the netlists on the commits named (schematic runs on the same
commits with `--schematic`).

## Offset calibration

Each slicer has a signal pair on the CTLE outputs and a reference pair on its refdac. In
calibration the series switches open and each signal gate is tied to the reference of its own
polarity (gp to refp, gn to refn) through a switch as large as the series switches (3 um, about
370 ohm). Both pairs then compare the same difference, so the trim nulls the slicer's offset at
whatever threshold its refdac holds, gain difference between the pairs included. A centring loop
in each refdac (an OTA driving the string's sink) holds the string's midpoint on the CTLE's vcm
tap, so both pairs of a slicer work at the same common mode in calibration and in use.

The `slicer_cal` bench runs the six slicers with the CTLE and refdacs attached, plus a seventh
whose input transistor is drawn 0.4 um long, at 8 mismatch samples of every corner. It loads the
receiver once in ngspice's shared library, so the mismatch is drawn once, and calibrates with
cal asserted and every refdac at its pair's working code. The bisection runs as one transient that
stops after each step, reads two decisions of every slicer and sets the next trims, with the
sequencer's own search (the Python twin of `train_seq`). Where a slicer's two decisions differ at
a position, that position lies in the band over which its previous decision moves its trip, and
the search widens that band one position at a time and settles on its middle. It then finds each slicer's offset at its working threshold, one threshold
at a time from its own operating point, by bisection on the far-end level, after trim at every
corner. The offsets before trim gate nothing and take a third of a run, so sign-off leaves them
out and `make slicer-cal` searches them as well.

| slicer_cal, extracted slicer, 8 samples | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| worst offset after trim (limit 8 mV) | 5.33 mV | 6.14 mV | 5.82 mV | 6.24 mV |
| offset after trim, 48 slicers, rms | 2.04 mV | 2.34 mV | 2.30 mV | 2.91 mV |
| slicer beyond the trim range flagged | 8 of 8 samples | 8 of 8 | 8 of 8 | 8 of 8 |
| offset before trim, 48 slicers, largest / rms | 26.5 / 10.7 mV | not run | 30.8 / 12.8 mV | 24.4 / 8.7 mV |
| calibration steps | 9 to 10 | 9 to 10 | 9 to 11 | 9 to 10 |
| offset after trim before this change, worst | 7.06 mV | 5.10 mV | 12.27 mV | 9.03 mV |

The offsets after trim are from `signoff sim` of bench slicer_cal on 13476cb at the four corners,
8 samples each, on the extracted slicer. The offsets before trim come from `SLICER_CAL_DATASHEET=1`
runs on 6cde264 at tt, fast and slow_cold, with the same cell and mismatch samples (the search
after trim differed, the offsets before it do not depend on it). The last row is the CI run of
a548703, calibrated at code 64 with the signal gates on vcm. A calibration that takes more than 9
steps met mixed counts and widened the band. The trim range at slow_cold (54.3 mV on the extracted
slicer) is 6.2 times the untrimmed sigma there (8.78 mV over 48 slicers), above the 4.5 that the
budget asks. The residual left is largest on the outer thresholds, with a
mean of -1.7 to -3.1 mV on the low threshold's slicers at tt, fast and slow_cold, whose cause is
not yet separated. The CTLE's output common mode steps by 10 to 13 mV with a 100 to 140 mV pad
step and relaxes over about 10 ns, so data moves the outer thresholds by a few mV as well. The
lane, which runs with data, carries that shift.

## The lane

The `lane` bench runs the block simulations and the link model of its corner, trains the byte
logic on the model's long-channel front end (the board's boost code, the nominal slicer's offset on
every slicer), and then runs the whole transistor lane on the codes found:

- the board's boost code, lvl_trim and lvl_top from the level search at 1.2 V and 25 C of the
  corner's process held at the corner's supply and temperature, as on a die trimmed once. For
  each lvl_top the search takes the lvl_trim whose settled near-end full scale into 2 ohm and a
  40 ohm rppd (the channel's DC resistance and the far end's termination) lies nearest 330 mV,
  and of those pairs keeps the one with the best level ratio; the 330 mV target keeps the full
  scale under 400 mV at the fast corner (383.9 mV, schematic, bench `driver_levels` in the CI run
  of db232a8);
- vref, trim, dly, skew and slip from training on the model, started from the reset table. No
  code is chosen by the bench.

PRBS7 passes through the RTL encoder and gearbox, the transistor transmitter, the long channel
and the transistor receiver with its strobe path. Decisions are read just before each ck_even
edge and replayed into `rx_deser` with the trained slip, then the decoder and checker. The flag
lane rides in logic with the data lane's latency, and the bench fails if the trained slip frames
the lane off the transmitter's words. The lane runs without mismatch, so its trims are those
that calibration finds for the nominal slicer. All six slicers are the extracted netlist of the
drawn slicer, and the bench prints its wiring (slicer_wiring_ff, 91.15 fF). Four words let the
strobe receiver settle. The deserialiser's read side leaves reset at its second or third word
and drops the words written before, so the first three words are not checked, and the five after
them are (153 bits after the checker's synchronisation).

The bench compares the smallest sampled margin of the checked symbols on the transistor waveform
with the model's margin for the very same symbols and thresholds. A StrongARM slicer follows its
input for about 100 ps after its clock edge, so the two are compared where each decides:

- The lane's decision instant is found from its own decisions. Offsets from its sampling edges
  are scanned from -100 to +400 ps in 2 ps steps, and at each the recorded slicer input (outp -
  outn against each refp - refn) is read for every decision bit of the checked symbols (240
  bits). The offsets that explain the most bits form runs, and decision_instant_ps is the middle
  of the longest run. Its ends and spread (half its width, or the scan's whole span where the
  run reaches an end of the scan) are printed beside it.
- The model's instant is its own ck_even edge at the trained dly (the strobe launch plus its even
  delay), its ck_odd edge at the trained skew for an odd symbol, plus the slicer's aperture from
  the model's slicer run. model_instant_ps gives it after the lane's edges, averaged over the
  checked symbols.
- Every instant of the run explains the decisions equally well, so the model's instant is
  compared with the run's instant nearest it (decision_instant_compared_ps): the model's own
  where the run holds it, otherwise the run's nearer end. instant_error_ps is the model's
  instant less that one, and instant_error_middle_ps the model's instant less the run's middle.
- model_error_pct compares the transistor margin at that instant (transistor_margin_decided_mv)
  with the model's at its own instant (model_margin_decided_mv). The margins at the lane's own
  edges are printed as before (transistor_margin_mv, model_margin_mv).

Row decision_instant holds instant_error_ps within 17 ps either way. That is the static strobe
placement of the timing budget, half the largest delay step (13 ps) and the skew residual
(4 ps): the budget allows that much between the instant training sets and the one the slicer
meets, and an error in the model's instant moves the decisions in the same way. Where the eye is
open across the whole scan, as on the long channel, every offset explains every bit and the
decisions fix no instant, so the row then only shows that the transistor input explains every
decision at the model's instant. It fixes the instant only on a lane whose decisions fail on
both sides of a narrow run, as the short channel's did.

The model's ck_even edges come from the strobe block run, which sends 18 words and fails unless
ck_even's mean period over its last word lies within 0.25 ps of two UI, since the strobe
receiver's coupling capacitor relaxes over 5 to 7 ns after the strobe arrives. The lane prints
the error of its first capture edge against the model's (capture_edge_error_ps) and the mean,
smallest and largest error over every checked even edge (capture_edge_error_mean_ps and the
min and max).

| power at tt (clean-clone run of 4ee11ec) | mW |
|---|---|
| data driver | 10.44 |
| receiver (termination, CTLE, refdacs, six slicers) | 2.41 |
| strobe driver | 10.47 |
| strobe receiver and delay line | 1.52 |
| bias | 0.07 |

Energy per data bit is (1.25 x (data driver + receiver + bias) + strobe path) / 2.4 Gb/s, with the
flag lanes' share charged to the data lane. The strobe driver runs at the full data swing, so it
costs as much as the data driver.

The logic reports the word phase its deserialiser ended with (register WORD_PHASE, captured when
framing succeeds), and the lane starts its word clock on the strobe that it names.

The short channel runs at tt as `make lane-short`, with the strobe path measured through the short
channel and the board's boost code 1. With the slicer's aperture in the model, training centred
in time and the strobe record settled (`make lane-short` on 43bac1a, extracted slicer), training
on the model's short-channel front end chose vref 38, 66, 93, dly 74, skew 16 and slip 6, and the
lane gave 0 errors in 153 bits with 0 of 80 symbols wrong, no bubble and no overflow. The slicer
input explains every decision bit at every offset scanned, from 100 ps before the edges to 400 ps
after them, so the decisions do not fix the instant. The model's instant lies 99.8 ps after the
lane's edges, inside that span, and its margin there is 33.46 mV against 31.78 mV on the
transistors (model_error_pct 5.29 %). Before these changes the same target gave 65 errors in 153
bits on e501a30 and 19 on 587c861, where training had put the edges at the late end of the eye
and the slicer decided about 100 ps after them, past the eye's closure.

## Tools

The project needs ngspice, Icarus Verilog, Verilator, the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed
on the project's machines. `signoff run signoff/maeslice.toml` runs every bench at the corners of the
locked limits and compares each figure with them. Its last line is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

## Commands

Run the lane at the typical corner on the long channel and print its figures:

    make lane

It ends with the rows that the lane's figures meet, and exits with status 1 while one of them is
open.

Run the tests and the whole sign-off (the command CI runs):

    make test

It draws the slicer (`make layout`), then runs the unit tests and the drawn slicer's sign-off
(`signoff run signoff/slicer.toml`) beside the slice's (`signoff run signoff/maeslice.toml`), and
prints their output once the slice's sign-off has ended, followed by `signoff/pending`, whose
project rows sign-off does not print. The target fails if any of the three fails.

Benches share no results. The lane and model benches each simulate their own blocks at every
corner and print the CPU time of those runs (`block_cpu_s`), the strobe bench's samples each run
their own level search, and a planted fault runs its benches in full.

A clean-clone run of .ci/run on db232a8 here took 61.1 minutes (3,668 s) against the 30 minutes
aimed at, and ended SIGNOFF OPEN for the slice (31 of 32 rows met, eye_width_long at slow on the
pending list, 3 of 3 faults caught in 554 s), SIGNOFF PASS for the drawn slicer and 612 unit tests
passed with 2 listed misses. The machine's counters gave about 21,400 CPU seconds from its start
to its end, with other work on the machine in its first two minutes. The flow bench started 25.0
minutes into the run and took 26.9 minutes (2,747 CPU s), ending 51.9 minutes in, and the faults
followed.

The run before, on f053ed7, took 65.0 minutes (3,897 s) and ended SIGNOFF PASS for the slice (every row met, 3 of 3 faults caught in 448 s),
SIGNOFF PASS for the drawn slicer and 577 unit tests passed with 2 listed misses. The machine's
own counters gave 23,862 CPU seconds over the run, against about 14,400 for 30 minutes on 8
cores. The flow bench started 25.5 minutes into the run, after the corner benches ahead of it in
the order of the specification's rows, and took 32.7 minutes on 2 cores (2,995 CPU s), the last
19 of them alone, so the run's end follows the flow's start and length. The run before, on
91b82ad, took 55.9 minutes and 20,234 CPU seconds with a flow of 24.4 minutes. The time stays
open in `signoff/pending` (ci_time), and the design notes (Benches and tools, CI past 30
minutes) record where the time goes.

Other targets, each recorded above where it has run:

| target | what it runs |
|---|---|
| `make layout` | draws the slicer from `layout/slicer.tcl` into `build/layout/slicer.gds` |
| `make logic` | builds the Verilator logic bench into `build/logic`, which the lane, the logic bench and the tests run |
| `make flow` | the flow bench's script alone, into `build/flow` |
| `make slicer-cal` | the calibration bench alone with the offsets before trim, 8 samples at the four corners |
| `make slicer-trim-table` | the drawn slicer's whole trim table, the range with the steps about code 0 and from 31 to 32, at the four corners into `build/slicer_trim_table` |
| `make corners-extra` | the block benches at ff, 1.26 V, 105 C into `build/corners_extra/results.md` |
| `make crossed` | each block's shortest bench at the crossed corners of `corners/crossed.toml` |
| `make channels` | rewrites the two channel ladders and their plot from `model/channel.py` |
| `make spiceinit` | writes `.spiceinit` from `$PDK_ROOT` for decks run by hand |

`make crossed` was run again for every block after the CTLE shelf, the refdac centring loop and
the 5-bit skew trim went in. It misses one row, listed in `signoff/pending`: full scale at ff,
1.26 V, -40 C with wcs passives (408.6 mV with lvl_trim at its lowest code). `make corners-extra`
was run again after those changes and meets every row at ff, 1.26 V, 105 C on the nominal die
(schematic, no mismatch):

| bench | figures at ff, 1.26 V, 105 C |
|---|---|
| ctle_ac | boost top 8.68 dB, code 0 0.40 dB |
| slicer_trim | trim range 97.6 mV, largest step 1.81 mV (schematic slicer); on the extracted slicer 103.61 mV and 2.19 mV (the table bench, `signoff sim` on a91bfc4), over the 2 mV step of the slicer's budget (open in `signoff/pending`) |
| driver_levels | full scale 359.6 mV, level ratio 0.943 (lvl_trim 4, lvl_top 3) |
| refdac_kick | kickback 0.024 mV, settling 102.3 ns |
| ser4_timing | margin 407 ps, no bit errors |
| strobe | spacing error 16.67 ps at the reset skew code, 0.46 ps at the skew code that bench strobe's search picks from the measured spacing (code 21) |
| slicer_timing | clock-to-q at 5 mV 356.7 ps |
| dline_sweep | range 1017 ps, largest step 9.70 ps, skew range +48.7/-52.6 ps, largest skew step 3.32 ps |

## Open items

`signoff/pending` lists every row, block and fault not yet built or met, with its reason. CI ends
with SIGNOFF OPEN while it holds any row. One row of the specification's locked limits stands,
eye_width_long at slow, since the model carries the slicer offset at its limit; the others are the
project's own aims. None of them is yet shown out of reach:

| row | what stands | state |
|---|---|---|
| `flow` | the flow bench takes 25 to 37 minutes on 2 cores against the 20 aimed at (26.9 in the CI run of db232a8) | open; five settings and the tie cells tried (design notes, Routing time of the stock flow and the entries after it) |
| `logic_size` | about 21,000 mapped cells against the 10,000 aimed at | open; three rounds recorded (design notes, Logic twice the size aimed at, Logic size, second round, One checker for the byte) |
| `ci_time` | a clean-clone CI run took 61.1 minutes against 30 (db232a8) | open; the benches need about 20,000 to 24,000 CPU seconds, over 40 minutes of 8 cores, and the flow starts 25 minutes in (design notes, CI past 30 minutes) |
| `slicer_speed` | clock-to-q at 5 mV is 913 ps at slow_cold on the extracted slicer against 833 ps | open; buffered outputs, two double-tail latches and two redrawn cells tried; the second redraw (branch latch2, not merged) gives 830 ps but misses the 8 mV residual at slow and slow_cold, from the trim step across the sign change (design notes, Double-tail slicer on the schematic, Redrawn slicer with the buffers beside the latch) |
| `model_cost` | the model's block runs take 504 to 543 CPU seconds a corner in the CI run of db232a8 against 3 minutes | open |
| `crossed_driver_full_scale` | 408.6 mV at ff, 1.26 V, -40 C with wcs passives against 400 mV | open; needs the swing held over supply and temperature |
| `strobe_skew_guard` | the delay line's off load units leave their plates without a DC path; with keepers on every plate (branch dline2, not merged) the even delay on the first pulse after a step across the whole range differs by 1.896 ps between histories at slow and 0.567 ps at slow_cold against 0.5 ps | open; the keepers break strobe_duty_trimmed at slow (design notes, Delay-line plates that keep the previous code) |
| `deser_wander` | an 8 ns strobe wander loses a word at two of eight starts | open; 5 ns holds, against a delay-line range of 1.5 to 2.4 ns |
| `slicer_trim_step_hot` | 2.19 mV trim step at ff, 1.26 V, 105 C against the 2 mV budget | open; the corner is in no locked row |
| `maeslice:spec:eye_width_long` | 0.155 UI at slow on the model with the offset at 8 mV, against 0.3 UI (0.299 UI the best of the model's own choices) | open; three attempts recorded (design notes, Long-channel eye width at slow with the offset at its limit); a level step for a larger slow swing gave 0.369 UI but failed the lane, and is not installed |
