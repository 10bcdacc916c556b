"""Block parameters of one corner, as the benches measure them and the model reads them."""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

F_REF = 50e6
BANDS = 16
FTW_MAX = 511
TAPS = 32
N_RANGE = range(8, 17)


@dataclass
class BlockParams:
    corner: str
    vdd: float
    temp: float

    # dco: both fine-word ends of every band, and fine curves of some bands
    band_low_hz: list
    band_high_hz: list
    fine_points: dict = field(default_factory=dict)   # band -> [(ftw, hz), ...]
    supply_hz_per_v: float = 0.0

    # divider: dco rising edge to div_out rising edge, by modulus
    divider_delay_s: dict = field(default_factory=dict)   # n -> seconds

    # dtc: div_out rising edge to divdel rising edge, by code
    dtc_delay_s: list = field(default_factory=list)

    # retime cell, times against the rising edge of clk_b (the falling dco edge)
    setup_s: float = 0.0          # divdel must lead clk_b by this to be taken
    clock_to_fb_s: float = 0.0    # clk_b rising to fb rising
    window_s: float = 0.0         # din reads 1 while clk_b rises within this after the setup point
    h1_offset_s: float = 0.0

    # tdc: phase (fb less ref, seconds) at which the ones count rises past 0..15
    tdc_thresholds_s: list = field(default_factory=list)

    # noise, for the jitter estimate
    noise: dict = field(default_factory=dict)

    def __post_init__(self):
        self.fine_points = {int(band): [tuple(point) for point in points]
                            for band, points in self.fine_points.items()}
        self.divider_delay_s = {int(n): delay for n, delay in self.divider_delay_s.items()}

    def check(self):
        """Raise ValueError unless every field the loop model needs is present and sane."""
        if len(self.band_low_hz) != BANDS or len(self.band_high_hz) != BANDS:
            raise ValueError(f"{BANDS} band ends needed")
        for band, (low, high) in enumerate(zip(self.band_low_hz, self.band_high_hz)):
            if not 0 < low < high:
                raise ValueError(f"band {band}: {low} to {high} Hz is not increasing")
        missing = [n for n in N_RANGE if n not in self.divider_delay_s]
        if missing:
            raise ValueError(f"divider delay missing for N = {missing}")
        if len(self.dtc_delay_s) != TAPS or any(b <= a for a, b in zip(self.dtc_delay_s, self.dtc_delay_s[1:])):
            raise ValueError(f"{TAPS} increasing DTC delays needed")
        if len(self.tdc_thresholds_s) != 16 or any(b <= a for a, b in zip(self.tdc_thresholds_s, self.tdc_thresholds_s[1:])):
            raise ValueError("16 increasing TDC thresholds needed")
        if not (self.clock_to_fb_s > 0 and self.window_s > 0):
            raise ValueError("retime clock-to-fb delay and window must be positive")
        return self

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text())).check()
