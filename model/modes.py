"""Clock, band and bias of the modulator's modes, as the benches' lp and rate parameters select them."""

import os
from dataclasses import dataclass

NORMAL_CLOCK_HZ = 2.048e6
# the settle bench's half period at 2.048 MHz, as its deck writes it
SETTLE_HALF = 244.14e-9


@dataclass(frozen=True)
class Mode:
    name: str
    lp: int          # the bias block's low-power pin
    rate: float      # clock over the normal mode's
    band_hz: float

    @property
    def clock_hz(self):
        return NORMAL_CLOCK_HZ * self.rate

    @property
    def period(self):
        return 1 / self.clock_hz

    @property
    def osr(self):
        return round(self.clock_hz / (2 * self.band_hz))

    @property
    def settle_half(self):
        return SETTLE_HALF / self.rate


NORMAL = Mode("normal", 0, 1, 8e3)
LOW_POWER = Mode("low power", 1, 0.5, 4e3)
HIGH_RESOLUTION = Mode("high resolution", 0, 2, 8e3)
MODES = (NORMAL, LOW_POWER, HIGH_RESOLUTION)


def select(lp, rate):
    for mode in MODES:
        if mode.lp == lp and mode.rate == rate:
            return mode
    raise ValueError(f"no mode has lp = {lp} and rate = {rate}")


def from_environment(environment=None):
    """The mode of a signoff run: rows name it by the lp and rate parameters, the normal mode by neither."""
    environment = os.environ if environment is None else environment
    try:
        return select(float(environment.get("SIGNOFF_LP", "0")), float(environment.get("SIGNOFF_RATE", "1")))
    except ValueError as error:
        raise SystemExit(f"mode: {error}")
