import copy
import json
import os
import random
import re
import sys
import tempfile
from dataclasses import asdict, dataclass, field
from pathlib import Path
from xml.etree import ElementTree

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

from nowdq.characterise import Characterisation
from nowdq.codes import Codes

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "nowdq_logic_tb"
CASES = ROOT / "tests" / "logic"
REQUEST = "NOWDQ_TRAINING_REQUEST"

TX_PERIOD_PS = 4000
RX_PERIOD_PS = 4000
RX_PHASE_PS = 1300
TRAINING_LIMIT_US = 600.0
CHUNK = 256  # receive cycles a buffer, as in the testbench top
HISTORY = 32  # bits of slicer history before a chunk


CODE_OUTPUTS = ("dcc_tx", "dcc_rx", "pi", "vref_even", "vref_odd")
READ_WORDS = 64  # read words that the checker runs over after ready


class TrainingError(RuntimeError):
    pass


# REGISTERS
CTRL, STATUS, CODES, CODES2, TIMEOUT, WORDSHIFT, SETTLE, LIMITS = range(8)

STEPS = {
    0: "none",
    1: "transmit duty",
    2: "receive duty",
    3: "phase lock",
    4: "reference even",
    5: "reference odd",
    6: "word alignment",
}


@dataclass(frozen=True)
class Field:
    low: int
    width: int

    def get(self, word):
        return (word >> self.low) & ((1 << self.width) - 1)

    def put(self, word, value):
        mask = ((1 << self.width) - 1) << self.low
        return (word & ~mask) | ((int(value) << self.low) & mask)


CTRL_FIELDS = {
    "half": Field(0, 1),
    "prbs15": Field(1, 1),
    "start": Field(2, 1),
    "force": Field(3, 1),
    "drive": Field(4, 1),
    "transmit_prbs": Field(5, 1),
    "pattern": Field(6, 2),
    "clear_errors": Field(8, 1),
    "hold": Field(9, 1),
}

STATUS_FIELDS = {
    "ready": Field(0, 1),
    "busy": Field(1, 1),
    "failed_step": Field(2, 3),
    "step": Field(5, 3),
    "clipped_even": Field(9, 1),
    "clipped_odd": Field(10, 1),
    "prbs_lock": Field(11, 1),
    "aligned": Field(12, 1),
    "errors": Field(16, 16),
}

CODES_FIELDS = {
    "dcc_tx": Field(0, 7),
    "dcc_rx": Field(7, 7),
    "pi": Field(14, 8),
}

CODES2_FIELDS = {
    "vref_even": Field(0, 7),
    "vref_odd": Field(7, 7),
}

WORD_SHIFT = Field(0, 4)

PATTERN_PRBS = 1


def decode(fields, word):
    return {name: item.get(word) for name, item in fields.items()}


# PATTERNS
def prbs_period(order):
    """One period of PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1)."""
    tap = {7: 6, 15: 14}[order]
    length = (1 << order) - 1
    bits = np.ones(length + order, dtype=np.uint8)
    for index in range(order, length + order):
        bits[index] = bits[index - tap] ^ bits[index - order]
    return bits[order:]


PRBS = {0: prbs_period(7), 1: prbs_period(15)}


@dataclass
class Segment:
    start: int  # first DRAM bit, a word boundary
    pattern: int  # dram_pattern
    prbs: int = 0  # 0 PRBS7, 1 PRBS15
    offset: int = 0  # PRBS phase at start


