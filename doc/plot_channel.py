import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nowdq import channel  # noqa: E402

OUTPUT = Path(__file__).resolve().parent / "img" / "channel_loss.png"

frequency = np.linspace(10e6, 5e9, 500)
loss = channel.s21_db(frequency)
at_1ghz = channel.s21_db(channel.FREQUENCY)[0]

figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
axes.plot(frequency / 1e9, loss)
axes.plot([1.0], [at_1ghz], "o")
axes.annotate(f"{at_1ghz:.1f} dB at 1 GHz", (1.0, at_1ghz), xytext=(10, 10), textcoords="offset points")
axes.set_xlabel("frequency (GHz)")
axes.set_ylabel(f"|S21| (dB), {channel.REFERENCE_OHMS:.0f} ohm ports")
axes.set_xlim(0, 5)
axes.grid(True)
figure.tight_layout()
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(OUTPUT)
