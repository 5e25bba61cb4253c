#!/usr/bin/env python3
"""Model bench: the driver's tap pulses, its output impedance and the duty path at one corner, the logic trained
around the model built from them, and the model's eyes at the codes it found."""

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from minpex import bench, blocks, model  # noqa: E402
from minpex.bench import BenchError, environment  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="also write the bathtub PNG here")
    parser.add_argument("--transistor-height-mv", type=float,
                        help="the transistor lane's far-end eye height at this corner, for model_error_pct")
    args = parser.parse_args()

    _, _, folder = environment()
    # the same corner's model is trained at 5 Gb/s too, for the half_rate figures
    trained = blocks.trained_lane(args.plot or str(folder / "bathtub.png"), rates=(1,))
    _, result = blocks.compare(args.transistor_height_mv, trained=trained)

    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(bench.clock_comment(trained.clock, bench.centring_code(os.environ.get("SIGNOFF_CORNER", "unknown"))))
    print("# half_rate: the logic trained at 5 Gb/s around the same model, eyes on the data bit of 200 ps")
    print(f"# noise assumed: {model.RANDOM_JITTER * 1e12:g} ps rms random jitter, "
          f"{model.VOLTAGE_NOISE * 1e3:g} mV rms at the far end, error rate {model.BER_TARGET:g}")

    # make modes: every swing code trained at every rate
    if os.environ.get("MODES_TABLE") == "1":
        header, cells, _ = environment()
        for (swing, rate), found in blocks.modes_table(folder / "modes", header, cells, trained):
            for name, value in found.items():
                print(f"swing{swing}_rate{rate}_{name} = {value:.4g}" if isinstance(value, float)
                      else f"swing{swing}_rate{rate}_{name} = {value}", flush=True)
        print("# swingS_rateR: the model with the driver at swing code S, trained at MODE rate R (10, 5, 2.5 Gb/s)")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu: {usage.ru_utime + usage.ru_stime:.0f} s in ngspice and Icarus")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, FileNotFoundError, ValueError) as error:
        sys.exit(f"model bench: {error}")