class DramStream:
    """Read data that the DRAM bench sends, by bit index; its words start at multiples of 16."""

    def __init__(self, align_word, rng, stuck=None):
        self.align_word = np.array([(align_word >> bit) & 1 for bit in range(16)], dtype=np.uint8)
        self.rng = rng
        self.stuck = stuck
        self.segments = [Segment(0, 0)]

    def switch(self, pattern, prbs, after):
        start = (max(after, self.segments[-1].start) // 16 + 2) * 16
        offset = self.rng.randrange(len(PRBS[prbs]))
        self.segments = [segment for segment in self.segments if segment.start < start]
        self.segments.append(Segment(start, pattern, prbs, offset))
        return start

    def bits(self, first, count):
        index = np.arange(first, first + count)
        out = np.ones(count, dtype=np.uint8)
        if self.stuck is not None:
            out[:] = self.stuck
            return out
        for number, segment in enumerate(self.segments):
            inside = index >= segment.start
            if number + 1 < len(self.segments):
                inside &= index < self.segments[number + 1].start
            if not inside.any():
                continue
            local = index[inside] - segment.start
            if segment.pattern == 1:
                sequence = PRBS[segment.prbs]
                out[inside] = sequence[(local + segment.offset) % len(sequence)]
            elif segment.pattern == 2:
                out[inside] = self.align_word[local % 16]
        return out


def pack(bits, width):
    bits = np.asarray(bits, dtype=np.int64).reshape(-1, width)
    return bits @ (1 << np.arange(width, dtype=np.int64))


def unpack(words, width):
    words = np.asarray(words, dtype=np.int64)
    return ((words[:, None] >> np.arange(width)) & 1).astype(np.uint8).ravel()


def match_words(received, sent_bits, first_bit):
    """Best bit offset of received 16-bit words in the sent stream, with its bit errors.

    Returns (errors, offset) with offset counted from first_bit; word alignment is offset % 16 == 0.
    """
    got = unpack(received, 16)
    sent = np.asarray(sent_bits, dtype=np.uint8)
    if len(got) == 0 or len(sent) < len(got):
        raise ValueError("sent stream shorter than the received words")
    errors = (np.lib.stride_tricks.sliding_window_view(sent, len(got)) != got).sum(axis=1)
    offset = int(np.argmin(errors))
    return int(errors[offset]), first_bit + offset


# RESULT
@dataclass
class Training:
    codes: Codes
    training_us: float
    status: dict
    ready: bool
    prbs_lock: bool  # the logic's read checker after ready, over READ_WORDS words
    read_errors: int
    trace: list = field(default_factory=list)  # (us, dcc_tx, dcc_rx, pi, vref_even, vref_odd)

    @classmethod
    def from_json(cls, data):
        data = dict(data)
        data["codes"] = Codes(**data["codes"])
        return cls(**data)


# HALF MODE
def half_rate(char):
    """The record as the plant sees it in half mode, 1 Gb/s: the model's half-mode approximation.

    A 1 Gb/s low bit is two 2 Gb/s low bits, by superposition of the read and write pulses. The
    DCC unit current doubles with half asserted while the period doubles, so the sensed DC
    difference per code is kept and the edge spacing per code doubles. The interpolator turns
    through 2 ns in 256 codes, so the code-dependent part of the phase curve is scaled by 2 about
    code 0, and so is that of the clock points at each temperature and supply. The delay at code
    0, the reference path, the replica and the apertures keep their full-rate values.
    """
    half = copy.deepcopy(char)
    half.ui = 2 * char.ui
    phase = np.asarray(char.phase, dtype=float)
    half.phase = (phase[0] + 2 * (phase - phase[0])).tolist()
    groups = {}
    for point in half.clock:
        groups.setdefault((point.temp, point.vdd), []).append(point)
    for points in groups.values():
        # a group without code 0 takes its code-0 delay from its lowest code along the corner's curve
        lowest = min(points, key=lambda point: point.code)
        base = lowest.pad_to_sclk - (phase[lowest.code] - phase[0])
        for point in points:
            point.pad_to_sclk = base + 2 * (point.pad_to_sclk - base)
    for name in ("read_pulse", "write_pulse"):
        pulse = getattr(half, name)
        shift = int(round(char.ui / pulse.dt))
        v = np.asarray(pulse.v, dtype=float)
        later = np.concatenate([np.full(shift, pulse.idle), v[:-shift]])
        pulse.v = (v + later - pulse.idle).tolist()
    for side in ("tx", "rx"):
        sensor = getattr(half, f"sensor_{side}")
        sensor.spacing = [2 * value for value in sensor.spacing]
    return half


def make_plant(char, *, half=False, duty_tx=0.0, duty_rx=0.0, duty_error_tx=0.0, duty_error_rx=0.0, **options):
    """Plant of one record; duty_tx and duty_rx are input duty errors (0.03 for 53 %), added to duty_error_* in V."""
    from nowdq import model

    char = copy.deepcopy(half_rate(char) if half else char)

    # the plant reads the pulses on every slicer call, so they are made arrays once here
    for pulse in (char.read_pulse, char.write_pulse):
        pulse.v = np.asarray(pulse.v, dtype=float)
    return model.Plant(char, duty_error_tx=duty_error_tx + model.duty_difference(char, "tx", duty_tx),
                       duty_error_rx=duty_error_rx + model.duty_difference(char, "rx", duty_rx), **options)


# BENCH
def now_us():
    return get_sim_time("ns") * 1e-3


class Bench:
    """Clocks, host and DRAM bench around nowdq_ctrl, every loop closed through the model's plant."""

    def __init__(self, dut, plant, *, half=False, prbs=0, word_phase=0, rx_phase_ps=RX_PHASE_PS,
                 stuck_dq=None, stuck_detector=None, seed=1):
        self.dut = dut
        self.plant = plant
        self.stuck_detector = stuck_detector
        self.half = half
        self.prbs = prbs
        self.word_phase = word_phase
        self.rx_phase_ps = rx_phase_ps
        self.rng = random.Random(seed)
        self.dram = DramStream(alignment_word(), self.rng, stuck_dq)
        self.clocks = []
        self.reads = {"tx": [], "rx": []}
        self.trace = []
        self.reset_us = 0.0
        self.codes = {name: 0 for name in CODE_OUTPUTS}

    # CLOCKS
    async def start_clocks(self):
        dut = self.dut
        for clock in self.clocks:
            clock.stop()
        self.clocks = []
        dut.clk_tx.value = 0
        dut.clk_word.value = 0
        dut.clk_rx.value = 0
        await Timer(20, "ns")
        scale = 2 if self.half else 1
        tx = Clock(dut.clk_tx, TX_PERIOD_PS * scale, "ps", impl="gpi")
        word = Clock(dut.clk_word, 2 * TX_PERIOD_PS * scale, "ps", impl="gpi")
        tx.start()
        word.start()
        self.clocks = [tx, word]

        # the receive clock comes from the forwarded clock, so a stuck one stops it
        if not self.plant.clock_stuck:
            await Timer(self.rx_phase_ps * scale, "ps")
            rx = Clock(dut.clk_rx, RX_PERIOD_PS * scale, "ps", impl="gpi")
            rx.start()
            self.clocks.append(rx)

    async def set_mode(self, half, plant):
        self.half = half
        self.plant = plant
        await self.start_clocks()
        time = get_sim_time("ns") * 1e-9
        for side in ("tx", "rx"):
            plant.set_code(side, self.codes[f"dcc_{side}"], time)
        self.refill()

    # START AND RESET
    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("idle", "reg_write", "reg_addr", "reg_wdata", "wdata", "q_duty_tx", "q_duty_rx", "q_dll"):
            getattr(dut, name).value = 0
        await self.start_clocks()
        for coroutine in (self.duty("tx"), self.duty("rx"), self.detector(), self.read_path(), self.watch()):
            cocotb.start_soon(coroutine)
        await self.reset()

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        for _ in range(4):
            await FallingEdge(dut.clk_word)
        dut.rst_n.value = 1
        self.reset_us = now_us()

        # the reset synchronisers release two clock edges later
        for _ in range(4):
            await FallingEdge(dut.clk_word)

    # HOST
    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_word)
        dut.reg_write.value = 0
        if address == CTRL:
            self.follow_pattern()

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_addr.value = address
        await FallingEdge(dut.clk_word)
        return int(dut.reg_rdata.value)

    async def status(self):
        return decode(STATUS_FIELDS, await self.read(STATUS))

    def control(self, **values):
        word = 0
        settings = {"half": int(self.half), "prbs15": self.prbs, **values}
        for name, value in settings.items():
            word = CTRL_FIELDS[name].put(word, value)
        return word

    async def wait_done(self, limit_us=TRAINING_LIMIT_US, poll_us=0.5):
        """Poll STATUS until training ends or limit_us passes; returns (status, simulation time in us)."""
        begin = now_us()
        while True:
            status = await self.status()
            done = status["ready"] or status["failed_step"] or not status["busy"]
            if done or now_us() - begin > limit_us:
                return status, now_us()
            await Timer(poll_us, "us")

    async def train(self, limit_us=TRAINING_LIMIT_US, **control):
        """Start training and wait for its end; returns (status, us from reset).

        The DRAM bench is asked for the PRBS after training unless control says otherwise, so
        that the logic hands it over before ready and its read checker runs from ready on.
        """
        await self.write(CTRL, self.control(start=1, **{"pattern": PATTERN_PRBS, **control}))
        status, end = await self.wait_done(limit_us)
        return status, end - self.reset_us

    async def checker_after_ready(self, words=READ_WORDS):
        """The logic's own read checker over the next words read words: (prbs_lock, error count)."""
        got = await self.receive(words)
        if len(got) < words:
            raise TrainingError(f"{len(got)} read words of {words} after ready")
        status = await self.status()
        return bool(status["prbs_lock"]), int(status["errors"])

    async def idle_gap(self, length_ns):
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.idle.value = 1
        begin = now_us()
        await Timer(length_ns, "ns")
        await FallingEdge(dut.clk_word)
        dut.idle.value = 0
        return begin, now_us()

    async def receive(self, count):
        """count read words (rvalid high), sampled between word clock edges."""
        dut = self.dut
        words = []
        for _ in range(4 * count + 64):
            await FallingEdge(dut.clk_word)
            if int(dut.rvalid.value):
                words.append(int(dut.rdata.value))
                if len(words) == count:
                    break
        return words

    async def check_read(self, count=64):
        """Read words against the DRAM bench's own words: (bit errors, aligned, offset in bits)."""
        words = await self.receive(count)
        if len(words) < count:
            raise TrainingError(f"{len(words)} read words of {count}")
        last = 8 * int(self.dut.rx_cycle.value) - self.shift()
        first = max(0, last - 16 * (count + 256))
        errors, offset = match_words(words, self.dram.bits(first, last - first), first)
        return errors, offset % 16 == 0, offset

    # PLANT
    def shift(self):
        return self.word_phase + int(self.plant.lock_parity(self.codes["pi"]))

    def set_phase_shift(self, seconds):
        """Move the plant's pad-to-sclk delay while the bench runs, as a drift would."""
        self.plant.phase_shift = float(seconds)
        self.drive_detector()
        self.refill()

    async def duty(self, side):
        dut = self.dut
        clock = getattr(dut, f"dclk_{side}")
        decision = getattr(dut, f"q_duty_{side}")
        code = getattr(dut, f"dcc_{side}")
        chop = getattr(dut, f"chop_{side}")
        while True:
            await RisingEdge(clock)
            time = get_sim_time("ns") * 1e-9
            if self.plant.clock_stuck and side == "rx":
                # sclk stands still, so the sensor's latch holds one state and the pair a full swing
                value = stuck_sensor(self.plant, int(chop.value))
            else:
                value = self.plant.sensor(side, int(code.value), int(chop.value), time)
            decision.value = int(bool(value))
            self.reads[side].append(time * 1e6)

    def drive_detector(self):
        dut = self.dut
        if self.stuck_detector is not None:
            dut.q_dll.value = int(bool(self.stuck_detector))
        elif dut.pi.value.is_resolvable:
            dut.q_dll.value = int(bool(self.plant.detector(int(dut.pi.value))))

    async def detector(self):
        while True:
            self.drive_detector()
            await self.dut.pi.value_change

    async def watch(self):
        dut = self.dut
        signals = [getattr(dut, name) for name in CODE_OUTPUTS] + [dut.dram_pattern]
        while True:
            if all(signal.value.is_resolvable for signal in signals):
                codes = {name: int(getattr(dut, name).value) for name in CODE_OUTPUTS}
                time = get_sim_time("ns") * 1e-9
                if codes != self.codes:
                    for side in ("tx", "rx"):
                        self.plant.set_code(side, codes[f"dcc_{side}"], time)
                    self.codes = codes
                    self.trace.append((time * 1e6 - self.reset_us, *codes.values()))
                    self.refill()
                self.follow_pattern()
            await First(*(signal.value_change for signal in signals))

    def follow_pattern(self):
        """The DRAM bench takes up dram_pattern, and the PRBS order that CTRL selects when that changes."""
        dut = self.dut
        pattern = int(dut.dram_pattern.value)
        last = self.dram.segments[-1]
        if pattern != last.pattern or (pattern == PATTERN_PRBS and self.prbs != last.prbs):
            self.dram.switch(pattern, self.prbs, 8 * int(dut.rx_cycle.value) - self.shift())
            self.refill()

    def refill(self):
        """Slicer decisions for the next CHUNK receive cycles, into the testbench's buffer."""
        dut = self.dut
        codes = self.codes
        cycle = int(dut.rx_cycle.value)
        bits = self.dram.bits(8 * cycle - HISTORY - self.shift(), 8 * CHUNK + HISTORY)
        decisions = np.asarray(self.plant.slicer_bits(bits, codes["vref_even"], codes["vref_odd"], codes["pi"],
                                                      first_parity=0))
        packed = np.packbits(decisions[HISTORY:].astype(np.uint8), bitorder="little").tobytes()
        dut.rd_chunk.value = int.from_bytes(packed, "little")
        dut.rd_base.value = cycle

    async def read_path(self):
        while True:
            self.refill()
            await RisingEdge(self.dut.rd_need)

    async def found_codes(self):
        """Codes in use with the word shift; CODES and CODES2 must read the same as the outputs."""
        registers = decode(CODES_FIELDS, await self.read(CODES))
        registers.update(decode(CODES2_FIELDS, await self.read(CODES2)))
        if registers != self.codes:
            raise TrainingError(f"CODES and CODES2 read {registers}, the outputs are {self.codes}")
        word_shift = WORD_SHIFT.get(await self.read(WORDSHIFT))
        return Codes(word_shift=word_shift, **self.codes)


