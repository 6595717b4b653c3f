"""Synthetic typical-corner record for the model's tests: channel-model pulses and typed values, no transistor run."""

import argparse
import json
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from nowdq import channel, model  # noqa: E402
from nowdq.characterise import Aperture, Characterisation, ClockPoint, Pulse, Sensor, Slicer  # noqa: E402

UI = 500e-12
PERIOD = 2 * UI
VDD = 1.2
VDDQ = 1.2
TEMP = 25.0

# DRAM BENCH AND PAD
DRIVER_OHMS = 40.0
TERMINATION_OHMS = 60.0
DRAM_PIN_CAPACITANCE = 250e-15
PAD_CAPACITANCE = 220e-15  # pad_esd plus the slicers' and termination's own
EDGE = 60e-12
STEP = 4e-12
DURATION = 16e-9

# CLOCK PATH
# The CML part is held by the replica bias, so it moves little with temperature and supply;
# the converter and clkdrv after the interpolator are CMOS.
CML_DELAY = 180e-12  # ck_ac, cml_buf, cml_quad, cml_pi and cml_dcc at code 0
CML_REFERENCE = 60e-12  # ck_ac and cml_buf, ahead of the reference converter
CONVERTER_DELAY = 110e-12  # cml2cmos_diff
CLKDRV_DELAY = 140e-12
PI_CODES = 256
PI_INL = 1.5e-12  # peak, one sine period a quadrant
SLICER_APERTURE = 90e-12
DETECTOR_APERTURE = 95e-12
CML_TEMPCO = 0.0005  # per C
CMOS_TEMPCO = 0.0012  # per C
CML_SUPPLY = 0.25  # relative delay change per relative supply change, delay falling as the supply rises
CMOS_SUPPLY = 2.4
CLOCK_CODES = list(range(0, PI_CODES, 32))
CLOCK_TEMPS = (-20.0, TEMP, 105.0)
CLOCK_SUPPLIES = (0.95, 1.0, 1.05)

# SENSORS
TX_SWING = 0.6  # CML pair at the multiplexer
RX_SWING = VDD  # CMOS latch set by sclk and reset by sclk_b
DCC_RANGE = 0.095  # duty at code 0 and 127 about mid-code
SENSOR_CODES = [0, 64, 127]


def shunt(ohms, farads):
    return lambda frequency: ohms / (1 + 2j * np.pi * frequency * ohms * farads)


def pulse(source_capacitance, load_capacitance, vddq=VDDQ):
    """Low bit on an idle-high line, linearised: the driver is a 40 ohm source at vddq or at 0."""
    # The FFT wraps a short run's tail onto its start, so the run is 40 ns for a 16 ns record.
    start = 100e-12
    t, response = channel.pulse_response(width=UI, edge=EDGE, start=start, amplitude=vddq,
                                         source=shunt(DRIVER_OHMS, source_capacitance),
                                         load=shunt(TERMINATION_OHMS, load_capacitance),
                                         step=STEP, duration=40e-9)

    # launch is the middle of the first edge
    keep = t >= start + EDGE / 2
    keep &= t < start + EDGE / 2 + DURATION
    v = vddq - response[keep]
    return Pulse(t0=0.0, dt=STEP, v=[round(float(x), 6) for x in v], idle=vddq)


class ClockPath:
    """Read clock delays at one temperature and supply."""

    def __init__(self, temp, vdd, cml_supply=CML_SUPPLY, cmos_supply=CMOS_SUPPLY):
        relative = vdd / VDD - 1
        self.cml = (1 + CML_TEMPCO * (temp - TEMP)) * (1 - cml_supply * relative)
        self.cmos = (1 + CMOS_TEMPCO * (temp - TEMP)) * (1 - cmos_supply * relative)

    def pad_to_sclk(self, code):
        rotation = code * PERIOD / PI_CODES + PI_INL * np.sin(2 * np.pi * code / 64)
        return CML_DELAY * self.cml + rotation + (CONVERTER_DELAY + CLKDRV_DELAY) * self.cmos

    def pad_to_ref(self):
        return CML_REFERENCE * self.cml + CONVERTER_DELAY * self.cmos

    def replica(self):
        # trimmed to pad_to_ref at 25 C and nominal supply, and all CMOS
        return (CML_REFERENCE + CONVERTER_DELAY) * self.cmos


def seconds(value):
    return round(float(value), 16)


def sensor(swing, spacing_per_duty, error, comparator_offset, systematic):
    """Sensor records with the DCC linear in its code; error is the duty error at mid-code."""
    duty = [error + DCC_RANGE * (code - 64) / 64 for code in SENSOR_CODES]
    return Sensor(thresholds=[systematic - comparator_offset, systematic + comparator_offset],
                  codes=list(SENSOR_CODES),
                  difference=[2 * d * swing for d in duty],
                  spacing=[spacing_per_duty * d for d in duty])


def synthetic(cml_supply=CML_SUPPLY, cmos_supply=CMOS_SUPPLY):
    corner = ClockPath(TEMP, VDD, cml_supply, cmos_supply)
    phase = [seconds(corner.pad_to_sclk(code)) for code in range(PI_CODES)]
    clock, apertures = [], []
    for temp in CLOCK_TEMPS:
        for supply in CLOCK_SUPPLIES:
            vdd = round(supply * VDD, 4)
            path = ClockPath(temp, vdd, cml_supply, cmos_supply)
            for code in CLOCK_CODES:
                clock.append(ClockPoint(temp=temp, vdd=vdd, code=code, pad_to_ref=seconds(path.pad_to_ref()),
                                        pad_to_sclk=seconds(path.pad_to_sclk(code)),
                                        replica=seconds(path.replica())))
            apertures.append(Aperture(temp=temp, vdd=vdd, slicer=seconds(SLICER_APERTURE * path.cmos),
                                      detector=seconds(DETECTOR_APERTURE * path.cmos)))
    read = pulse(DRAM_PIN_CAPACITANCE, PAD_CAPACITANCE)
    return Characterisation(
        corner="typical", vdd=VDD, vddq=VDDQ, temp=TEMP, ui=UI,
        read_pulse=read,
        write_pulse=pulse(PAD_CAPACITANCE, DRAM_PIN_CAPACITANCE),
        slicer=Slicer(offset=0.0, noise_rms=1.0e-3, aperture=SLICER_APERTURE, window=10e-12),
        dac=[round(VDDQ * (0.5 + 0.4 * code / 127), 6) for code in range(128)],
        # tx spacing is even minus odd half period, (2 D - 1) T; rx is sclk to sclk_b minus T / 2, (D - 1/2) T
        sensor_tx=sensor(TX_SWING, 2 * PERIOD, 0.004, 0.0025, 0.0005),
        sensor_rx=sensor(RX_SWING, PERIOD, 0.008, -0.0015, 0.0005),
        filter_tau=300e-9,
        # the clock's edge meets the pad with the data's step crossing, a centred eye
        clock_flight=model.step_crossing(read, UI),
        phase=phase,
        clock=clock,
        apertures=apertures,
        notes={"generated": "by tests/cases/model/make_synthetic.py, synthetic, do not edit"},
    )


def write(record, path):
    """JSON with the notes on the first line, so the file says where it came from."""
    data = asdict(record)
    keys = ["notes"] + [key for key in data if key != "notes"]
    lines = [f"{json.dumps(key)}: {json.dumps(data[key])}" for key in keys]
    Path(path).write_text("{" + ",\n".join(lines) + "}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default=str(HERE / "typical.json"))
    args = parser.parse_args(argv)
    write(synthetic(), args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
