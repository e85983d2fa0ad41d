# =============================================================================
# converter.py    Behavioural model of the Cuyo-Split converter
# =============================================================================

import numpy as np

from .transfer import BITS, CODES

BOLTZMANN = 1.380649e-23
MSB_PLATES = [f"{i}" for i in range(9, 3, -1)] + ["e"]


# -----------------------------------------------------------------------------
# Charge-redistribution model
# -----------------------------------------------------------------------------

class SarModel:
    """Bit-by-bit search on measured plate transfers.

    With a_p,k the transfer from bottom plate k to top_p (a_n,k likewise),
    S = sum of a over the sampled plates (MSB bits and E), the trial bit is kept when

        S_p vinp - S_n vinn + noise > vref (sum b_i (a_p,i + a_n,i) - sum a_n,i - a_n,t) + offset
    """

    def __init__(self, plates, vref=0.9, offset_v=0.0, comparator_noise_v=0.0,
                 ktc_noise_v=0.0, tau_table=None):
        self.vref = vref
        self.offset = offset_v
        self.comparator_noise = comparator_noise_v
        self.ktc_noise = ktc_noise_v
        self.tau_table = tau_table
        self.gain_p = sum(plates[f"bp{name}"] for name in MSB_PLATES)
        self.gain_n = sum(plates[f"bn{name}"] for name in MSB_PLATES)
        self.weights = np.array([plates[f"bp{i}"] + plates[f"bn{i}"] for i in range(BITS)])
        self.zero = sum(plates[f"bn{i}"] for i in range(BITS)) + plates["bnt"]

    # -------------------------------------------------------------------------
    # Sampling: tracking error e = -tau(v) dv/dt, kT/C referred to the input
    # -------------------------------------------------------------------------

    def tau(self, volts):
        if self.tau_table is None:
            return np.zeros_like(volts)
        levels, taus = self.tau_table
        return np.interp(volts, levels, taus)

    def sample(self, vinp, vinn, slope_p=0.0, slope_n=0.0, rng=None):
        vinp = np.asarray(vinp, dtype=float) - self.tau(vinp) * slope_p
        vinn = np.asarray(vinn, dtype=float) - self.tau(vinn) * slope_n
        held = self.gain_p * vinp - self.gain_n * vinn
        if rng is not None and self.ktc_noise > 0:
            held = held + rng.normal(0.0, self.ktc_noise, held.shape) * (self.gain_p + self.gain_n) / 2
        return held

    # -------------------------------------------------------------------------
    # Successive approximation
    # -------------------------------------------------------------------------

    def convert(self, vinp, vinn, slope_p=0.0, slope_n=0.0, rng=None):
        held = np.atleast_1d(self.sample(vinp, vinn, slope_p, slope_n, rng))
        codes = np.zeros(held.shape, dtype=int)
        for bit in range(BITS - 1, -1, -1):
            trial = codes | (1 << bit)
            bits = (trial[:, None] >> np.arange(BITS)) & 1
            level = self.vref * (bits @ self.weights - self.zero) + self.offset
            decision = held
            if rng is not None and self.comparator_noise > 0:
                decision = held + rng.normal(0.0, self.comparator_noise, held.shape)
            codes = np.where(decision > level, trial, codes)
        return codes


def ktc_noise(sampled_farad, kelvin):
    """Differential kT/C noise of both sides, rms volts."""
    return np.sqrt(2 * BOLTZMANN * kelvin / sampled_farad)


# -----------------------------------------------------------------------------
# Coherent sine test
# -----------------------------------------------------------------------------

def sine_codes(model, cycles=101, points=1024, level_dbfs=-1.0, common_mode=0.45,
               sample_rate=4e6, rng=None):
    amplitude = model.vref * 10 ** (level_dbfs / 20)
    phase = 2 * np.pi * cycles * np.arange(points) / points + 0.1
    omega = 2 * np.pi * cycles / points * sample_rate
    differential = amplitude * np.sin(phase)
    slope = amplitude * omega * np.cos(phase)
    return model.convert(common_mode + differential / 2, common_mode - differential / 2,
                         slope / 2, -slope / 2, rng)


def sndr_db(codes, cycles):
    """SNDR of a coherent record: signal bin against every other bin but DC."""
    spectrum = np.abs(np.fft.rfft(np.asarray(codes, dtype=float) - np.mean(codes))) ** 2
    signal = spectrum[cycles]
    spectrum[0] = 0.0
    noise = spectrum.sum() - signal
    if noise <= 0:
        raise ValueError("record has no noise or distortion, so SNDR is unbounded")
    return 10 * np.log10(signal / noise)