def stuck_sensor(plant, chop):
    from nowdq import model

    sensor = plant.char.sensor_rx
    return bool(model.comparator(plant.char.vdd, sensor.thresholds, chop, plant.offset["rx"]))


def alignment_word():
    """ALIGN_WORD as the RTL package defines it."""
    text = (RTL / "nowdq_pkg.sv").read_text()
    found = re.search(r"ALIGN_WORD\s*=\s*16'h([0-9A-Fa-f_]+)\s*;", text)
    if not found:
        raise TrainingError("no ALIGN_WORD in the RTL package")
    return int(found.group(1).replace("_", ""), 16)


# SIMULATION
def rtl_sources():
    """The package first, then every module."""
    package = RTL / "nowdq_pkg.sv"
    modules = sorted(path for path in RTL.glob("*.sv") if path != package)
    if not package.is_file() or not modules:
        raise TrainingError(f"no RTL in {RTL}")
    return [package] + modules + [CASES / f"{TOP}.sv"]


def results(path):
    """Per case: name -> failure message, or None when it passed."""
    path = Path(path)
    if not path.is_file():
        raise TrainingError(f"simulation ended without results ({path} missing)")
    cases = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        cases[case.get("name")] = None if problem is None else (problem.get("message") or "failed")
    if not cases:
        raise TrainingError(f"no cases in {path}")
    return cases


