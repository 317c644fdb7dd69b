from dataclasses import dataclass

import numpy as np

UI = 1 / 1.2e9
CHANNELS = ("short", "long")
BOOST_CODES = range(8)
REFDAC_CODES = 128
TRIM_MAGNITUDES = 64
DELAY_CODES = 128
SKEW_CODES = 32


@dataclass(frozen=True)
class BlockFigures:
    """What the block simulations of one corner hand to the link model.

    Times are in seconds and voltages in volts. Every pulse starts at the controller clock edge
    that launches its symbol and is sampled `per_ui` times a UI.
    """

    corner: str
    temp_c: float
    vdd: float
    per_ui: int

    # TRANSMITTER AND CHANNEL
    pad_pulse: dict        # channel -> far-end pad response to one level step held one UI, at least 55 UI
    pad_levels: dict       # channel -> four settled far-end pad levels, symbol 0 to 3

    # CTLE
    ctle_freq: np.ndarray  # uniform AC grid starting at one step, Hz
    ctle_response: dict    # boost code -> complex differential gain (outp - outn) / v(pad) on ctle_freq
    ctle_dc_gain: dict     # boost code -> differential gain at DC, from an operating point
    ctle_offset: float     # differential output with the pad at the middle of levels 0 and 3
    ctle_noise: dict       # boost code -> rms differential output noise within the slicer's bandwidth

    # SLICER
    slicer_gm: float       # input pair transconductance during integration, S
    slicer_t_int: float    # integration time, s
    slicer_offset: float   # input-referred offset of the nominal slicer at trim code 0
    trim_transfer: np.ndarray  # input-referred shift at trim magnitude 0..63, sign bit clear
    aperture: float        # clock's mid crossing to the last input step that still moves the decision, s

    # THRESHOLDS AND TIMING
    refdac_transfer: np.ndarray  # refp - refn at codes 0..127
    even_delay: np.ndarray       # launching edge of a rising strobe transition to its ck_even edge, dly 0..127
    odd_spacing: np.ndarray      # ck_even edge to the next ck_odd edge, skew 0..31

    def __post_init__(self):
        problems = []
        for channel in CHANNELS:
            pulse = np.asarray(self.pad_pulse.get(channel, []), dtype=float)
            if pulse.ndim != 1 or len(pulse) < 55 * self.per_ui:
                problems.append(f"{channel} pad pulse is shorter than 55 UI")
            if len(self.pad_levels.get(channel, [])) != 4:
                problems.append(f"{channel} channel needs four pad levels")
        if set(self.ctle_response) != set(BOOST_CODES) or set(self.ctle_dc_gain) != set(BOOST_CODES):
            problems.append("the CTLE needs a response and a DC gain at every boost code")
        for name, array, count in (("refdac_transfer", self.refdac_transfer, REFDAC_CODES),
                                   ("trim_transfer", self.trim_transfer, TRIM_MAGNITUDES),
                                   ("even_delay", self.even_delay, DELAY_CODES),
                                   ("odd_spacing", self.odd_spacing, SKEW_CODES)):
            if len(array) != count:
                problems.append(f"{name} has {len(array)} entries, not {count}")
        values = [self.ctle_offset, self.slicer_gm, self.slicer_t_int, self.slicer_offset,
                  *self.ctle_noise.values(), *np.ravel(self.refdac_transfer), *np.ravel(self.even_delay)]
        if not np.all(np.isfinite(values)):
            problems.append("a block figure is not finite")
        if not (isinstance(self.aperture, float) and np.isfinite(self.aperture) and 0 <= self.aperture < UI):
            problems.append(f"the slicer's aperture {self.aperture!r} s lies outside 0 to one UI")
        if problems:
            raise ValueError("; ".join(problems))
