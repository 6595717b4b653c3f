"""Benches model and lane: characterisation, the model, the logic trained on it, then the transistor lane."""

import argparse
import os
import sys
import time
from pathlib import Path

from nowdq import characterise, decks, lane, measure, model, training
from nowdq.spice import ROOT, SimulationError


class Steps:
    """Each step on stderr as it ends, with the CPU seconds of Python and of ngspice so far."""

    def __init__(self):
        self.started = time.process_time()
        self.rows = []

    def done(self, name):
        python = time.process_time() - self.started
        children = decks.cpu_seconds()
        own = python + children - sum(cpu for _, cpu in self.rows)
        self.rows.append((name, own))
        print(f"[{name}] done in {own:.0f} CPU s; {children:.0f} s in ngspice and Icarus, {python:.0f} s in "
              "Python so far", file=sys.stderr, flush=True)

    def total(self):
        return (time.process_time() - self.started) + decks.cpu_seconds()


def training_figures(trained):
    """Codes and the logic's own read check after ready, printed together."""
    return {"training_us": trained.training_us, **trained.codes.figures(),
            "training_prbs_lock": int(trained.prbs_lock), "training_read_errors": trained.read_errors}


# The lanes set the length of a whole sign-off run, so the model bench's runs yield cores to them.
MODEL_NICENESS = 5


def model_bench(folder, corner, steps):
    os.nice(MODEL_NICENESS)
    char = characterise.characterise(folder / "char", corner, full=True)
    char.to_json(folder / "characterisation.json")
    steps.done("characterisation")
    trained = training.train(char, folder=folder / "training")
    steps.done("training")
    figures = model.figures(char, trained.codes)
    steps.done("model")
    return {**figures, **training_figures(trained)}


def lane_bench(folder, corner, steps):
    char = characterise.characterise(folder / "char", corner, full=False)
    char.to_json(folder / "characterisation.json")
    steps.done("characterisation")
    trained = training.train(char, folder=folder / "training")
    steps.done("training")
    if not characterise.in_window(char, trained.codes.pi):
        raise SimulationError(f"training ended at interpolator code {trained.codes.pi}, outside the walked window "
                              f"{char.notes['phase_window']['window']} less its guard")
    print(", ".join(f"{key} = {value}" for key, value in training_figures(trained).items()), file=sys.stderr,
          flush=True)
    deck = decks.Deck(folder / "lane", corner)
    figures = lane.run_lane(deck, trained.codes, aperture=char.slicer.aperture)
    steps.done("lane")

    # MODEL AGAINST TRANSISTORS ON THE SAME BURST AND CODES
    predicted = model.lane_eye(char, trained.codes, measure.prbs7(2 * lane.BURST)[lane.BURST:])
    figures["model_read_eye_height_mv"] = predicted["read_eye_height_mv"]
    figures["model_read_eye_width_ui"] = predicted["read_eye_width_ui"]
    figures["model_height_error_pct"] = model.error_pct(predicted["read_eye_height_mv"],
                                                        figures["read_eye_height_mv"])
    figures["model_width_error_pct"] = model.error_pct(predicted["read_eye_width_ui"],
                                                       figures["read_eye_width_ui"])
    return {**figures, **training_figures(trained)}


BENCHES = {"model": model_bench, "lane": lane_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"{args.bench}-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    steps = Steps()
    try:
        figures = BENCHES[args.bench](folder, args.corner, steps)
    except (SimulationError, training.TrainingError, ValueError) as exc:
        print(f"{args.bench} bench failed: {exc}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_seconds = {steps.total():.0f}")
    for name, cpu in steps.rows:
        print(f"cpu_{name}_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
