# =============================================================================
# conftest.py    Shared plate transfers for the measurement tests
# =============================================================================

import pytest

TOTAL_UNITS = 65.0


def plates_with(lsb_scale=1.0, bit_scale=None):
    """Ideal plate transfers of the 6+4 array, with the LSB segment scaled."""
    bit_scale = bit_scale or {}
    plates = {}
    for side in "pn":
        for bit in range(4, 10):
            plates[f"b{side}{bit}"] = 2 ** (bit - 4) / TOTAL_UNITS * bit_scale.get(bit, 1.0)
        for bit in range(4):
            plates[f"b{side}{bit}"] = (2 ** bit / 16 / TOTAL_UNITS * lsb_scale
                                       * bit_scale.get(bit, 1.0))
        plates[f"b{side}e"] = 1 / TOTAL_UNITS
        plates[f"b{side}t"] = 1 / 16 / TOTAL_UNITS * lsb_scale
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
