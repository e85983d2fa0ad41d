# =============================================================================
# converter.py    Behavioural model of the Cuyo-Split converter
# =============================================================================

import numpy as np

from .transfer import CODE_WEIGHTS, HELD_TRIAL, HOLDS_BIT_3, PLATE_NAMES, TRIALS, transitions

BOLTZMANN      = 1.380649e-23
SAMPLED_PLATES = ("9", "8", "7", "6", "5", "r", "4", "e")
TERMS          = ("ktc", "comparator", "mismatch", "tracking", "memory")


# -----------------------------------------------------------------------------
# Charge-redistribution model
# -----------------------------------------------------------------------------

class SarModel:
    """Redundant search on measured plate transfers.

    With a_p,x the transfer from bottom plate x to top_p (a_n,x likewise),
    W_x = a_p,x + a_n,x and S the sum of a over the sampled plates, trial j
    is kept when

        S_p vinp - S_n vinn + noise > vref (sum of W over kept trials + W_j
                                            + W_3 while bit 3 is held - zero)
                                      + offset + dac_error_j

    with zero the sum of a_n over the eleven trial plates and T. The code is
    the sum of the kept trials' code weights. dac_error_v maps a trial's name
    to a level error in volts at the top plates, as a DAC or reference that
    has not settled at that trial's decision would leave.
    """

    def __init__(self, plates, vref=0.9, offset_v=0.0, comparator_noise_v=0.0,
                 ktc_noise_v=0.0, tau_table=None, memory_alpha=0.0, dac_error_v=None):
        missing = [name for name in PLATE_NAMES if name not in plates]
        if missing:
            raise ValueError(f"plate transfers lack {', '.join(missing)}")
        self.plates = dict(plates)
        self.vref = vref
        self.offset = offset_v
        self.comparator_noise = comparator_noise_v
        self.ktc_noise = ktc_noise_v
        self.tau_table = tau_table
        self.tau_sides = side_tables(tau_table)
        self.memory_alpha = memory_alpha
        self.dac_error = trial_errors(dac_error_v)
        self.gain_p = sum(plates[f"bp{name}"] for name in SAMPLED_PLATES)
        self.gain_n = sum(plates[f"bn{name}"] for name in SAMPLED_PLATES)
        self.weights = np.array([plates[f"bp{name}"] + plates[f"bn{name}"] for name in TRIALS])
        self.zero = sum(plates[f"bn{name}"] for name in TRIALS) + plates["bnt"]

    def only(self, terms):
        """The same converter with only the named terms on.

        Without "mismatch" the plates are those of the ideal array at the measured
        sampled gains, so that the transfer is exactly the ideal one.
        """
        unknown = set(terms) - set(TERMS)
        if unknown:
            raise ValueError(f"unknown model terms: {', '.join(sorted(unknown))}")
        plates = self.plates if "mismatch" in terms else ideal_plates(self.gain_p, self.gain_n)
        return SarModel(plates, vref=self.vref,
                        comparator_noise_v=self.comparator_noise if "comparator" in terms else 0.0,
                        ktc_noise_v=self.ktc_noise if "ktc" in terms else 0.0,
                        tau_table=self.tau_table if "tracking" in terms else None,
                        memory_alpha=self.memory_alpha if "memory" in terms else 0.0)

    # -------------------------------------------------------------------------
    # Sampling: tracking error e = -tau(v) dv/dt, kT/C referred to the input
    # -------------------------------------------------------------------------

    def tau(self, volts, side="p"):
        """Input path delay of one side at its own input level, in seconds.

        The whole delay is applied, not only its change with level. A
        constant part only shifts the phase of a tone, but it sets when the
        converter samples against its clock edge.
        """
        if self.tau_sides is None:
            return np.zeros_like(volts)
        levels, taus = self.tau_sides[side]
        return np.interp(volts, levels, taus)

    def memory(self, differential, previous=None):
        """Top-plate reset memory e[n] = alpha (x[n] - x[n-1]), input-referred.

        The inputs are one sample sequence in time order, and previous is the
        input before the first. Without it the record is taken as periodic, as
        a coherent one is.
        """
        differential = np.atleast_1d(np.asarray(differential, dtype=float))
        first = differential[-1] if previous is None else previous
        before = np.concatenate(([first], differential[:-1]))
        return self.memory_alpha * (differential - before)

    def sample(self, vinp, vinn, slope_p=0.0, slope_n=0.0, rng=None, previous=None):
        vinp = np.asarray(vinp, dtype=float)
        vinn = np.asarray(vinn, dtype=float)
        error = self.memory(vinp - vinn, previous) if self.memory_alpha else 0.0
        vinp = vinp - self.tau(vinp, "p") * slope_p + error / 2
        vinn = vinn - self.tau(vinn, "n") * slope_n - error / 2
        held = self.gain_p * vinp - self.gain_n * vinn
        if rng is not None and self.ktc_noise > 0:
            held = held + rng.normal(0.0, self.ktc_noise, held.shape) * (self.gain_p + self.gain_n) / 2
        return held

    # -------------------------------------------------------------------------
    # Successive approximation
    # -------------------------------------------------------------------------

    def convert(self, vinp, vinn, slope_p=0.0, slope_n=0.0, rng=None, previous=None):
        held = np.atleast_1d(self.sample(vinp, vinn, slope_p, slope_n, rng, previous))
        codes = np.zeros(held.shape, dtype=int)
        dac = np.zeros(held.shape)
        raised = np.where(HOLDS_BIT_3, self.weights[HELD_TRIAL], 0.0)
        for trial, weight in enumerate(self.weights):
            level = (self.vref * (dac + weight + raised[trial] - self.zero) + self.offset
                     + self.dac_error[trial])
            decision = held
            if rng is not None and self.comparator_noise > 0:
                decision = held + rng.normal(0.0, self.comparator_noise, held.shape)
            kept = decision > level
            dac = np.where(kept, dac + weight, dac)
            codes = np.where(kept, codes + CODE_WEIGHTS[trial], codes)
        return codes

    def transitions(self):
        """Held level at which each code 1..1023 begins, without noise."""
        levels = transitions(self.weights, self.dac_error / self.vref)
        return self.vref * (levels - self.zero) + self.offset


