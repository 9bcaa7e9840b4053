import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "qosc.limits.toml"


def corners(path=LIMITS):
    """Locked corners as name: (process, vdd, temperature)."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: (corner["process"], corner["vdd"], corner["temp"]) for corner in table["corner"]}
