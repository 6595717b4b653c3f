import json
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import Timer

from nowdq import model, training
from nowdq.training import CTRL, STEPS, Bench, make_plant

RECORDS = Path(__file__).resolve().parents[1] / "cases"
SENSOR_OFFSET = 0.045  # V
DCC_TOLERANCE = 2  # codes from the model's mean of the two trip codes
RESIDUAL_PS = 10.0  # duty left at the code found, 0.02 UI of receive spacing
NOTES = "cases.jsonl"


# RECORDS AND NOTES
def record(corner):
    path = RECORDS / f"char_{corner}.json"
    return model.load(path), path.name


def note(dut, case, **facts):
    dut._log.info(f"{case}: {facts}")
    with open(NOTES, "a") as out:
        out.write(json.dumps({"case": case, **facts}) + "\n")


# COMMON STEPS
async def bring_up(dut, char, *, half=False, word_phase=0, prbs=0, stuck_dq=None, stuck_detector=None,
                   plant=None, **plant_options):
    plant = plant or make_plant(char, half=half, **plant_options)
    bench = Bench(dut, plant, half=half, prbs=prbs, word_phase=word_phase, stuck_dq=stuck_dq,
                  stuck_detector=stuck_detector)
    await bench.start()
    status, elapsed = await bench.train()
    return bench, status, elapsed


def expected_dcc(plant, side):
    """Mean of the plant's two trip codes, the code that the loop must apply."""
    sensor = getattr(plant.char, f"sensor_{side}")
    return model.dcc_code(sensor, plant.extra[side], plant.offset[side])


def residual_ps(plant, side, code):
    """Edge spacing left at a code against the pair's null, which the comparator offset must not move.

    A DCC transfer that is not linear in its code leaves the mean of the two trip codes off the
    null by part of the dead band, so this is checked in ps and not in codes.
    """
    sensor = getattr(plant.char, f"sensor_{side}")
    codes = np.linspace(0, 127, 12701)
    difference = model.sensor_difference(sensor, codes) + plant.extra[side]
    null = codes[np.argmin(abs(difference - np.mean(sensor.thresholds)))]
    spacing = model.sensor_spacing(sensor, np.array([code, null]))
    return float(spacing[0] - spacing[1]) * 1e12


def circular(first, second):
    """Codes between two interpolator codes, either way round the turn."""
    return min((first - second) % 256, (second - first) % 256)


def transitions(plant):
    """Codes at which the detector's decision differs from the code below, with the decision below."""
    states = [plant.detector(code) for code in range(256)]
    return {code: states[code - 1] for code in range(256) if states[code] != states[code - 1]}


def place_transition(plant, code, below):
    """Set the plant's phase shift so that a transition from decision below sits at code.

    The detector reads the delay at a code plus the shift, so a shift of phase[t] - phase[code]
    moves the transition at t to code.
    """
    plant.phase_shift = 0.0
    found = [t for t, state in transitions(plant).items() if state == below]
    assert found, f"premise: no transition from {below} at zero shift"
    phase = plant.char.phase
    plant.phase_shift = phase[found[0]] - phase[code]
    placed = transitions(plant)
    assert placed.get(code) == below, f"premise: transitions {placed} after the shift, {code} wanted"
    return plant.phase_shift


def nearest_transition(plant, code, below):
    """The transition from decision below that lies nearest to code."""
    found = [t for t, state in transitions(plant).items() if state == below]
    assert found, f"no transition from {below}"
    return min(found, key=lambda t: circular(t, code))


def assert_trained(bench, status, label):
    assert status["ready"], f"{label}: not ready, failed step {STEPS.get(status['failed_step'])}, {status}"
    codes = bench.codes
    for side in ("tx", "rx"):
        found, wanted = codes[f"dcc_{side}"], expected_dcc(bench.plant, side)
        assert abs(found - wanted) <= DCC_TOLERANCE, \
            f"{label}: dcc_{side} {found}, the sensor's mean trip code is {wanted}"
        residual = residual_ps(bench.plant, side, found)
        assert abs(residual) <= RESIDUAL_PS, f"{label}: {residual:.1f} ps of {side} duty left at code {found}"

    # acquisition stops on the first code past a detector transition
    code = codes["pi"]
    below, at = bench.plant.detector((code - 1) % 256), bench.plant.detector(code)
    assert below != at, f"{label}: interpolator code {code} is not just past a detector transition"