def side_tables(tau_table):
    """Delay tables {"p": (levels, taus), "n": (levels, taus)} of both sides.

    A single (levels, taus) pair serves both sides alike.
    """
    if tau_table is None:
        return None
    if isinstance(tau_table, dict):
        if set(tau_table) != {"p", "n"}:
            raise ValueError(f"delay tables are keyed {sorted(tau_table)}, not p and n")
        tables = tau_table
    else:
        tables = {"p": tau_table, "n": tau_table}
    checked = {}
    for side, (levels, taus) in tables.items():
        levels = np.asarray(levels, dtype=float)
        taus = np.asarray(taus, dtype=float)
        if levels.shape != taus.shape or levels.size < 2 or np.any(np.diff(levels) <= 0):
            raise ValueError(f"delay table of side {side} needs rising levels, one delay each")
        checked[side] = (levels, taus)
    return checked


def trial_errors(by_trial):
    """Per-trial values in trial order from a {trial name: value} mapping."""
    values = np.zeros(len(TRIALS))
    for name, value in (by_trial or {}).items():
        if name not in TRIALS:
            raise ValueError(f"no trial named '{name}', the trials are {' '.join(TRIALS)}")
        values[TRIALS.index(name)] = value
    return values


def sampled_gain(plates):
    """Mean gain of the sampled plates of both sides onto their top plates."""
    return sum(plates[f"bp{name}"] + plates[f"bn{name}"] for name in SAMPLED_PLATES) / 2


def ideal_plates(gain_p, gain_n):
    """Plate transfers of the ideal array whose sampled plates sum to the gains.

    Bit 9 keeps 31 units and r takes the 32nd, so 64 units are sampled.
    """
    units = {"9": 31, "8": 16, "7": 8, "6": 4, "5": 2, "r": 1, "4": 1, "e": 1,
             "3": 8 / 16, "2": 4 / 16, "1": 2 / 16, "0": 1 / 16, "t": 1 / 16}
    plates = {}
    for side, gain in (("p", gain_p), ("n", gain_n)):
        for name, count in units.items():
            plates[f"b{side}{name}"] = gain / 64 * count
    return plates


def ktc_noise(sampled_farad, kelvin):
    """Differential kT/C noise of both sides, rms volts."""
    return np.sqrt(2 * BOLTZMANN * kelvin / sampled_farad)


def input_ktc_noise(sampled_farad, gain, kelvin):
    """kT/C of both sides referred to the input, rms volts.

    The charge is frozen on the whole top-plate node, C_s / gain with the
    preamp gates and wiring, and the input reaches that node through the
    sampled gain, so the sampled capacitance alone reads sqrt(gain) low.
    """
    if not 0 < gain <= 1:
        raise ValueError(f"sampled gain {gain} is not between 0 and 1")
    return ktc_noise(sampled_farad, kelvin) / np.sqrt(gain)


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


def noise_power(codes, cycles):
    """Mean-square noise and distortion of a coherent record, in LSB squared.

    Every bin but DC and the signal's, with the one-sided bins counted twice
    as Parseval's theorem needs.
    """
    codes = np.asarray(codes, dtype=float)
    points = len(codes)
    spectrum = np.abs(np.fft.rfft(codes)) ** 2
    weights = np.full(spectrum.shape, 2.0)
    weights[0] = 0.0
    weights[cycles] = 0.0
    if points % 2 == 0:
        weights[-1] = 1.0
    return float(weights @ spectrum) / points ** 2


def sfdr_db(codes, cycles):
    """Signal bin against the largest other bin but DC."""
    spectrum = np.abs(np.fft.rfft(np.asarray(codes, dtype=float) - np.mean(codes))) ** 2
    signal = spectrum[cycles]
    spectrum[[0, cycles]] = 0.0
    return 10 * np.log10(signal / spectrum.max())


# -----------------------------------------------------------------------------
# Share of each term in the noise and distortion
# -----------------------------------------------------------------------------

def signed_root(power):
    return float(np.sign(power) * np.sqrt(abs(power)))


def noise_shares(model, cycles, points, lsb_v, seed):
    """Input-referred rms, in volts, of each term over ideal quantization.

    Each term runs alone on ideal plates (mismatch brings the measured ones),
    and its share is the rise of the record's noise power over that of ideal
    quantization. A term below the record's resolution can then come out
    negative, and it is kept with its sign. Every run draws from its own
    stream of the seed. The total is the whole model's noise, quantization
    included.
    """
    variants = {"quantization": model.only(())}
    variants.update((term, model.only((term,))) for term in TERMS)
    variants["total"] = model

    powers = {}
    for stream, (name, variant) in enumerate(variants.items()):
        codes = sine_codes(variant, cycles, points, rng=np.random.default_rng([seed, stream]))
        powers[name] = noise_power(codes, cycles) * lsb_v ** 2

    quantization = powers["quantization"]
    shares = {"quantization": float(np.sqrt(quantization))}
    shares.update((term, signed_root(powers[term] - quantization)) for term in TERMS)
    shares["total"] = float(np.sqrt(powers["total"]))
    return shares
