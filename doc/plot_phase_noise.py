import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {
    "oscillator": "oscillator, closed loop",
    "detector": "pump, first integrator, feedback DAC",
    "tune": "tune DAC and filter",
    "tdc": "TDC quantization",
}


def main():
    parser = argparse.ArgumentParser(description="phase noise by source from the result of model.noise.estimate")
    parser.add_argument("result", help="JSON written from the estimate's result")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent / "phase_noise.png"))
    parser.add_argument("--run", default="", help="the run that made the result, for the title")
    arguments = parser.parse_args()
    result = json.loads(Path(arguments.result).read_text())
    frequency = result["frequency_hz"]

    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    for name, label in LABELS.items():
        if name in result["spectra_dbc"]:
            axes.semilogx(frequency, result["spectra_dbc"][name], label=label)
    axes.semilogx(frequency, result["total_dbc"], color="black", label="total")
    axes.semilogx(frequency, result["free_running_dbc"], color="grey", linestyle="--", label="oscillator, free running")
    tones = result.get("tones", [])
    if tones:
        axes.semilogx([tone["khz"] * 1e3 for tone in tones], [tone["dbc"] for tone in tones], linestyle="none",
                      marker="v", color="red", label="TDC-side tones (dBc), taken out of the noise")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-170, max([-60] + [tone["dbc"] + 5 for tone in tones]))
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz), tones (dBc)")
    title = (f"Phase noise at {result['corner']}, model estimate from .noise and impulse sensitivity\n"
             f"{result['jitter_ps']:.2f} ps rms from 10 kHz to 50 MHz")
    if tones:
        title += f" without tones, strongest tone {result['tone_dbc']:.1f} dBc at {result['tone_khz']:.1f} kHz"
    if "tdc" not in result["spectra_dbc"]:
        title += ", TDC side not included"
    if arguments.run:
        title += f"\n{arguments.run}"
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
