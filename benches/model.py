"""model bench: held-switch .ac of the blocks, then the Hartley model"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cerqmix import decks, model, runs, spice  # noqa: E402

BAND_HZ = [9.5e6 + 0.1e6 * step for step in range(11)]
LO_ERRORS_DEG = [1.0, 2.0, 3.0]


def model_deck(env, vdd, code):
    """Held gains of each path over the band, then the LO phase at each quad's gates."""
    control = []
    for path, holds in decks.PATH_HOLDS:
        control += decks.hold(*holds) + [
            f"ac lin {len(BAND_HZ)} {BAND_HZ[0]:.6e} {BAND_HZ[-1]:.6e}",
            "let gain = v(ifp) - v(ifn)",
        ]
        for index in range(len(BAND_HZ)):
            control += [
                f"let point_re = real(gain[{index}])",
                f"let point_im = imag(gain[{index}])",
                f'echo "band_{path}{index}_re = $&point_re"',
                f'echo "band_{path}{index}_im = $&point_im"',
            ]
    control += [decks.release_switches(), decks.lo_phase_control()]
    return runs.held_circuit("model bench", env, vdd, code, control)


def main():
    env, folder, vdd = spice.start("model")
    print(f"mismatch seed: {os.environ.get('SIGNOFF_SEED') or 'none, nominal devices'}")

    chosen = runs.trim_search(env, folder / "trim")
    output = spice.run(model_deck(env, vdd, chosen.code), folder / "model", "model")
    names = [f"band_{path}{index}_{part}" for path in "iq" for index in range(len(BAND_HZ)) for part in ("re", "im")]
    names += [f"lo_{path}_{part}" for path in "iq" for part in ("re", "im")]
    values = spice.figures(output, names)

    def phasor(prefix):
        return complex(values[f"{prefix}_re"], values[f"{prefix}_im"])

    lo_i = math.atan2(phasor("lo_i").imag, phasor("lo_i").real)
    lo_q = math.atan2(phasor("lo_q").imag, phasor("lo_q").real)
    print(f"lo_quadrature_deg = {math.degrees(math.remainder(lo_q - lo_i, 2 * math.pi)):.3f}")

    # rejection across the band
    band = []
    for index, freq in enumerate(BAND_HZ):
        rejection = model.irr_db(phasor(f"band_i{index}"), phasor(f"band_q{index}"), lo_i, lo_q)
        band.append(rejection)
        print(f"IF {freq / 1e6:.1f} MHz: model IRR {rejection:.2f} dB")
    centre = BAND_HZ.index(min(BAND_HZ, key=lambda freq: abs(freq - decks.IF_HZ)))

    # the same against extra LO quadrature error of either sign
    gain_i, gain_q = phasor(f"band_i{centre}"), phasor(f"band_q{centre}")
    for error in LO_ERRORS_DEG:
        worst = min(model.irr_db(gain_i, gain_q, lo_i, lo_q + sign * math.radians(error)) for sign in (-1, 1))
        print(f"irr_lo_error_{error:.0f}deg_db = {worst:.3f}")

    print(f"irr_db = {band[centre]:.3f}")
    print(f"irr_band_db = {min(band):.3f}")


if __name__ == "__main__":
    main()
