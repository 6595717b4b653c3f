"""Pieces of ngspice decks shared by the lane, the characterisation and the block benches."""

from pathlib import Path

from nowdq import channel, dram, spice
from nowdq.codes import DCC_BITS, PI_BITS
from nowdq.spice import ROOT, cpu_seconds

UI = 0.5e-9
PERIOD = 2 * UI
T_RESET = 2.6e-9  # between edges of the divided clocks, so the dividers start in a known phase
EDGE = 30e-12

CELLS = ["cml_bias", "clk_term", "ck_ac", "cml_buf", "cml_dcc", "cml_clkdrv",
         "cml2cmos", "cml2cmos_diff", "div2", "mux2_latch", "cml_pmux",
         "predrv", "pod_drv", "pad_esd", "odt",
         "rdac", "strongarm", "retime_lat", "demux2", "duty_sense", "edge_latch",
         "cml_quad", "cml_pi", "clkdrv", "replica"]

# transmit path and its bias, for the clock bench
CLOCK_CELLS = ["cml_bias", "clk_term", "cml_buf", "cml_dcc", "cml_clkdrv", "duty_sense", "strongarm",
               "cml2cmos_diff", "div2", "mux2_latch", "cml_pmux", "cml2cmos", "predrv", "pod_drv", "pad_esd"]

# KLU is 1.6 times faster than the default solver on the channel's many nodes, and a run that
# does not converge fails. The default truncation tolerance does not resolve timing on long
# clock paths (the first lane's sclk edges sat 68 ps late against reltol=5e-4), and trtol=3
# stopped a metastable comparator ramp at a 1e-22 s step, so timing decks take the setting below.
SOLVER = ".option klu reltol=2e-3"

# Decks whose figures are clock timing (the lane, the read clock's characterisation) run at a
# tighter tolerance and a maximum step. Halving both moved sclk edges, the receive spacing and
# the slicers' decisions by at most 0.5 ps on the lane's read burst at slow, where reltol=5e-4
# with a 15 ps step left edges up to 4 ps apart (make lane-solver). The step sets most of it.
TIMING_RELTOL = 2.5e-4
TIMING_SOLVER = f".option klu reltol={TIMING_RELTOL:g}"
TIMING_STEP = 7.5e-12  # maximum time step, s


def bench_clock(period=PERIOD, duty=0.5):
    """Differential bench clock, 50 ohm a leg, 0.8 V a leg about 0.9 V; duty is the high time of ckin_p.

    PULSE sources put a breakpoint, and so a time point, on every edge. A behavioural clock
    sets none, and at a 50 ps step the mean of the pair behind it moved by up to 15 mV from
    period to period, which the duty loop reads as a duty error.
    """
    if not 0.1 < duty < 0.9:
        raise ValueError(f"bench clock duty {duty} outside 0.1 to 0.9")
    high, low = 1.3, 0.5
    width = duty * period - EDGE  # high time at mid-level is the width plus one edge
    return [f"vckp sckp 0 pulse({low} {high} 0 {EDGE} {EDGE} {width:.6e} {period})",
            f"vckn sckn 0 pulse({high} {low} 0 {EDGE} {EDGE} {width:.6e} {period})",
            "rckp sckp ckin_p 50", "rckn sckn ckin_n 50"]


