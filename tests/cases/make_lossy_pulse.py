# =============================================================================
# make_lossy_pulse.py    summer-output pulse through a 24 dB channel
# =============================================================================
"""Write lossy_pulse.txt from the AC run of a train bench at GHF 3.

Run from the project root: .venv/bin/python tests/cases/make_lossy_pulse.py RUN
where RUN is the train bench's corner folder (it holds ac/ac_3.txt).
"""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from lairrx import linkmodel, model, waveform  # noqa: E402
from lairrx.decks import DRIVER_EDGE, DRIVER_SWING, UI  # noqa: E402

GHF         = 3
EXTRA_DB    = 8.0            # on top of the channel's 16 dB at 8 GHz
BEFORE_UI   = 8
AFTER_UI    = 56
OUTPUT      = HERE / "lossy_pulse.txt"


def lossy_s21(freq):
    """The channel's S21 with EXTRA_DB more at 8 GHz, split evenly between skin and dielectric loss."""
    nepers = EXTRA_DB / (20 * np.log10(np.e)) / 2
    x = freq / 8e9
    return linkmodel.channel_s21(freq) * np.exp(-nepers * np.sqrt(x) - nepers * x)


def main(run):
    data = waveform.read_wrdata(run / "ac" / f"ac_{GHF}.txt", ["hpad", "hctle", "hsum"])
    response = {"freq": data["frequency"], "pad": data["hpad"], "ctle": data["hctle"], "summer": data["hsum"]}
    freq = np.arange(0.0, linkmodel.GRID_TOP, linkmodel.GRID_STEP)
    loss = 20 * np.log10(abs(lossy_s21(np.array([8e9]))[0]))
    h = linkmodel.chain_response(freq, response, lossy_s21(freq))
    t, p = model.pulse_response(freq, h, UI, linkmodel.SAMPLES_PER_UI, linkmodel.RECORD_UI, DRIVER_EDGE,
                                amplitude=DRIVER_SWING / 2 * 1e3)
    peak = int(np.argmax(p))
    first = peak - BEFORE_UI * linkmodel.SAMPLES_PER_UI
    window = np.arange(first, first + (BEFORE_UI + AFTER_UI) * linkmodel.SAMPLES_PER_UI)
    lines = [f"# make_lossy_pulse.py from the train bench's AC run in {run}",
             f"# GHF {GHF}, GLF 7, SDD21 {loss:.2f} dB at 8 GHz, summer output, mV against ps",
             f"# {linkmodel.SAMPLES_PER_UI} samples a UI, {BEFORE_UI} UI before the peak and {AFTER_UI} after"]
    lines += [f"{t[index] * 1e12:.4f} {p[index]:.5f}" for index in window]
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"{OUTPUT.name}: {window.size} samples, peak {p[peak]:.2f} mV at {t[peak] * 1e12:.1f} ps, "
          f"{loss:.2f} dB at 8 GHz")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip().splitlines()[-2])
    main(Path(sys.argv[1]))