async def assert_clean_end(bench, label):
    """The logic's own read checker from ready on, on the PRBS handed over at the end of training."""
    lock, errors = await bench.checker_after_ready()
    assert lock and errors == 0, f"{label}: read checker after ready: lock {lock}, {errors} errors"
    return lock, errors


async def assert_reads(bench, label, count=64):
    """PRBS15 after ready: no bit errors, word aligned, checker locked and counting none.

    PRBS15 because PRBS7 repeats every 127 bits, so that any word rotation of it matches
    the stream sent somewhere within a few hundred bits.
    """
    training_prbs = bench.prbs
    bench.prbs = 1
    await bench.write(CTRL, bench.control(pattern=1))
    await Timer(2, "us")
    await bench.write(CTRL, bench.control(pattern=1, clear_errors=1))
    errors, aligned, offset = await bench.check_read(count)
    status = await bench.status()
    bench.prbs = training_prbs
    await bench.write(CTRL, bench.control())
    assert errors == 0, f"{label}: {errors} bit errors in {16 * count} bits read"
    assert aligned, f"{label}: read words rotated by {offset % 16} bits"
    assert status["prbs_lock"] and status["errors"] == 0, f"{label}: checker {status}"
    assert int(bench.dut.rd_starved.value) == 0, f"{label}: receive buffer ran dry"
    return 16 * count


async def assert_never_ready(bench, label, wait_us=20):
    await Timer(wait_us, "us")
    status = await bench.status()
    assert not status["ready"] and not status["busy"], f"{label}: {status} after the failure"
    return status


# TRAINING AT EACH CORNER
async def corner_case(dut, corner, word_phase):
    char, name = record(corner)
    bench, status, elapsed = await bring_up(dut, char, word_phase=word_phase)
    assert_trained(bench, status, corner)
    lock, errors = await assert_clean_end(bench, corner)
    bits = await assert_reads(bench, corner)
    note(dut, f"training_{corner}", record=name, training_us=round(elapsed, 1), bits_checked=bits,
         codes=bench.codes, prbs_lock=lock, read_errors=errors)


@cocotb.test()
async def training_typical(dut):
    await corner_case(dut, "typical", 3)


@cocotb.test()
async def training_slow(dut):
    await corner_case(dut, "slow", 9)


@cocotb.test()
async def training_fast(dut):
    await corner_case(dut, "fast", 14)


# SENSOR OFFSETS
async def offset_case(dut, offset):
    char, name = record("typical")
    bench, status, elapsed = await bring_up(dut, char, word_phase=7, sensor_offset_tx=offset,
                                            sensor_offset_rx=offset)
    assert_trained(bench, status, f"offset {offset * 1e3:+.0f} mV")
    await assert_clean_end(bench, f"offset {offset * 1e3:+.0f} mV")
    await assert_reads(bench, f"offset {offset * 1e3:+.0f} mV")
    residual = {side: round(residual_ps(bench.plant, side, bench.codes[f"dcc_{side}"]), 1) for side in ("tx", "rx")}
    note(dut, f"sensor_offset_{offset * 1e3:+.0f}mV", record=name, training_us=round(elapsed, 1), codes=bench.codes,
         residual_ps=residual)


@cocotb.test()
async def sensor_offset_plus(dut):
    await offset_case(dut, SENSOR_OFFSET)


@cocotb.test()
async def sensor_offset_minus(dut):
    await offset_case(dut, -SENSOR_OFFSET)


# CALIBRATION THAT CANNOT SUCCEED
@cocotb.test()
async def duty_beyond_range(dut):
    char, name = record("typical")
    bench, status, elapsed = await bring_up(dut, char, duty_tx=0.15)
    assert STEPS[status["failed_step"]] == "transmit duty", f"failed step {STEPS.get(status['failed_step'])}"
    await assert_never_ready(bench, "duty beyond range")
    note(dut, "duty_beyond_range", record=name, failed_step=STEPS[status["failed_step"]], at_us=round(elapsed, 1))


