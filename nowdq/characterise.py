"""Block characterisation at one corner on transistors, the model's only source of parameters."""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np


# RECORDS
@dataclass
class Pulse:
    """Response at a node to one isolated bit against an idle background, on a uniform grid.

    POD idles high, so the bit is a single low UI. The bit's nominal launch (its first edge at
    the driving source) is at time 0; v[k] is the node voltage at t0 + k * dt.
    """
    t0: float
    dt: float
    v: list
    idle: float  # node voltage with the line idle (driver off), V

    def samples(self):
        return self.t0 + self.dt * np.arange(len(self.v)), np.asarray(self.v, dtype=float)


@dataclass
class Slicer:
    offset: float  # input-referred offset at nominal, V (zero without mismatch)
    noise_rms: float  # input-referred noise from .noise, V rms
    aperture: float  # decision instant after the clock's 50 % crossing, s
    window: float  # setup plus hold window, s


@dataclass
class Sensor:
    """Duty sensor of one side: DC difference a - b at which the decision flips, per swap state."""
    thresholds: list  # [chop 0, chop 1], V, both in a - b terms
    codes: list  # DCC codes at which the pair's DC difference was taken
    difference: list  # DC difference of the sensed pair at those codes, V
    spacing: list  # edge spacing error at those codes (tx: even minus odd half period; rx: sclk to sclk_b minus T/2), s


@dataclass
class ClockPoint:
    """Read clock path at one temperature, supply and code pair."""
    temp: float
    vdd: float
    coarse: int
    fine: int
    pad_to_cko: float  # forwarded clock at the pad to the converter output, s
    pad_to_sclk: float  # forwarded clock at the pad to sclk, s
    replica: float  # sclk to the replica output, s


@dataclass
class Characterisation:
    corner: str
    vdd: float
    vddq: float
    temp: float
    ui: float
    read_pulse: Pulse  # at the slicer input (pad), DRAM bench driving through the channel
    write_pulse: Pulse  # at the DRAM pin, controller driving
    slicer: Slicer
    dac: list  # reference DAC output per code, V
    sensor_tx: Sensor
    sensor_rx: Sensor
    filter_tau: float  # duty sensor low-pass time constant, s
    clock: list = field(default_factory=list)  # ClockPoint records
    notes: dict = field(default_factory=dict)  # what was run, CPU seconds, settling found

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def from_json(cls, path):
        data = json.loads(Path(path).read_text())
        data["read_pulse"] = Pulse(**data["read_pulse"])
        data["write_pulse"] = Pulse(**data["write_pulse"])
        data["slicer"] = Slicer(**data["slicer"])
        data["sensor_tx"] = Sensor(**data["sensor_tx"])
        data["sensor_rx"] = Sensor(**data["sensor_rx"])
        data["clock"] = [ClockPoint(**point) for point in data["clock"]]
        return cls(**data)
