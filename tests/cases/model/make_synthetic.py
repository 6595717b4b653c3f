"""Synthetic typical-corner record for the model's tests: channel-model pulses and typed values, no transistor run."""

import argparse
import json
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from nowdq import channel  # noqa: E402
from nowdq.characterise import Characterisation, ClockPoint, Pulse, Sensor, Slicer  # noqa: E402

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
CML_DELAY = 150e-12  # ck_ac, cml_buf and cml_dcc, held by the replica bias
CONVERTER_DELAY = 100e-12
LINE_BASE = 75e-12  # delay line at code 0 plus clkdrv
COARSE_UNIT = 80e-12
FINE_STEP = 5e-12
REPLICA_DELAY = 255e-12
CML_TEMPCO = 0.0005  # per C
CMOS_TEMPCO = 0.0012  # per C
CMOS_SUPPLY = 1.0  # relative delay change per relative supply change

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


def cmos_scale(temp, vdd):
    return (1 + CMOS_TEMPCO * (temp - TEMP)) * (1 - CMOS_SUPPLY * (vdd / VDD - 1))


def clock_point(temp, vdd, coarse, fine):
    cml = CML_DELAY * (1 + CML_TEMPCO * (temp - TEMP))
    cmos = cmos_scale(temp, vdd)
    return ClockPoint(temp=temp, vdd=round(vdd, 4), coarse=coarse, fine=fine,
                      pad_to_cko=cml + CONVERTER_DELAY * cmos,
                      pad_to_sclk=cml + (CONVERTER_DELAY + LINE_BASE + coarse * COARSE_UNIT + fine * FINE_STEP) * cmos,
                      replica=REPLICA_DELAY * cmos)


def sensor(swing, spacing_per_duty, error, comparator_offset, systematic):
    """Sensor records with the DCC linear in its code; error is the duty error at mid-code."""
    duty = [error + DCC_RANGE * (code - 64) / 64 for code in SENSOR_CODES]
    return Sensor(thresholds=[systematic - comparator_offset, systematic + comparator_offset],
                  codes=list(SENSOR_CODES),
                  difference=[2 * d * swing for d in duty],
                  spacing=[spacing_per_duty * d for d in duty])


def synthetic():
    clock = []
    for temp in (-20.0, TEMP, 105.0):
        for vdd in (0.95 * VDD, VDD, 1.05 * VDD):
            for coarse, fine in ((0, 0), (0, 31), (8, 16), (16, 0), (24, 8), (31, 31)):
                clock.append(clock_point(temp, vdd, coarse, fine))
    return Characterisation(
        corner="typical", vdd=VDD, vddq=VDDQ, temp=TEMP, ui=UI,
        read_pulse=pulse(DRAM_PIN_CAPACITANCE, PAD_CAPACITANCE),
        write_pulse=pulse(PAD_CAPACITANCE, DRAM_PIN_CAPACITANCE),
        slicer=Slicer(offset=0.0, noise_rms=1.0e-3, aperture=90e-12, window=10e-12),
        dac=[round(VDDQ * (0.5 + 0.4 * code / 127), 6) for code in range(128)],
        # tx spacing is even minus odd half period, (2 D - 1) T; rx is sclk to sclk_b minus T / 2, (D - 1/2) T
        sensor_tx=sensor(TX_SWING, 2 * PERIOD, 0.004, 0.0025, 0.0005),
        sensor_rx=sensor(RX_SWING, PERIOD, 0.008, -0.0015, 0.0005),
        filter_tau=300e-9,
        clock=clock,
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