@cocotb.test()
async def forwarded_clock_stuck(dut):
    char, name = record("typical")
    bench, status, elapsed = await bring_up(dut, char, clock_stuck=True)
    assert STEPS[status["failed_step"]] == "phase lock", f"failed step {STEPS.get(status['failed_step'])}"
    await assert_never_ready(bench, "stuck clock")
    note(dut, "forwarded_clock_stuck", record=name, failed_step=STEPS[status["failed_step"]], at_us=round(elapsed, 1))


async def stuck_dq_case(dut, level):
    char, name = record("typical")
    bench, status, elapsed = await bring_up(dut, char, stuck_dq=level)
    assert STEPS[status["failed_step"]] == "reference even", f"failed step {STEPS.get(status['failed_step'])}"
    await bench.write(CTRL, bench.control(pattern=1, clear_errors=1))
    final = await assert_never_ready(bench, f"DQ stuck at {level}")
    assert not final["prbs_lock"], f"PRBS lock on a DQ stuck at {level}"
    note(dut, f"dq_stuck_{'high' if level else 'low'}", record=name, failed_step=STEPS[status["failed_step"]],
         at_us=round(elapsed, 1))


@cocotb.test()
async def dq_stuck_low(dut):
    await stuck_dq_case(dut, 0)


@cocotb.test()
async def dq_stuck_high(dut):
    await stuck_dq_case(dut, 1)


@cocotb.test()
async def trip_code_at_rail(dut):
    """Input duty inside the DCC range, but the offset puts one swap state's trip code past a rail."""
    char, name = record("typical")
    duty = 0.055
    sensor = char.sensor_tx
    error = model.duty_difference(char, "tx", duty)
    plain = model.trip_codes(sensor, error)
    assert all(0 < code < 127 for code in plain), f"premise: trip codes {plain} without the offset"
    try:
        shifted = model.trip_codes(sensor, error, SENSOR_OFFSET)
    except ValueError:
        shifted = None
    assert shifted is None or min(shifted) == 0 or max(shifted) == 127, f"premise: trip codes {shifted}"

    bench, status, elapsed = await bring_up(dut, char, duty_tx=duty, sensor_offset_tx=SENSOR_OFFSET)
    assert STEPS[status["failed_step"]] == "transmit duty", f"failed step {STEPS.get(status['failed_step'])}"
    await assert_never_ready(bench, "trip code at a rail")
    note(dut, "trip_code_at_rail", record=name, trips_without_offset=plain, at_us=round(elapsed, 1))


# WORD ALIGNMENT
async def rotation_case(dut, rotation):
    char, name = record("typical")
    bench, status, elapsed = await bring_up(dut, char, word_phase=rotation)
    assert_trained(bench, status, f"rotation {rotation}")
    word_shift = (await bench.found_codes()).word_shift
    bits = await assert_reads(bench, f"rotation {rotation}", count=128)
    note(dut, f"word_rotation_{rotation}", record=name, word_shift=word_shift, bits_checked=bits,
         training_us=round(elapsed, 1))


@cocotb.test()
async def word_rotation_0(dut):
    await rotation_case(dut, 0)


@cocotb.test()
async def word_rotation_5(dut):
    await rotation_case(dut, 5)


@cocotb.test()
async def word_rotation_11(dut):
    await rotation_case(dut, 11)


# IDLE GAPS
async def gaps(bench, count, length_ns, spacing_ns):
    windows = []
    for _ in range(count):
        windows.append(await bench.idle_gap(length_ns))
        await Timer(spacing_ns, "ns")
    return windows


@cocotb.test()
async def idle_gaps_short(dut):
    char, name = record("typical")
    bench, status, _ = await bring_up(dut, char, word_phase=2)
    assert_trained(bench, status, "short gaps")
    before = dict(bench.codes)
    reads = {side: len(bench.reads[side]) for side in ("tx", "rx")}
    length = round(3 * char.filter_tau * 1e9)
    await gaps(bench, 8, length, 2000)
    for side in ("tx", "rx"):
        assert len(bench.reads[side]) == reads[side], f"{side} sensor read in a gap shorter than 5 tau"
        assert bench.codes[f"dcc_{side}"] == before[f"dcc_{side}"], f"dcc_{side} moved without a read"
    moved = circular(bench.codes["pi"], before["pi"])
    assert moved <= 1, f"interpolator code moved by {moved} in short gaps"
    note(dut, "idle_gaps_short", record=name, gaps=8, gap_ns=length)


