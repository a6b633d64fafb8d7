#!/usr/bin/env python3
"""Phase noise by source"""

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise  # noqa: E402
import pll_model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="model bench run folder with noise_sources.json and params.json")
    parser.add_argument("--run", required=True, help="name of the run that made the folder, printed on the plot")
    parser.add_argument("--n", type=float, default=18.25)
    parser.add_argument("--pump-share", type=float, required=True, help="share of the reference cycle the pump conducts")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "phase_noise.png")
    arguments = parser.parse_args()

    # read the run
    sources = json.loads((arguments.folder / "noise_sources.json").read_text())
    params = pll_model.Params.from_json(arguments.folder / "params.json")
    print(f"plot: {sources['source']}", flush=True)

    # carry each source to the output
    offsets = np.asarray(sources["offsets_hz"], dtype=float)
    f_out = arguments.n * params.f_ref_hz
    parts = noise.output_phase(sources, params, arguments.n, arguments.pump_share)
    total = sum(parts.values())
    jitter = {name: pll_model.integrated_jitter_s(offsets, psd, f_out) for name, psd in parts.items()}
    total_jitter = pll_model.integrated_jitter_s(offsets, total, f_out)

    # draw
    figure, axes = plt.subplots(figsize=(8, 5))
    for name, psd in parts.items():
        axes.semilogx(offsets, noise.phase_noise_dbc(psd), label=f"{name} ({jitter[name] * 1e12:.2f} ps)")
        print(f"plot: {name} {jitter[name] * 1e12:.2f} ps rms", flush=True)
    axes.semilogx(offsets, noise.phase_noise_dbc(total), "k", linewidth=2,
                  label=f"total ({total_jitter * 1e12:.2f} ps)")
    print(f"plot: total {total_jitter * 1e12:.2f} ps rms", flush=True)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_xlim(offsets[0], offsets[-1])
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(f"Locked phase noise by source at {sources['corner']}, {f_out / 1e6:.1f} MHz (estimate)\n"
                   f"run: {arguments.run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=120)
    print(f"plot: wrote {arguments.output}", flush=True)


if __name__ == "__main__":
    main()
