"""Writes the datasheet's plots from the records in doc/records/ and, for the wake-up waveform, from
build/records/wakeup.csv, which is not committed. Run from the project root (make records plots)."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RECORDS = Path("doc/records")
RUNS = Path("build/records")
CORNERS = ("tt", "ss_cold", "ff_hot")
STYLE = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
SIZE = (5.0, 3.2)


def read(name, folder=RECORDS):
    path = folder / name
    if not path.is_file():
        sys.exit(f"error: {path} is missing, run make records")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(lines)]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(f"doc/{name}", dpi=110)
    plt.close(figure)


def cds_transfer():
    curves, points = read("cds_transfer_model.csv"), read("cds_transfer_transistors.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axes.plot([row["frequency_hz"] / 1e6 for row in curves], [row[corner] for row in curves],
                  STYLE[corner], color="k", linewidth=1, label=f"model, {corner}")
    axes.plot([row["frequency_hz"] / 1e6 for row in points], [row["tt"] for row in points], "o", color="tab:red",
              label="transistors, tt")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("|out / in|")
    axes.set_title("CDS transfer, dt = 100 ns")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "plot_cds_transfer.png")


def noise_against_delta_t():
    rows = read("noise_against_delta_t.csv")
    delta_t = [row["delta_t_ns"] for row in rows]
    figure, (noise, dynamic_range) = plt.subplots(1, 2, figsize=(7.5, 3.2))
    for corner in CORNERS:
        noise.plot(delta_t, [row[f"{corner}_noise_uv"] for row in rows], STYLE[corner], color="k", label=f"one pole, {corner}")
        noise.plot(delta_t, [row[f"{corner}_noise_hold_uv"] for row in rows], STYLE[corner], color="tab:blue",
                   label=f"sample network, {corner}")
        dynamic_range.plot(delta_t, [row[f"{corner}_dr_db"] for row in rows], STYLE[corner], color="k", label=corner)
    noise.set_xlabel("dt (ns)")
    noise.set_ylabel("input-referred noise (uV rms)")
    noise.set_title("noise after CDS (estimate)")
    noise.legend(fontsize=6)
    dynamic_range.set_xlabel("dt (ns)")
    dynamic_range.set_ylabel("300 mV / noise (dB)")
    dynamic_range.set_title("dynamic range, one pole")
    dynamic_range.legend(fontsize=7)
    for axes in (noise, dynamic_range):
        axes.grid(alpha=0.3)
    save(figure, "plot_noise_delta_t.png")


def output_against_input():
    rows = read("output_against_input.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    for reset, marker in ((0.9, "o"), (1.1, "s")):
        chosen = [row for row in rows if abs(row["reset_v"] - reset) < 1e-6]
        axes.plot([row["signal_v"] * 1e3 for row in chosen], [row["out_v"] for row in chosen], marker + "-",
                  markersize=3, linewidth=1, label=f"reset {reset:.1f} V")
    axes.set_xlabel("signal below reset (mV)")
    axes.set_ylabel("out (V)")
    axes.set_title("output against input, tt, transistors")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "plot_output_input.png")


def wakeup():
    rows = read("wakeup.csv", RUNS)
    time = [row["time_s"] * 1e6 for row in rows]
    figure, (out, ready) = plt.subplots(2, 1, figsize=(5.0, 4.0), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    out.plot(time, [row["reference_v"] for row in rows], color="0.6", linewidth=1, label="never powered down")
    out.plot(time, [row["out_v"] for row in rows], color="k", linewidth=1, label="pd released at 1 us")
    out.set_ylabel("out (V)")
    out.set_title("wake-up, tt, transistors")
    out.legend(fontsize=7)
    ready.plot(time, [row["pd_v"] for row in rows], color="tab:red", linewidth=1, label="pd")
    ready.plot(time, [row["ready_v"] for row in rows], color="tab:blue", linewidth=1, label="ready")
    ready.set_xlabel("time (us)")
    ready.set_ylabel("V")
    ready.legend(fontsize=7)
    for axes in (out, ready):
        axes.grid(alpha=0.3)
    save(figure, "plot_wakeup.png")


if __name__ == "__main__":
    cds_transfer()
    noise_against_delta_t()
    output_against_input()
    wakeup()
