import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIGHT_SPEED = 299792458.0

# REFERENCE
# Ports of 50 ohm, as on a network analyser, so the specification's 6 dB at 1 GHz reads as
# a measured |S21| and not as a figure that depends on the 40 ohm board impedance.
REFERENCE_OHMS = 50.0
FREQUENCY = 1e9  # inductance, capacitance, skin resistance and loss tangent hold here
CORNERS = 10e6 * 10.0 ** np.arange(4)  # skin and dielectric branches, 10 MHz to 10 GHz
# Section delay is held at FREQUENCY. Below it the skin cells' internal inductance and the
# dielectric dispersion lengthen it (12.7 ps at 10 MHz), where no edge content is left.
MAXIMUM_SECTION_DELAY = 6e-12  # a tenth of the 60 ps edge

# BOARD
BOARD_LENGTH = 60e-3
BOARD_OHMS = 40.0
BOARD_PERMITTIVITY = 4.0
BOARD_SECTIONS = 80

# The specification's 6 dB at 1 GHz is several times what 60 mm of FR-4 stripline loses, so
# skin resistance and loss tangent are both far above copper and FR-4. Skin loss takes about
# two thirds at 1 GHz, which holds the ladder within 7 % of 40 ohm from 1 to 10 GHz.
BOARD_RESISTANCE = 0.6  # 100 um by 18 um copper
BOARD_SKIN = 41.0  # ohm at 1 GHz over the whole length
BOARD_LOSS_TANGENT = 0.13

# PACKAGES
PACKAGE_SECTIONS = 3
PACKAGE_RESISTANCE = 0.1
PACKAGE_INDUCTANCE = 1.0e-9
PACKAGE_CAPACITANCE = 0.3e-12
PACKAGE_SKIN = 0.3
PACKAGE_LOSS_TANGENT = 0.02


def _value(name, value, low=0.0, strict=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} must be a number, not {value!r}") from exc
    if not math.isfinite(number) or number < low or (strict and number == low):
        relation = ">" if strict else ">="
        raise ValueError(f"{name} must be finite and {relation} {low}, not {value!r}")
    return number


@dataclass(frozen=True)
class Section:
    """One ladder step: series R, L and skin cells, then shunt C and dielectric branches."""

    resistance: float
    inductance: float
    skin_resistances: tuple
    skin_inductances: tuple
    capacitance: float
    dielectric_resistances: tuple
    dielectric_capacitances: tuple

    def series_impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        impedance = self.resistance + 1j * omega * self.inductance
        for resistance, inductance in zip(self.skin_resistances, self.skin_inductances):
            impedance = impedance + 1j * omega * inductance * resistance / (resistance + 1j * omega * inductance)
        return impedance

    def shunt_admittance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        admittance = 1j * omega * self.capacitance
        for resistance, capacitance in zip(self.dielectric_resistances, self.dielectric_capacitances):
            admittance = admittance + 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
        return admittance

    def delay(self, frequency=FREQUENCY):
        omega = 2 * np.pi * frequency
        inductance = self.series_impedance(frequency).imag / omega
        capacitance = self.shunt_admittance(frequency).imag / omega
        return math.sqrt(inductance * capacitance)

    def abcd(self, frequency):
        impedance = self.series_impedance(frequency)
        admittance = self.shunt_admittance(frequency)
        one = np.ones_like(impedance)
        series = np.array([[one, impedance], [0 * one, one]])
        shunt = np.array([[one, 0 * one], [admittance, one]])
        return np.einsum("ijf,jkf->fik", series, shunt)