def simulate(folder, module, *, testcase=None, env=None):
    """Build the RTL and run one cocotb module under Icarus in folder; returns results()."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (str(ROOT), str(CASES)):
        if path not in sys.path:
            sys.path.insert(0, path)
    extra = {"PYTHONDONTWRITEBYTECODE": "1", "COCOTB_LOG_LEVEL": "INFO"}
    extra.update(env or {})
    runner = get_runner("icarus")
    xml = folder / "results.xml"
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=folder / "build",
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "build", test_dir=folder,
                    testcase=testcase, seed=1, extra_env=extra, results_xml=str(xml),
                    log_file=folder / "sim.log")
    except (SystemExit, RuntimeError, OSError) as error:
        raise TrainingError(f"simulation failed in {folder}: {error}") from error
    return results(xml)


def default_folder():
    base = os.environ.get("SIGNOFF_DIR")
    if base:
        Path(base).mkdir(parents=True, exist_ok=True)
        return Path(tempfile.mkdtemp(prefix="training-", dir=base))
    return Path(tempfile.mkdtemp(prefix="nowdq-training-"))


def train(char, *, half=False, seed=1, trace=False, folder=None, require_ready=True, **plant_options):
    """Train the RTL from reset on the model of one corner; returns a Training."""
    folder = (Path(folder) if folder is not None else default_folder()).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(char, (str, Path)):
        from nowdq import model

        char = model.load(char)
    record = folder / "char.json"
    char.to_json(record)
    out = folder / "training.json"
    out.unlink(missing_ok=True)
    request = folder / "request.json"
    request.write_text(json.dumps({"char": str(record), "half": bool(half), "seed": int(seed),
                                   "trace": bool(trace), "plant": plant_options, "out": str(out)}))

    cases = simulate(folder, "nowdq.training", testcase="train_from_request", env={REQUEST: str(request)})
    if cases.get("train_from_request", "missing") is not None:
        raise TrainingError(f"training bench failed in {folder}: {cases}")
    if not out.is_file():
        raise TrainingError(f"training bench wrote no result in {folder}")
    result = Training.from_json(json.loads(out.read_text()))
    if require_ready and not result.ready:
        step = STEPS.get(result.status.get("failed_step"), "unknown")
        raise TrainingError(f"training did not reach ready (failed step {step}, status {result.status})")
    return result


@cocotb.test()
async def train_from_request(dut):
    request = json.loads(Path(os.environ[REQUEST]).read_text())
    char = Characterisation.from_json(request["char"])
    plant = make_plant(char, half=request["half"], seed=request["seed"], **request["plant"])
    rng = random.Random(request["seed"])
    bench = Bench(dut, plant, half=request["half"], word_phase=rng.randrange(16), seed=request["seed"])
    await bench.start()
    status, elapsed = await bench.train()
    codes = await bench.found_codes()
    prbs_lock, read_errors = False, status["errors"]
    if status["ready"]:
        prbs_lock, read_errors = await bench.checker_after_ready()
    result = Training(codes=codes, training_us=elapsed, status=status, ready=bool(status["ready"]),
                      prbs_lock=prbs_lock, read_errors=read_errors, trace=bench.trace if request["trace"] else [])
    Path(request["out"]).write_text(json.dumps(asdict(result)))
