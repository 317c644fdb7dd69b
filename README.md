# maeslice

maeslice is one data slice of a DRAM interface PHY in IHP SG13G2 1.2 V CMOS. Each DQ pin carries
single-ended PAM4 at 1.2 GBd (2.4 Gb/s) with eTI-MTA coding on groups of four symbols, and a
600 MHz strobe is forwarded beside the data. One design serves two board channels (3 dB and 7 dB
of loss at 600 MHz), set by registers and training. Supply is 1.2 V +-5 % and temperature runs
from -40 to 105 C.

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
device, junction areas and estimated wire loads (the kit's `cparasitic`). `dq_tx`, `dq_rx` and
`dqs_rx` are the pin levels above them, included by the benches. The logic of the byte is
SystemVerilog under `rtl/` (coding, PRBS7, gearbox, `rx_deser`, `regs`, `train_seq` and the
top `byte_top`), with its benches under `tb/`. The Python package `model/` is the link model
(pulses, peak distortion coded and uncoded, the budget, the front-end file for the logic bench),
`simulation/` holds the bench plumbing (ngspice and RTL runners, block simulations, waveform
measurements, the level search), and `channels/` holds the generated board channels.

## Results

Every figure below is from schematic netlists with estimated wire loads, or from the link model
fed by block simulations of those netlists at the same corner. Nothing is from an extracted
layout yet. The run that made each figure is named. Rows marked open stand in `signoff/pending`.

| figure | tt | slow | fast | slow_cold | limit | source and run |
|---|---|---|---|---|---|---|
| lane PRBS7 errors after the decoder, long channel | 0 of 153 bits | 0 of 153 | 0 of 153 | 0 of 153 | 0 | schematic, bench `lane` |
| lane symbols compared (before decoding) | 80, 0 errors | 80, 0 | 80, 0 | 80, 0 | | schematic, bench `lane` |
| lane model_error_pct (smallest sampled margin, model against transistors) | 5.4 % | 8.6 % | 5.0 % | 0.6 % | at most 20 % | schematic and model, bench `lane` |
| smallest sampled margin, transistors and model | 26.2, 27.6 mV | 21.9, 20.0 mV | 27.9, 29.3 mV | 25.5, 25.4 mV | | schematic and model, bench `lane` |
| codes from training: vref low, middle, high; dly; skew; slip | 43, 66, 89; 12; 8; 1 | 41, 60, 82; 10; 9; 2 | 46, 70, 94; 96; 8; 5 | 34, 64, 94; 102; 8; 2 | | RTL on the model, bench `lane` |
| level codes lvl_trim, lvl_top | 10, 3 | 15, 4 | 4, 3 | 15, 4 | | schematic level search, bench `lane` |
| energy per data bit | 11.8 pJ | 8.9 pJ | 15.5 pJ | 9.3 pJ | at most 32 pJ at tt | schematic, bench `lane` |
| smallest eye, long channel, byte (open) | 33.0 mV | 26.2 mV | 28.4 mV | 39.0 mV | at least 30 mV | model, bench `model` |
| eye width, long channel (open) | 0.44 UI | 0.10 UI | 0.19 UI | 0.42 UI | at least 0.3 UI | model, bench `model` |
| eye width, short channel | 0.52 UI | 0.36 UI | 0.76 UI | 0.73 UI | at least 0.3 UI | model, bench `model` |
| middle eye coded over uncoded, long channel | 27.5 % | 28.7 % | 47.6 % | 31.2 % | at least 10 % (stretch) | model, bench `model` |
| boost code, long and short channel | 2, 1 | 2, 1 | 2, 1 | 2, 1 | | model, bench `model` |
| CTLE boost at code 7 | 8.31 dB | 8.38 dB | 8.24 dB | 7.78 dB | at least 6 dB | schematic, bench `ctle_ac` |
| CTLE boost at code 0 | 0.29 dB | 0.48 dB | 0.18 dB | 0.24 dB | at most 1 dB | schematic, bench `ctle_ac` |
| slicer trim range | 73.3 mV | 59.4 mV | 85.0 mV | 46.7 mV | at least 45 mV | schematic, bench `slicer_trim` |
| residual offset after trim (open) | 11.4, 17.6 mV | | | 7.9, 20.6 mV | at most 8 mV | schematic, `make slicer-cal`, two samples |
| slicer beyond the trim range flagged | 1 of 1 in each sample | | | 1 of 1 in each sample | 1 | schematic, `make slicer-cal` |
| full scale at the near-end pad | 329.6 mV | 278.8 mV | 383.9 mV | 297.4 mV | at most 400 mV | schematic, bench `driver_levels` |
| level ratio | 0.947 | 0.935 | 0.939 | 0.949 | at least 0.92 | schematic, bench `driver_levels` |
| refdac kickback, differential | 0.014 mV | 0.013 mV | 0.018 mV | 0.014 mV | at most 2 mV | schematic, bench `refdac_kick` |
| refdac largest step | 3.10 mV | 3.50 mV | 3.34 mV | 3.29 mV | at most 4 mV | schematic, bench `refdac_dc` |
| serialiser retiming margin | 366 ps | 302 ps | 414 ps | 302 ps | at least 100 ps | schematic, bench `ser4_timing` |
| strobe spacing error after the skew step, 8 samples (open) | at most 4.7 ps | 1.1 to 55.4 ps in 6, no spacing in 2 | | | at most 5 ps | schematic, bench `strobe` |
| logic bench failures, calibration failure reported | 0 of 42 checks, 1 | | | | 0, 1 | RTL, bench `logic` |
| channel loss at 600 MHz | 3.00 dB short, 7.00 dB long | | | | 3 and 7 dB | ngspice AC of the ladders, `tests/test_channel.py` |

The residual offset comes from two mismatch samples at each of two corners, run outside CI
because one run takes 7 to 14 minutes. At the slow corner the strobe receiver drops pulses in two
of eight mismatch samples, so the strobe bench measures no spacing there. A short run proves no low error rate, so the lane's bit count is printed with its errors.

## The link model

The `model` bench measures the blocks of its corner through the netlists that sign-off hands it,
then runs the link model:

- the far-end pad pulse per channel from one transistor transient of 100 UI, with a second run of
  only symbol 0s subtracted to remove clock feedthrough;
- the CTLE by its AC response at every boost code, with the true DC gain from a DC sweep;
- peak distortion for uncoded PAM4 and for eTI-MTA, whose worst case is a dynamic program over the
  group position and the sequences the encoder allows;
- the tail past the record carried on as a t^-3/2 skin-effect tail and taken off every eye;
- a voltage and timing budget from the refdac step, the trim step, CTLE noise integrated to the
  slicer's bandwidth, the slicer's integration noise sqrt(4kT gamma/(gm T_int)) with gamma = 1,
  the delay and skew steps, the duty error and 2 ps rms of assumed random jitter, with Q = 7.03
  for 1e-12.

The flag lanes are uncoded, so the byte's smallest eye is the uncoded one. The boost code is the
one with the largest product of eye height and width. The bench prints a bit error rate only as
an estimate, with the noise and jitter above (log10 of -56, -18, -38 and -128 at tt, slow, fast
and slow_cold on the long channel, worst-case pattern).

## Training logic

`train_seq` runs offset calibration, the joint search of the three thresholds and the delay, the
skew step and framing, each with a time-out in core cycles, and raises done only when every step
passed. Framing accepts only the slip that puts a marker word at symbol 0, and waits for the
coded-data confirm bit. The `logic` bench trains the byte through its registers around an SV
model of the front end (`tb/frontend_model.sv`), which reads a front-end file written by the
link model from block simulations at tt and slow (`tests/cases/`, made by
`python3 benches/link.py frontend CORNER PATH`). Its cases cover both corners, front-end latency
and both delay solutions, all 16 word alignments, a slicer past its trim range, a closed lane,
three strobe phases across a UI, the step status and confirm wait, and equality of the RTL
calibration with the Python search. The Icarus reset tests cover prbs7, tx_gearbox and the whole
byte top.

## The lane

The `lane` bench runs the block simulations and the link model of its corner, trains the byte
logic on the model's long-channel front end (the model's boost code, the nominal slicer's offset on
every slicer), and then runs the whole transistor lane on the codes found:

