# Generates the datasheet's plots doc/datasheet_*.png from a sign-off folder and a delay sweep
import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
INPUTS_MV = [0.1, 0.3, 1, 3, 10, 30]
SIZE = (6.4, 4.0)


def figures(log, name):
    values = [float(v) for v in re.findall(rf"^{name}\s*=\s*(\S+)", log.read_text(), re.M)]
    if not values:
        sys.exit(f"plots: no {name} in {log}")
    return values


def step_plot(signoff_dir, out):
    plt.figure(figsize=SIZE)
    for corner in CORNERS:
        log = signoff_dir / "spec" / "cl_step" / f"{corner}_vdd_low_0.85" / "run.log"
        if not log.exists():
            sys.exit(f"plots: missing {log}")
        levels = figures(log, "dv")
        if len(levels) != 17:
            sys.exit(f"plots: {len(levels)} levels in {log}, expected 17")
        plt.plot(range(17), [1000 * v for v in levels], marker="o", markersize=3, label=corner)
    plt.xlabel("count")
    plt.ylabel("CL - REF with the DAC at 15.5 units (mV)")
    plt.title("Compute line against count, VDDR 0.85 V, drawn blocks extracted")
    plt.grid(True, alpha=0.3)
    plt.legend()
    plt.tight_layout()
    plt.savefig(out, dpi=100)
    plt.close()


def offset_plot(signoff_dir, out):
    samples = sorted((signoff_dir / "spec" / "comp_offset").glob("tt_vdd_low_0.85_sample_*/run.log"))
    if len(samples) != 30:
        sys.exit(f"plots: {len(samples)} offset samples at tt, expected 30")
    low = [figures(log, "offset_mv")[0] for log in samples]
    high = [figures(log, "offset_high_mv")[0] for log in samples]
    plt.figure(figsize=SIZE)
    bins = [x * 0.5 - 8 for x in range(33)]
    plt.hist([low, high], bins=bins, label=["VDDR 0.85 V", "VDDR 1.2 V"])
    plt.xlabel("offset (mV)")
    plt.ylabel("samples")
    plt.title("Comparator offset, 30 mismatch samples, tt, comparator extracted")
    plt.legend()
    plt.tight_layout()
    plt.savefig(out, dpi=100)
    plt.close()


def delay_plot(work, out):
    sweep = ",".join(f"{v}m" for v in INPUTS_MV)
    command = ["signoff", "sim", "signoff/column.toml", "comp_delay", "--corner", "tt,ss_cold",
               "--at", f"vdiff={sweep}", "-j", "2", "--out", str(work)]
    # The rows miss at the smallest inputs, so signoff exits non-zero here by design; every
    # run must still have printed its delays, which figures() checks.
    subprocess.run(command, check=False, stdout=subprocess.DEVNULL)
    plt.figure(figsize=SIZE)
    for corner in ["tt", "ss_cold"]:
        for name, label in (("delay_high_ns", "VDDR = vdd"), ("delay_low_ns", "VDDR = vdd_low")):
            delays = []
            for value in INPUTS_MV:
                log = work / "spec" / "comp_delay" / f"{corner}_vdiff_{value}m" / "run.log"
                delays.append(figures(log, name)[0])
            plt.semilogx(INPUTS_MV, delays, marker="o", markersize=3, label=f"{corner}, {label}")
    plt.xlabel("input difference (mV)")
    plt.ylabel("clk to dout (ns)")
    plt.title("Comparator delay against input, comparator extracted")
    plt.grid(True, which="both", alpha=0.3)
    plt.legend()
    plt.tight_layout()
    plt.savefig(out, dpi=100)
    plt.close()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("signoff_dir", type=Path, help="output folder of signoff run signoff/column.toml")
    parser.add_argument("--work", type=Path, default=Path("build/datasheet"))
    args = parser.parse_args()
    step_plot(args.signoff_dir, "doc/datasheet_step.png")
    offset_plot(args.signoff_dir, "doc/datasheet_offset.png")
    delay_plot(args.work, "doc/datasheet_delay.png")


if __name__ == "__main__":
    main()
