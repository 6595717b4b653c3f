import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nowdq import training  # noqa: E402

OUTPUT = ROOT / "doc" / "img" / "training_trace.png"
FOLDER = ROOT / "build" / "run" / "plot_training"
RECORDS = ROOT / "tests" / "cases"

# RECORD
parser = argparse.ArgumentParser(description="codes against time from reset, RTL trained on the model")
parser.add_argument("record", nargs="?", default=str(RECORDS / "char_typical.json"))
args = parser.parse_args()
record = Path(args.record)
label = "synthetic typical record" if record.parent.name == "model" else record.name

# TRAINING
result = training.train(record, folder=FOLDER, trace=True, require_ready=False)
end = result.training_us
if result.ready:
    outcome = f"ready at {end:.1f} us"
else:
    outcome = f"failed step {training.STEPS[result.status['failed_step']]} at {end:.1f} us"
trace = np.array(result.trace, dtype=float)
trace = np.vstack([trace, np.concatenate([[end + 8], trace[-1, 1:]])])
time = trace[:, 0]

# PLOT
figure, axes = plt.subplots(3, 1, figsize=(7, 6), dpi=80, sharex=True)
axes[0].step(time, trace[:, 1], where="post", label="dcc_tx")
axes[0].step(time, trace[:, 2], where="post", label="dcc_rx")
axes[0].set_ylabel("DCC code")
axes[1].step(time, trace[:, 3], where="post", color="C2")
axes[1].set_ylabel("interpolator\ncode pi")
axes[1].set_ylim(-8, 263)
axes[2].step(time, trace[:, 4], where="post", label="vref_even")
axes[2].step(time, trace[:, 5], where="post", label="vref_odd")
axes[2].set_ylabel("reference code")
axes[2].set_xlabel("time from reset (us)")
for axis in axes:
    axis.grid(True)
    axis.axvline(end, color="k", linestyle=":")
for axis in (axes[0], axes[2]):
    axis.legend(loc="lower right", fontsize=8)
axes[0].set_title(f"RTL trained on the model, {label}: {outcome}", fontsize=10)
figure.tight_layout()
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(OUTPUT, metadata={"Software": "doc/plot_training.py"})
print(f"{OUTPUT}: {outcome}, codes {result.codes}")