@dataclass(frozen=True)
class Segment:
    """A stretch of line split into equal sections, its totals given at FREQUENCY."""

    name: str
    sections: int
    resistance: float  # DC, ohm
    inductance: float  # H
    capacitance: float  # F
    skin: float  # series resistance added by skin effect, ohm
    loss_tangent: float

    def __post_init__(self):
        if not isinstance(self.sections, int) or isinstance(self.sections, bool) or self.sections < 1:
            raise ValueError(f"{self.name}: sections must be a whole number >= 1, not {self.sections!r}")
        for field in ("resistance", "skin", "loss_tangent"):
            object.__setattr__(self, field, _value(f"{self.name} {field}", getattr(self, field)))
        for field in ("inductance", "capacitance"):
            object.__setattr__(self, field, _value(f"{self.name} {field}", getattr(self, field), strict=True))
        self.section()

    def section(self):
        omega = 2 * np.pi * FREQUENCY
        inductance = self.inductance / self.sections
        capacitance = self.capacitance / self.sections

        # Skin cells: parallel R-L with corners at CORNERS and R rising as sqrt(f) from cell
        # to cell, so the series resistance rises as sqrt(f) between the first and last corner.
        shape = np.sqrt(CORNERS / FREQUENCY)
        cell = shape * (1j * FREQUENCY / CORNERS) / (1 + 1j * FREQUENCY / CORNERS)
        skin_resistances = shape * (self.skin / self.sections) / cell.real.sum()
        skin_inductances = skin_resistances / (2 * np.pi * CORNERS)
        internal = (skin_resistances / shape * cell.imag).sum() / omega

        # Dielectric branches: equal series R-C with corners at CORNERS, so G rises as f.
        branch = 1j / (1 + 1j * FREQUENCY / CORNERS)
        conductance = omega * capacitance * self.loss_tangent
        dielectric_capacitances = np.full(len(CORNERS), conductance / (omega * branch.real.sum()))
        with np.errstate(divide="ignore"):
            dielectric_resistances = 1 / (2 * np.pi * CORNERS * dielectric_capacitances)
        dispersive = (dielectric_capacitances * branch.imag).sum()

        if internal >= inductance or dispersive >= capacitance:
            raise ValueError(f"{self.name}: losses too high for its inductance or capacitance")
        keep_skin = skin_resistances > 0
        keep_dielectric = dielectric_capacitances > 0
        return Section(
            resistance=self.resistance / self.sections,
            inductance=inductance - internal,
            skin_resistances=tuple(skin_resistances[keep_skin]),
            skin_inductances=tuple(skin_inductances[keep_skin]),
            capacitance=capacitance - dispersive,
            dielectric_resistances=tuple(dielectric_resistances[keep_dielectric]),
            dielectric_capacitances=tuple(dielectric_capacitances[keep_dielectric]),
        )


def stripline(name, length, ohms, permittivity, sections, resistance, skin, loss_tangent):
    length = _value(f"{name} length", length, strict=True)
    ohms = _value(f"{name} impedance", ohms, strict=True)
    permittivity = _value(f"{name} permittivity", permittivity, low=1.0)
    delay = length * math.sqrt(permittivity) / LIGHT_SPEED
    return Segment(name, sections, resistance, ohms * delay, delay / ohms, skin, loss_tangent)


def package(name):
    return Segment(name, PACKAGE_SECTIONS, PACKAGE_RESISTANCE, PACKAGE_INDUCTANCE, PACKAGE_CAPACITANCE,
                   PACKAGE_SKIN, PACKAGE_LOSS_TANGENT)


def segments():
    board = stripline("board", BOARD_LENGTH, BOARD_OHMS, BOARD_PERMITTIVITY, BOARD_SECTIONS,
                      BOARD_RESISTANCE, BOARD_SKIN, BOARD_LOSS_TANGENT)
    return (package("controller package"), board, package("DRAM package"))


def sections(parts=None):
    ladder = []
    for segment in parts or segments():
        step = segment.section()
        if step.delay() > MAXIMUM_SECTION_DELAY:
            raise ValueError(f"{segment.name}: section delay {step.delay() * 1e12:.2f} ps above "
                             f"{MAXIMUM_SECTION_DELAY * 1e12:.0f} ps")
        ladder.extend([step] * segment.sections)
    return ladder


def delay(parts=None):
    """Flight time at FREQUENCY, the sum of the section delays."""
    return sum(step.delay() for step in sections(parts))