@cocotb.test()
async def idle_gaps_long(dut):
    char, name = record("typical")
    bench, status, _ = await bring_up(dut, char, word_phase=12)
    assert_trained(bench, status, "long gaps")
    before = dict(bench.codes)
    reads = {side: len(bench.reads[side]) for side in ("tx", "rx")}

    # duty drift of 0.5 % on each side, which the trip codes must follow
    for side in ("tx", "rx"):
        bench.plant.extra[side] += model.duty_difference(bench.plant.char, side, 0.005)
    target = {side: expected_dcc(bench.plant, side) for side in ("tx", "rx")}
    length = round(8 * char.filter_tau * 1e9)
    windows = await gaps(bench, 24, length, 1000)

    for side in ("tx", "rx"):
        times = bench.reads[side][reads[side]:]
        per_gap = [sum(begin <= time <= end for time in times) for begin, end in windows]
        assert per_gap == [1] * len(windows), f"{side} reads a gap: {per_gap}"
        assert len(times) == len(windows), f"{side}: {len(times) - len(windows)} reads outside the gaps"
        found = bench.codes[f"dcc_{side}"]
        assert abs(found - target[side]) <= DCC_TOLERANCE, \
            f"dcc_{side} {found} after the drift, {target[side]} wanted (was {before[f'dcc_{side}']})"
    await assert_reads(bench, "long gaps")
    note(dut, "idle_gaps_long", record=name, gaps=len(windows), gap_ns=length,
         before={side: before[f"dcc_{side}"] for side in ("tx", "rx")},
         after={side: bench.codes[f"dcc_{side}"] for side in ("tx", "rx")}, target=target)


# PHASE LOOP
async def drift(bench, start, step, count, length_ns=200, spacing_ns=200):
    """Grow the plant's phase shift by step before each of count short idle gaps."""
    for index in range(count):
        bench.set_phase_shift(start + step * (index + 1))
        await bench.idle_gap(length_ns)
        await Timer(spacing_ns, "ns")


def wrapped(trace, column):
    """True when the code in a trace column ever steps between 0 and 255."""
    codes = [row[column] for row in trace]
    return any({first, second} == {0, 255} for first, second in zip(codes, codes[1:]))


@cocotb.test()
async def tracking_wrap(dut):
    """A drift carries the lock from code 12 down through 0 to the 240s while idle gaps run."""
    char, name = record("typical")
    plant = make_plant(char)
    start = place_transition(plant, 12, False)
    bench, status, elapsed = await bring_up(dut, char, plant=plant, word_phase=4)
    assert_trained(bench, status, "tracking wrap")
    await assert_clean_end(bench, "tracking wrap")
    locked = bench.codes["pi"]

    # 1 ps a gap, a quarter of a code, so that tracking keeps up
    await drift(bench, start, 1e-12, 90)
    await drift(bench, start + 90e-12, 0.0, 8)
    status = await bench.status()
    target = nearest_transition(bench.plant, bench.codes["pi"], False)
    column = 1 + training.CODE_OUTPUTS.index("pi")
    assert wrapped(bench.trace, column), f"the code never stepped between 255 and 0 (from {locked} to {bench.codes['pi']})"
    assert 200 < bench.codes["pi"] < 256, f"code {bench.codes['pi']} after the drift"
    assert circular(bench.codes["pi"], target) <= 1, f"code {bench.codes['pi']}, the transition is at {target}"
    assert status["prbs_lock"] and status["errors"] == 0, f"read checker through the drift: {status}"
    bits = await assert_reads(bench, "tracking wrap")
    note(dut, "tracking_wrap", record=name, training_us=round(elapsed, 1), locked=locked,
         after=bench.codes["pi"], transition=target, drift_ps=90, bits_checked=bits)


