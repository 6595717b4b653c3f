"""ngspice runs for block benches and the lane, one folder and one thread per run."""

import argparse
import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
STDCELL_SPICE = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

LIMITS = ROOT / "signoff" / "nowdq.limits.toml"


class SimulationError(RuntimeError):
    pass


def cpu_seconds():
    """CPU time of every finished child process so far, ngspice runs included."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def corners():
    """The locked corners, by name, as the sign-off defines them."""
    import tomllib

    if not LIMITS.exists():
        raise SimulationError(f"missing {LIMITS}; copy the lock first")
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table.get("corner", [])}


def corner_header(corner, *, process=None, temp=None, vdd=None, vddq=None, res=None, cap=None):
    """Model and parameter lines for a locked corner, as a signoff run would give them.

    The keywords override one setting, for crossings of the locked corners outside sign-off.
    """
    table = corners()
    if corner not in table:
        raise SimulationError(f"unknown corner {corner!r}")
    entry = dict(table[corner])
    for key, value in (("process", process), ("temp", temp), ("vdd", vdd), ("res", res), ("cap", cap)):
        if value is not None:
            entry[key] = value
    mos = f"mos_{entry['process']}"
    dio = f"dio_{entry['process'] if entry['process'] in ('ss', 'ff') else 'tt'}"
    params = dict(entry.get("params", {}))
    if vddq is not None:
        params["vddq"] = vddq
    lines = [
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib res_{entry.get('res', 'typ')}",
        f".lib {MODELS}/cornerCAP.lib cap_{entry.get('cap', 'typ')}",
        f".lib {MODELS}/cornerHBT.lib hbt_{entry.get('hbt', 'typ')}",
        f".lib {MODELS}/cornerDIO.lib {dio}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines + [""])


def mismatch_header(corner, seed):
    """Models of a locked corner with the kit's mismatch sections and a fixed seed.

    Under sign-off each sample's $SIGNOFF_HEADER loads the same sections (mos_tt_mismatch,
    res_typ_mismatch, cap_typ_mismatch, hbt_typ_mismatch at typical) with `.option seed=N`, and
    prepare copies it into the run folder. The kit's devices then draw their agauss terms
    from that seed as each deck is parsed. This header gives runs outside sign-off the same
    draw for the same seed.
    """
    entry = corners()[corner]
    params = {"vddq": entry["vdd"], **entry.get("params", {})}
    process = entry["process"]
    lines = [
        f"* {corner}, mismatch seed {seed}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}_mismatch",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}_mismatch",
        f".lib {MODELS}/cornerRES.lib res_{entry.get('res', 'typ')}_mismatch",
        f".lib {MODELS}/cornerCAP.lib cap_{entry.get('cap', 'typ')}_mismatch",
        f".lib {MODELS}/cornerHBT.lib hbt_{entry.get('hbt', 'typ')}_mismatch",
        f".lib {MODELS}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed={int(seed)}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines + [""])


def corner_value(corner, name):
    """vdd, temp or a parameter of a locked corner, or of the signoff run in progress."""
    variable = os.environ.get(f"SIGNOFF_{name.upper()}")
    if variable is not None:
        return float(variable)
    entry = corners()[corner]
    return float(entry[name] if name in entry else entry.get("params", {})[name])


def cells_netlist(cells=None):
    """Concatenated leaf netlists from build/cells, or all of them."""
    folder = ROOT / "build" / "cells"
    names = cells or sorted(p.stem for p in folder.glob("*.spice"))
    parts = []
    for name in names:
        path = folder / f"{name}.spice"
        if not path.exists():
            raise SimulationError(f"missing netlist {path}; run make netlists")
        parts.append(path.read_text())
    return "\n".join(parts)


def prepare(folder, corner="typical", cells=None, header=None, netlist=None):
    """Write header.spice, cells.spice and .spiceinit into a run folder.

    Under signoff the header and netlist come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST. A
    configuration of one drawn block gives only that block's extracted netlist there; the listed
    cells that it lacks (the block's sources and loads) are added from their schematics. A
    netlist given here (extracted layouts outside signoff) is taken the same way. A header
    given here (a crossing of the locked corners) takes the place of the corner's.
    stdcells.spice includes the kit's standard cells, for benches that launch words from its
    flip-flops.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    signoff_header = os.environ.get("SIGNOFF_HEADER")
    signoff_netlist = os.environ.get("SIGNOFF_NETLIST")
    if signoff_header and signoff_netlist and header is None and netlist is None:
        header, netlist = Path(signoff_header).read_text(), Path(signoff_netlist).read_text()
    elif netlist is not None:
        if not Path(netlist).exists():
            raise SimulationError(f"missing netlist {netlist}")
        header, netlist = header or corner_header(corner), Path(netlist).read_text()
    else:
        header = header or corner_header(corner)
    if netlist is None:
        netlist = cells_netlist(cells)
    else:
        defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I))
        missing = [name for name in cells or [] if name not in defined]
        if missing:
            netlist += "\n" + cells_netlist(missing)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    if not STDCELL_SPICE.exists():
        raise SimulationError(f"missing the kit's standard cells {STDCELL_SPICE}")
    (folder / "stdcells.spice").write_text(f".include {STDCELL_SPICE}\n")
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1",
        "set ngbehavior=hsa",
        "set wr_singlescale",
        "set wr_vecnames",
        f"osdi '{OSDI}/psp103.osdi'",
        f"osdi '{OSDI}/psp103_nqs.osdi'",
        f"osdi '{OSDI}/r3_cmc.osdi'",
        f"osdi '{OSDI}/mosvar.osdi'",
        "",
    ]))
    return folder


