from functools import lru_cache

import numpy as np

from model.channel import pulse_from_s21
from model.inputs import BOOST_CODES, BlockFigures
from simulation.waveform import UI

PER_UI = 32
STEP = 0.11  # V per level step at the far-end pad


def ctle(freqs, code, dc_top=1.6, pole_hz=1.2e9, second_pole_hz=6e9):
    """Differential CTLE with one zero and two poles; each code lifts 600 MHz by about 1.3 dB."""
    peaking = 10 ** (code * 9 / 7 / 20)
    zero_hz = pole_hz / peaking
    dc_gain = dc_top / peaking
    s = 1j * np.asarray(freqs)
    return dc_gain * (1 + s / zero_hz) / ((1 + s / pole_hz) * (1 + s / second_pole_hz)), dc_gain


@lru_cache(maxsize=None)
def reference_pulse(channel):
    return pulse_from_s21(channel, n_ui=60)[1]


def synthetic_figures(**changes):
    """Block figures built from the reference lines' S21 and a zero-pole CTLE, no simulation."""
    pad_pulse = {}
    for channel in ("short", "long"):
        pad_pulse[channel] = 2 * STEP * reference_pulse(channel)
    freqs = 19.2e9 / 2048 * np.arange(1, 2049)
    responses = {code: ctle(freqs, code)[0] for code in BOOST_CODES}
    dc_gains = {code: ctle(freqs, code)[1] for code in BOOST_CODES}
    levels = STEP * np.array([0.0, 1.02, 2.01, 3.0])
    values = dict(
        corner="tt", temp_c=25.0, vdd=1.2, per_ui=PER_UI,
        pad_pulse=pad_pulse,
        pad_levels={"short": levels, "long": 0.95 * levels},
        ctle_freq=freqs, ctle_response=responses, ctle_dc_gain=dc_gains,
        ctle_offset=4e-3,
        ctle_noise={code: 0.5e-3 + 0.05e-3 * code for code in BOOST_CODES},
        slicer_gm=2e-3, slicer_t_int=40e-12, slicer_offset=1e-3,
        trim_transfer=1.2e-3 * np.arange(64), aperture=90e-12,
        refdac_transfer=3e-3 * (np.arange(128) - 64),
        even_delay=200e-12 + 12e-12 * np.arange(128),
        odd_spacing=UI + 6e-12 * (np.arange(32) - 16) + 10e-12,
    )
    values.update(changes)
    return BlockFigures(**values)
