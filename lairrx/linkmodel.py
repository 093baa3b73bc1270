# =============================================================================
# linkmodel.py    pulse responses and cursors of the link at one corner
# =============================================================================
import sys

import numpy as np

from lairrx import model
from lairrx.decks import DRIVER_EDGE, DRIVER_SWING, UI
from lairrx.spice import ROOT

NOISE_RMS_MV   = 1.5
RJ_RMS_PS      = 0.5
BER            = 1e-12
GRID_STEP      = 10e6
GRID_TOP       = 80e9
SAMPLES_PER_UI = 32
RECORD_UI      = 1024
PRE            = 2
POST           = 40
PHASE_STEP     = 1e-12


def channel_s21(freq):
    """SDD21 of the channel model, on any grid."""
    sys.path.insert(0, str(ROOT / "channel"))
    import channel as channel_model

    return channel_model.s21(freq)


def chain_response(freq, response, channel_s21):
    """Channel, pad, CTLE and summer on one uniform grid."""
    chain = response["pad"] * response["ctle"] * response["summer"]
    magnitude = np.interp(freq, response["freq"], np.abs(chain), left=np.abs(chain[0]), right=0.0)
    phase = np.interp(freq, response["freq"], np.unwrap(np.angle(chain)))
    return channel_s21 * magnitude * np.exp(1j * phase)


def code_pulse(freq, response, s21, h1_dac_mv, dlev_dac_mv, settled_frac):
    """Pulse response at the summer output for one code, its sampling phase and cursors (mV)."""
    h = chain_response(freq, response, s21)
    t, p = model.pulse_response(freq, h, UI, SAMPLES_PER_UI, RECORD_UI, DRIVER_EDGE,
                                amplitude=DRIVER_SWING / 2 * 1e3)
    choice = model.eye_phase(t, p, UI, h1_dac_mv, dlev_dac_mv, settled_frac, PRE, POST,
                             step_s=PHASE_STEP, noise_rms_mv=NOISE_RMS_MV, rj_rms_ps=RJ_RMS_PS, ber=BER)
    phase = choice["phase"]
    taps, main = model.cursors(t, p, UI, phase, PRE, POST)
    if taps[main] <= 0.5 * np.abs(p).max():
        raise ValueError(f"main cursor {taps[main]:.3g} mV is not the pulse's positive peak "
                         f"({p.min():.3g} to {p.max():.3g} mV)")
    # the slope keeps the model's usual 20 post-cursors, the table carries 40
    return {"t": t, "p": p, "phase": phase, "cursors": taps, "main": main,
            "slope": model.jitter_slope(t, p, UI, phase),
            "phase_opening_mv": choice["opening_mv"], "closed": choice["closed"],
            "phase_h1": choice["h1"], "phase_dlev": choice["dlev"],
            "scan_phases": choice["phases"], "scan_openings_mv": choice["openings_mv"],
            "peak_distortion_phase": model.peak_distortion_phase(t, p, UI)}


def code_pulses(responses, h1_dac_mv, dlev_dac_mv, settled_frac, s21=None):
    """code_pulse for every code measured, on one grid, through the channel model unless s21 is given."""
    if not responses:
        raise ValueError("no measured response to build the model from")
    freq = np.arange(0.0, GRID_TOP, GRID_STEP)
    channel = (s21 or channel_s21)(freq)
    return {code: code_pulse(freq, response, channel, h1_dac_mv, dlev_dac_mv, settled_frac)
            for code, response in responses.items()}


def at_phase(pulse, phase_s):
    """Cursors and jitter slope of one code's pulse at another sampling phase."""
    taps, main = model.cursors(pulse["t"], pulse["p"], UI, phase_s, PRE, POST)
    return {**pulse, "phase": phase_s, "cursors": taps, "main": main,
            "slope": model.jitter_slope(pulse["t"], pulse["p"], UI, phase_s)}


def opening(candidate, h1_mv, settled_frac):
    """Statistical opening at the BER for one code's cursors and an h1 DAC level."""
    return model.statistical_opening(candidate["cursors"], candidate["main"], h1_mv, settled_frac,
                                     noise_rms_mv=NOISE_RMS_MV, rj_rms_ps=RJ_RMS_PS, ber=BER,
                                     slope_mv_per_ps=candidate["slope"])


def build_model(responses, h1_mv_per_code, dlev_mv_per_code, settled_frac):
    """Candidates by code and the model's own choice of codes (first cut, no logic)."""
    candidates = code_pulses(responses, h1_mv_per_code, dlev_mv_per_code, settled_frac)
    cursors_by_code = {code: c["cursors"] for code, c in candidates.items()}
    slopes = {code: c["slope"] for code, c in candidates.items()}
    main = next(iter(candidates.values()))["main"]
    choice = model.choose_codes(cursors_by_code, main, h1_mv_per_code, dlev_mv_per_code,
                                settled_frac, slopes_mv_per_ps=slopes,
                                noise_rms_mv=NOISE_RMS_MV, rj_rms_ps=RJ_RMS_PS, ber=BER)
    return candidates, choice