TIMEOUT = 3600


def deck_timeout(text):
    """Seconds a deck may run: its `* timeout:` line, else an hour."""
    listed = re.search(r"^\*\s*timeout:\s*(\S+)", text, re.M)
    if not listed:
        return TIMEOUT
    try:
        seconds = int(listed.group(1))
    except ValueError:
        raise SimulationError(f"unreadable time-out {listed.group(1)!r}") from None
    if seconds <= 0:
        raise SimulationError(f"time-out of {seconds} s")
    return seconds


MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


def run(deck, folder, name="deck", timeout=TIMEOUT, usage=None):
    """Run one deck in batch mode inside folder; return the 'name = value' lines it printed.

    Any ngspice error, a failed measure or a time-out raises SimulationError. A singular-matrix
    warning while the operating point is stepped is not one: a stepping that fails ends in an error.
    usage, a dict, receives the run's own CPU seconds as usage["cpu"], which stays right when
    several runs go at once.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    output, errors = folder / f"{name}.out", folder / f"{name}.err"
    with open(output, "w") as sink, open(errors, "w") as error_sink:
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=sink, stderr=error_sink,
                                stdin=subprocess.DEVNULL)
        expired = threading.Event()
        timer = threading.Timer(timeout, lambda: (expired.set(), proc.kill()))
        timer.start()
        try:
            _, status, rusage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
    # wait4 reaped the child, so Popen must not wait for it again
    proc.returncode = os.waitstatus_to_exitcode(status)
    if usage is not None:
        usage["cpu"] = rusage.ru_utime + rusage.ru_stime
    log = output.read_text(errors="replace") + errors.read_text(errors="replace")
    output.unlink()
    errors.unlink()
    (folder / f"{name}.log").write_text(log)
    if expired.is_set():
        raise SimulationError(f"{path}: time-out after {timeout} s")
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|failed!|out of interval|timestep too small", line, re.I)
           and "error(s)" not in line.lower()]
    if proc.returncode != 0 or bad:
        raise SimulationError(f"{path}: ngspice exit {proc.returncode}: " + "; ".join(bad[:5]))
    values = {}
    for line in log.splitlines():
        m = MEAS.match(line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    return values


def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as a dict of arrays."""
    import numpy as np

    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path}: no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as exc:
        raise SimulationError(f"{path}: unparsed line ({exc})") from exc
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape} does not match columns {names}")
    # ngspice repeats a time point at some breakpoints; keep the last value there
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    return {name: data[keep, i] for i, name in enumerate(names)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a block bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--folder")
    parser.add_argument("--seed", type=int, help="the kit's mismatch models with this seed")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    label = args.corner if args.seed is None else f"{args.corner}-seed{args.seed}"
    # under signoff each corner's run has its own folder
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR")
                  or ROOT / "build" / "run" / f"{deck.stem}-{label}")
    if not deck.exists():
        print(f"missing deck {deck}", file=sys.stderr)
        return 1
    text = deck.read_text()
    listed = re.search(r"^\*\s*cells:\s*(.+)$", text, re.M)
    header = None
    if args.seed is not None:
        header = mismatch_header(args.corner, args.seed)
    prepare(folder, args.corner, listed.group(1).split() if listed else None, header=header)
    try:
        values = run(text, folder, deck.stem, timeout=deck_timeout(text))
    except SimulationError as exc:
        print(exc, file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    print(f"{deck.stem}: {cpu_seconds():.1f} CPU s in ngspice", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