- boost from the model, lvl_trim and lvl_top from the level search at 1.2 V and 25 C of the
  corner's process held at the corner's supply and temperature, as on a die trimmed once;
- vref, trim, dly, skew and slip from training on the model. No code is chosen by the bench.

PRBS7 passes through the RTL encoder and gearbox, the transistor transmitter, the long channel
and the transistor receiver with its strobe path. Decisions are read just before each ck_even
edge and replayed into `rx_deser` with the trained slip, then the decoder and checker. The flag
lane rides in logic with the data lane's latency, and the bench fails if the trained slip frames
the lane off the transmitter's words. The lane runs without mismatch, so its trims are those
that calibration finds for the nominal slicer. Four words let the strobe receiver settle before
five checked words (153 bits after the checker's synchronisation).

The bench compares the smallest sampled margin of the checked symbols on the transistor waveform
with the model's margin for the very same symbols, sampling times and thresholds.

| power at tt | mW |
|---|---|
| data driver | 10.89 |
| receiver (termination, CTLE, refdacs, six slicers) | 2.34 |
| strobe driver | 10.50 |
| strobe receiver and delay line | 1.15 |
| bias | 0.07 |

Energy per data bit is (1.25 x (data driver + receiver + bias) + strobe path) / 2.4 Gb/s, with the
flag lanes' share charged to the data lane. The strobe driver runs at the full data swing, so it
costs as much as the data driver.

The short channel (`make lane-short`) is not run yet, because the block figures hold the strobe
delay of the long channel only.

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

Other targets, each recorded above where it has run:

| target | what it runs |
|---|---|
| `make slicer-cal` | the calibration bench on two samples of tt and slow_cold (`corners/calibration.toml`) |
| `make corners-extra` | the block benches at ff, 1.26 V, 105 C into `build/corners_extra/results.md` |
| `make crossed` | each block's shortest bench at the crossed corners of `corners/crossed.toml` |
| `make channels` | rewrites the two channel ladders and their plot from `model/channel.py` |
| `make spiceinit` | writes `.spiceinit` from `$PDK_ROOT` for decks run by hand |

`make corners-extra` met every row at ff, 1.26 V, 105 C except the strobe spacing after the skew
step (7.1 ps at the trim's range end, no samples). `make crossed` missed four rows, listed in
`signoff/pending`: the skew step at slow_cold, full scale at ff, -40 C with wcs passives, the trim
step there, and the strobe spacing at ff, 1.14 V, 105 C.

## Open items

`signoff/pending` lists every row, block and fault not yet built or met, with its reason. CI ends
with SIGNOFF OPEN while it holds any row.
