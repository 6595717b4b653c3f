import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "nowdq_ctrl"
BENCH = "nowdq_reset_tb"

RESULT = re.compile(r"^reset_unknown_outputs = (\d+)$", re.MULTILINE)
OUTPUT = re.compile(r"^\s*output\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*,?\s*(?://.*)?$", re.MULTILINE)


class ResetTestError(RuntimeError):
    pass


def sources(rtl=RTL):
    """The package first, then every other module of the folder."""
    rtl = Path(rtl)
    package = rtl / "nowdq_pkg.sv"
    modules = sorted(p for p in rtl.glob("*.sv") if p != package)
    if not package.exists() or not modules:
        raise ResetTestError(f"no RTL in {rtl}")
    return [package] + modules


def output_ports(path):
    """Name and width of each output of a module written with an ANSI port list."""
    ports = {name: int(msb) + 1 if msb else 1 for msb, name in OUTPUT.findall(Path(path).read_text())}
    if not ports:
        raise ResetTestError(f"no outputs found in {path}")
    return ports


def bench_outputs(path):
    """Names and declared width of the outputs that the test top checks."""
    text = Path(path).read_text()
    width = re.search(r"localparam int WIDTH = (\d+);", text)
    concatenation = re.search(r"assign outputs = \{([^}]*)\};", text)
    if not width or not concatenation:
        raise ResetTestError(f"{path}: no WIDTH or no outputs concatenation")
    return [name.strip() for name in concatenation.group(1).split(",")], int(width.group(1))


def check_bench(rtl):
    """The test top must check exactly the top's outputs, at their full width."""
    ports = output_ports(Path(rtl) / f"{TOP}.sv")
    names, width = bench_outputs(Path(rtl) / "tb" / f"{BENCH}.sv")
    if sorted(names) != sorted(ports):
        missing = sorted(set(ports) - set(names))
        extra = sorted(set(names) - set(ports))
        raise ResetTestError(f"reset bench out of step with {TOP}: missing {missing}, extra {extra}")
    if width != sum(ports.values()):
        raise ResetTestError(f"reset bench WIDTH {width}, outputs of {TOP} add up to {sum(ports.values())}")


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise ResetTestError(f"{command[0]} failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def unknown_outputs(rtl=RTL, folder=None):
    """Output bits of nowdq_ctrl that are X or Z after reset in Icarus."""
    rtl = Path(rtl)
    for path in (rtl / f"{TOP}.sv", rtl / "tb" / f"{BENCH}.sv"):
        if not path.exists():
            raise ResetTestError(f"missing {path}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} not found")
    check_bench(rtl)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        files = [str(p) for p in sources(rtl)] + [str(rtl / "tb" / f"{BENCH}.sv")]
        log = run(["iverilog", "-g2012", "-Wall", "-s", BENCH, "-o", "reset.vvp"] + files, folder)
        if "warning" in log.lower():
            raise ResetTestError(f"iverilog warnings:\n{log}")
        log = run(["vvp", "-n", "reset.vvp"], folder)
        (folder / "reset.log").write_text(log)
    found = RESULT.findall(log)
    if len(found) != 1:
        raise ResetTestError(f"no result line in the simulation log:\n{log}")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus reset test of nowdq_ctrl")
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        unknown = unknown_outputs(args.rtl, args.folder)
    except (ResetTestError, OSError) as error:
        print(f"reset test cannot run: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"reset_unknown_outputs = {unknown}")
    print(f"reset_cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