# SPICE
def subcircuit(parts=None):
    ladder = sections(parts)
    lines = ["* generated by nowdq/channel.py, do not edit",
             f"* {len(ladder)} RLGC sections: controller package at a, board, DRAM package at b",
             ".subckt channel a b"]
    for index, step in enumerate(ladder, 1):
        start = "a" if index == 1 else f"n{index - 1}"
        end = "b" if index == len(ladder) else f"n{index}"
        node = f"n{index}_r"
        lines.append(f"r{index} {start} {node} {step.resistance:.6g}")
        cells = len(step.skin_resistances)
        after = f"n{index}_s1" if cells else end
        lines.append(f"l{index} {node} {after} {step.inductance:.6g}")
        for cell, (resistance, inductance) in enumerate(zip(step.skin_resistances, step.skin_inductances), 1):
            left = f"n{index}_s{cell}"
            right = end if cell == cells else f"n{index}_s{cell + 1}"
            lines.append(f"rs{index}_{cell} {left} {right} {resistance:.6g}")
            lines.append(f"ls{index}_{cell} {left} {right} {inductance:.6g}")
        lines.append(f"c{index} {end} 0 {step.capacitance:.6g}")
        for branch, (resistance, capacitance) in enumerate(
                zip(step.dielectric_resistances, step.dielectric_capacitances), 1):
            lines.append(f"rd{index}_{branch} {end} n{index}_d{branch} {resistance:.6g}")
            lines.append(f"cd{index}_{branch} n{index}_d{branch} 0 {capacitance:.6g}")
    lines += [".ends channel", ""]
    return "\n".join(lines)


def write_spice(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subcircuit())
    return path


# SCIKIT-RF
def network(frequency, parts=None):
    import skrf

    frequency = np.asarray(frequency, dtype=float)
    grid = skrf.Frequency.from_f(frequency, unit="hz")
    ladder = sections(parts)
    networks = {}
    for step in ladder:
        if id(step) not in networks:
            s = skrf.network.a2s(step.abcd(frequency), REFERENCE_OHMS)
            networks[id(step)] = skrf.Network(frequency=grid, s=s, z0=REFERENCE_OHMS)
    return skrf.network.cascade_list([networks[id(step)] for step in ladder])


def s21_db(frequency, parts=None):
    return 20 * np.log10(np.abs(network(np.atleast_1d(frequency), parts).s[:, 1, 0]))


def transfer(ladder, source, load):
    """Load voltage over source voltage with source and load impedances (scalars or arrays)."""
    a = ladder.a
    return load / (a[:, 0, 0] * load + a[:, 0, 1] + a[:, 1, 0] * source * load + a[:, 1, 1] * source)


def pulse_response(width=500e-12, edge=60e-12, start=100e-12, amplitude=1.0, source=REFERENCE_OHMS,
                   load=REFERENCE_OHMS, step=1e-12, duration=20e-9, parts=None):
    """Load voltage for a trapezoid source pulse (width at half height, 0-100 % edges).

    source and load are impedances in ohm, or functions of frequency returning them.
    """
    width = _value("width", width, strict=True)
    edge = _value("edge", edge)
    step = _value("step", step, strict=True)
    duration = _value("duration", duration, strict=True)
    if edge > width:
        raise ValueError("edge longer than the pulse")
    count = int(round(duration / step))
    frequency = np.fft.rfftfreq(count, step)
    ladder = network(frequency, parts)
    source = source(frequency) if callable(source) else source
    load = load(frequency) if callable(load) else load

    centre = start + edge / 2 + width / 2
    spectrum = amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge) \
        * np.exp(-2j * np.pi * frequency * centre)
    voltage = np.fft.irfft(transfer(ladder, source, load) * spectrum / step, n=count)
    return np.arange(count) * step, voltage


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the channel subcircuit")
    parser.add_argument("output", nargs="?", default=str(ROOT / "build" / "channel.spice"))
    args = parser.parse_args(argv)
    path = write_spice(args.output)
    print(f"{path}: |S21| at 1 GHz = {s21_db(FREQUENCY)[0]:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
