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
`dqs_rx` are the pin levels above them, included by the benches. The logic is SystemVerilog under
`rtl/`, the Python package `model/` holds the channel generator, the level search and the
measurements, and `channels/` holds the generated board channels.

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads) unless
it says otherwise. Nothing is from an extracted layout yet. The run that made each figure is named.

| figure | tt | slow | fast | slow_cold | limit | source and run |
|---|---|---|---|---|---|---|
| lane PRBS7 errors after the decoder, long channel | 0 of 185 bits | 0 of 185 | 0 of 185 | 0 of 185 | 0 | schematic, bench `lane` in `signoff run` |
| lane symbols compared (before decoding) | 96, 0 errors | 96, 0 | 96, 0 | 96, 0 | | schematic, bench `lane` |
| energy per data bit | 11.6 pJ | 8.8 pJ | 15.1 pJ | 9.0 pJ | at most 32 pJ at tt | schematic, bench `lane` |
| training eye at the CTLE output (smallest of three, PRBS7 coded, transient) | 62.6 mV | 48.5 mV | 71.9 mV | 71.1 mV | | schematic, training run of bench `lane` |
| CTLE boost at code 7 | 8.31 dB | 8.38 dB | 8.24 dB | 7.78 dB | at least 6 dB | schematic, bench `ctle_ac` |
| CTLE boost at code 0 | 0.29 dB | 0.48 dB | 0.18 dB | 0.24 dB | at most 1 dB | schematic, bench `ctle_ac` |
| slicer trim range | 73.3 mV | 59.4 mV | 85.0 mV | 46.7 mV | at least 45 mV | schematic, bench `slicer_trim` |
| full scale at the near-end pad | 329.6 mV | 278.8 mV | 383.9 mV | 297.4 mV | at most 400 mV | schematic, bench `driver_levels` |
| level ratio | 0.947 | 0.935 | 0.939 | 0.949 | at least 0.92 | schematic, bench `driver_levels` |
| channel loss at 600 MHz | 3.00 dB short, 7.00 dB long | | | | 3 and 7 dB | ngspice AC of the ladders, `tests/test_channel.py` |

The lane figures are from the whole `signoff run` on a clean clone. The training eye is measured
on the transient waveform over 40 symbols, not by peak distortion, and is no eye limit. The link model
(peak distortion, voltage and timing budget) and the self-checking logic bench around it are not
built, so the eye height and width rows, model_agreement, logic_failures and logic_cal_fail are
open. The `logic` bench so far runs the exhaustive encoder bench (encoder_cases = 1024) and the
Icarus reset test of prbs7 and tx_gearbox (reset_unknowns = 0). `signoff/pending` lists every open row, block,
bench and fault with its reason.

## The lane

The command bench `lane` carries PRBS7 through the RTL encoder and gearbox, the transistor
transmitter of one slice, the long channel and the transistor receiver of another, with the
strobe path, at the corner it is given. The 300 MHz words and the four quarter-rate clocks enter
through kit buffers with 50 ps edges. Slicer decisions are read at the strobe phases, framed, and
passed through the RTL decoder and PRBS7 checker. The bench prints `bits`, `errors` and
`energy_pj_per_bit` (as 1.25 times the data lane's power plus the strobe path's, over 2.4 Gb/s).

The training logic is not built yet, so the lane finds its own codes at its corner:

- lvl_trim and lvl_top from a DC level search at 1.2 V and 25 C of the corner's process, held
  at the corner's supply and temperature as on a trimmed die (the nominal target is 330 mV, so
  the fast corner stays under 400 mV);
- the CTLE boost code with the largest peak-distortion eye from AC responses of the driver,
  channel and receiver;
- the three refdac codes and the delay and skew codes from a shorter training transient, which
  finds the eye centre at the CTLE output, with the refdac transfer and the delay line's curve
  from their own small simulations;
- the slip from the eye centre's time, so a frame wrong by whole symbols cannot pass;
- slicer trims left at zero, because the lane runs without mismatch.

The lane is 28 words (112 symbols). The first 16 symbols are warm-up, and the checked span is the
longest run of decided symbols after it that starts on a group boundary. A short run proves no
low error rate: it shows that the transistor lane carries the data at that corner, with the bit
count printed (185 bits after the checker's 7-bit synchronisation at every locked corner).

The short channel runs at typical as `make lane-short`: 185 bits with no error, 96 symbols with no
symbol error, 11.6 pJ/bit, boost code 1 (schematic, `signoff sim` of bench `lane` with
LANE_CHANNEL=short).

## Tools

The project needs ngspice, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with
the packages in `requirements.txt`, and `signoff`, the sign-off command installed on the
project's machines. `signoff run signoff/maeslice.toml` runs every bench at the corners of the
locked limits and compares each figure with them. Its last line is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

## Commands

Run the lane at the typical corner on the long channel and print its figures:

    make lane

It ends with the rows that the lane's figures meet. Its exit status is 1 while one of them is still
open (model_agreement, until the link model exists).

Run the tests and the whole sign-off (the command CI runs):

    make test

`make channels` rewrites the two channel ladders and their plot from `model/channel.py`.
