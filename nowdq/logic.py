import os
import resource
import sys
import time
from pathlib import Path

from nowdq import training
from nowdq.training import TrainingError

ROOT = Path(__file__).resolve().parent.parent


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    notes = folder / "cases" / "cases.jsonl"
    notes.unlink(missing_ok=True)

    # COCOTB CASES
    try:
        cases = training.simulate(folder / "cases", "cases")
    except TrainingError as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1

    # RESET TEST
    try:
        from nowdq import reset_test

        unknown = reset_test.unknown_outputs(folder=folder / "reset")
    except Exception as error:
        print(f"reset test cannot run: {error}", file=sys.stderr)
        return 1

    failed = {name: message for name, message in cases.items() if message is not None}
    for name, message in failed.items():
        print(f"failed case {name}: {message}", file=sys.stderr)
    if notes.is_file():
        for line in notes.read_text().splitlines():
            print(f"case {line}", file=sys.stderr)
    print(f"failures = {len(failed)}")
    print(f"tests_passed = {len(cases) - len(failed)}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    print(f"logic bench: {len(cases)} cases in {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