class Deck:
    def __init__(self, folder, corner, cells=CELLS, netlist=None):
        self.folder = Path(folder)
        self.corner = corner
        self.vdd = spice.corner_value(corner, "vdd")
        self.vddq = spice.corner_value(corner, "vddq")
        self.runs = 0
        self.cpu = 0.0  # ngspice CPU seconds of this deck's runs
        self.last_cpu = 0.0
        spice.prepare(self.folder, corner, cells, netlist=netlist)
        channel.write_spice(self.folder / "channel.spice")

    # DECK PIECES
    def head(self, title):
        lines = [f"* {title}",
                 ".include header.spice",
                 ".include cells.spice",
                 f".include {spice.STDCELL_SPICE}",
                 ".include channel.spice"]
        for level in ("tx_path", "rx_clock", "rx_path", "dq_slice"):
            lines.append(f".include {ROOT / 'spice' / (level + '.spice')}")
        lines += [f"vvdd vdd 0 {self.vdd}", f"vvddq vddq 0 {self.vddq}"]
        return lines

    def bench_clock(self, period=PERIOD, duty=0.5):
        return bench_clock(period, duty)

    def level(self, node, value, source_ohm=100):
        volts = self.vdd if value else 0.0
        return [f"v{node} s_{node} 0 {volts}", f"r{node} s_{node} {node} {source_ohm}"]

    def bus(self, prefix, code, bits):
        if not 0 <= code < 2 ** bits:
            raise ValueError(f"code {code} of {prefix} does not fit {bits} bits")
        lines = []
        for k in range(bits):
            lines += self.level(f"{prefix}{k}", (code >> k) & 1)
        return lines

    def pwl(self, node, points, source_ohm=100):
        body = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
        return [f"v{node} s_{node} 0 pwl({body})", f"r{node} s_{node} {node} {source_ohm}"]

    def reset(self):
        return self.pwl("rst_n", [(0, 0), (T_RESET, 0), (T_RESET + 50e-12, self.vdd)])

    def simulate(self, name, lines, stop, probes, step=50e-12, solver=SOLVER, maximum=None, save=False,
                 timeout=spice.TIMEOUT):
        """One transient; raises SimulationError if it fails.

        Without a maximum step ngspice takes the smaller of step and a 50th of the run. With
        save only the probes are kept, which the long runs need to stay small in memory.
        """
        tran = f".tran {step:.3e} {stop:.4e}" + (f" 0 {maximum:.3e}" if maximum else "")
        kept = [".save " + " ".join(probes)] if save else []
        control = [tran, ".control", "run", f"wrdata {name}.txt " + " ".join(probes), ".endc", ".end"]
        before = cpu_seconds()
        self.runs += 1
        try:
            spice.run("\n".join(lines + [solver] + kept + control) + "\n", self.folder, name, timeout)
        finally:
            self.last_cpu = cpu_seconds() - before
            self.cpu += self.last_cpu
        return spice.read_wrdata(self.folder / f"{name}.txt")

    # TRANSMIT CLOCK
    def tx_wave(self, code, period=PERIOD, duty=0.5, stop=None, probes=("v(ck_p)", "v(ck_n)", "v(ck250)")):
        """Transmit path with the bench clock, idle data and the driver off, as loaded in the slice.

        A period longer than 1.5 times the full-rate period runs the path in half mode.
        """
        lines = self.head(f"transmit clock, dcc code {code}, period {period * 1e12:.0f} ps")
        lines += self.bench_clock(period, duty) + self.reset()
        lines += self.bus("dtx", code, DCC_BITS)
        lines += [f"vwd{k} wd{k} 0 {self.vdd}" for k in range(8)]
        lines += self.level("oe", 0) + self.level("chop_tx", 0) + self.level("dclk_tx", 0)
        lines += self.level("half", int(period > 1.5 * PERIOD))
        lines += ["xbias nbias vdd 0 cml_bias",
                  "xtx ckin_p ckin_n wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 oe rst_n half",
                  "+ dtx0 dtx1 dtx2 dtx3 dtx4 dtx5 dtx6 chop_tx dclk_tx q_duty_tx",
                  "+ ck_p ck_n ck250 ck250_b ck125 dq nbias vdd 0 tx_path",
                  "xesd dq vddq 0 pad_esd", "rterm dq vddq 60"]
        stop = stop or T_RESET + 3e-9 + 6 * period
        name = f"txclk{code}_{period * 1e12:.0f}" + (f"_d{duty * 1e3:.0f}" if duty != 0.5 else "")
        return self.simulate(name, lines, stop, list(probes), step=min(50e-12, period / 40))

    # RECEIVE SIDE
    def dram_and_codes(self, codes, stop, bits, start, read_window):
        """DRAM bench through the channel to the clock pads, with the receive codes as sources."""
        lines = self.head("receive side")
        lines += self.reset()
        lines += self.bus("drx", codes.dcc_rx, DCC_BITS)
        lines += self.bus("pi", codes.pi, PI_BITS)
        lines += self.level("half", 0) + self.level("chop_rx", 0) + self.level("dclk_rx", 0)
        lines += dram.dram_end(bits, UI, start, read_windows=[read_window], write_windows=(),
                               pin="dram_dq", clock_pins=("dram_ck_p", "dram_ck_n")).splitlines()
        lines += ["xch_ckp rck_p dram_ck_p channel", "xch_ckn rck_n dram_ck_n channel",
                  "xbias nbias vdd 0 cml_bias",
                  "xesdp rck_p vddq 0 pad_esd", "xesdn rck_n vddq 0 pad_esd"]
        return lines
