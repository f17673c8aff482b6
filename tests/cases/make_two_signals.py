"""Write two_signals.wrdata: a 5 GHz sine about 0.35 V and a flat 0.3 V, 1 ns at 5 ps."""
from pathlib import Path

import numpy as np

time = np.arange(0, 1.0e-9 + 1e-15, 5e-12)
sine = 0.35 + 0.35 * np.sin(2 * np.pi * 5e9 * time)
lines = ["# written by make_two_signals.py"]
lines += [f" {t:.6e} {v:.6e} {t:.6e} {0.3:.6e}" for t, v in zip(time, sine)]
Path(__file__).with_name("two_signals.wrdata").write_text("\n".join(lines) + "\n")
