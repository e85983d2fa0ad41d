# =============================================================================
# conftest.py    Shared plate transfers for the measurement tests
# =============================================================================

import pytest

TOTAL_UNITS = 65.0
UNITS       = {"9": 31, "8": 16, "7": 8, "6": 4, "5": 2, "r": 1, "4": 1, "e": 1}
LSB_UNITS   = {"3": 8, "2": 4, "1": 2, "0": 1, "t": 1}


def plates_with(lsb_scale=1.0, bit_scale=None):
    """Ideal plate transfers of the array with r, with the LSB segment scaled.

    bit_scale scales a trial's plates on both sides, keyed by trial name
    (9 to 0 as numbers or strings, and "r").
    """
    scale = {str(name): value for name, value in (bit_scale or {}).items()}
    plates = {}
    for side in "pn":
        for name, units in UNITS.items():
            plates[f"b{side}{name}"] = units / TOTAL_UNITS * scale.get(name, 1.0)
        for name, units in LSB_UNITS.items():
            plates[f"b{side}{name}"] = (units / 16 / TOTAL_UNITS * lsb_scale
                                        * scale.get(name, 1.0))
    return plates


@pytest.fixture
def ideal_plates():
    return plates_with()


def write_plates(path, plates, cross=None):
    """The bench's record: each plate's step seen on top_p and on top_n.

    A plate lifts its own side's top plate by its gain, and the other side's
    by its entry in cross, if any.
    """
    cross = cross or {}
    lines = []
    for name, value in plates.items():
        own, other = value, cross.get(name, 0.0)
        top_p, top_n = (own, other) if name.startswith("bp") else (other, own)
        lines.append(f"{name} {top_p:.9e} {top_n:.9e}\n")
    path.write_text("".join(lines))
    return path