async def polarity_case(dut, below, word_phase):
    """Code 0 reads below; the lock and the tracking after it follow that transition's polarity."""
    char, name = record("typical")
    plant = make_plant(char)
    start = place_transition(plant, 64, below)
    assert plant.detector(0) == below, f"premise: code 0 reads {plant.detector(0)}"
    label = f"code 0 reads {int(below)}"
    bench, status, elapsed = await bring_up(dut, char, plant=plant, word_phase=word_phase)
    assert_trained(bench, status, label)
    locked = bench.codes["pi"]
    assert circular(locked, 64) <= 1, f"{label}: locked at {locked}, the transition is at 64"
    assert bench.plant.detector((locked - 1) % 256) == below, f"{label}: locked on the other polarity"
    await assert_clean_end(bench, label)

    # a drift of 12 ps moves the transition 3 codes down
    await drift(bench, start, 1e-12, 12)
    await drift(bench, start + 12e-12, 0.0, 4)
    target = nearest_transition(bench.plant, locked, below)
    assert circular(bench.codes["pi"], target) <= 1, f"{label}: tracked to {bench.codes['pi']}, transition at {target}"
    await assert_reads(bench, label)
    note(dut, f"acquisition_from_{int(below)}", record=name, training_us=round(elapsed, 1), locked=locked,
         tracked=bench.codes["pi"], transition=target)


@cocotb.test()
async def acquisition_from_0(dut):
    await polarity_case(dut, False, 1)


@cocotb.test()
async def acquisition_from_1(dut):
    await polarity_case(dut, True, 13)


@cocotb.test()
async def detector_stuck(dut):
    """A detector that never toggles while every clock runs fails the phase step after 272 codes."""
    char, name = record("typical")
    bench, status, elapsed = await bring_up(dut, char, stuck_detector=1)
    assert STEPS[status["failed_step"]] == "phase lock", f"failed step {STEPS.get(status['failed_step'])}"
    await assert_never_ready(bench, "stuck detector")
    assert bench.codes["pi"] == 272 % 256, f"code {bench.codes['pi']} after the failed scan"
    note(dut, "detector_stuck", record=name, failed_step=STEPS[status["failed_step"]], at_us=round(elapsed, 1),
         pi=bench.codes["pi"])


# HALF MODE
@cocotb.test()
async def half_mode(dut):
    char, name = record("typical")
    bench, status, elapsed = await bring_up(dut, char, half=True, word_phase=9)
    assert_trained(bench, status, "half mode")
    lock, errors = await assert_clean_end(bench, "half mode")
    bits = await assert_reads(bench, "half mode")
    note(dut, "half_mode", record=name, training_us=round(elapsed, 1), codes=bench.codes, bits_checked=bits,
         prbs_lock=lock, read_errors=errors)


@cocotb.test()
async def half_mode_duty_and_offset(dut):
    """+3 % input duty and a 45 mV sensor offset in half mode must still train (review finding D4)."""
    char, name = record("typical")
    bench, status, elapsed = await bring_up(dut, char, half=True, word_phase=6, duty_tx=0.03, duty_rx=0.03,
                                            sensor_offset_tx=SENSOR_OFFSET, sensor_offset_rx=SENSOR_OFFSET)
    assert_trained(bench, status, "half mode")
    await assert_reads(bench, "half mode")
    note(dut, "half_mode_duty_and_offset", record=name, training_us=round(elapsed, 1), codes=bench.codes)


@cocotb.test()
async def mode_change(dut):
    char, name = record("typical")
    bench, status, elapsed = await bring_up(dut, char, word_phase=10)
    assert_trained(bench, status, "full mode")
    await assert_reads(bench, "full mode")
    times = [round(elapsed, 1)]

    for half in (True, False):
        label = "half mode" if half else "full mode again"
        await bench.set_mode(half, make_plant(char, half=half))
        begin = training.now_us()
        await bench.write(CTRL, bench.control())
        status, end = await bench.wait_done()
        assert_trained(bench, status, label)
        await assert_reads(bench, label)
        times.append(round(end - begin, 1))
    note(dut, "mode_change", record=name, training_us=times)
