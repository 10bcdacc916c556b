#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import dco_frequency_per_cycle, edge_times, phase_error_sequence, read_waveforms


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the lock transient of a loop run.")
    parser.add_argument("waves", help="wrdata file of the loop run")
    parser.add_argument("png", help="figure to write")
    parser.add_argument("--title", required=True, help="name of the run")
    parser.add_argument("--tdc-step", type=float, required=True, help="TDC step in s")
    parser.add_argument("--tdc-offset", type=float, default=0.0, help="fb delay at zero phase error in s")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", 1.8)))
    parser.add_argument("--ref", default="v(ref)")
    parser.add_argument("--fb", default="v(fb)")
    parser.add_argument("--dco", default="v(dco)")
    parser.add_argument("--start", type=float, default=None,
                        help="start of the plotted window in s (default: the first fb edge)")
    args = parser.parse_args(argv)

    waves = read_waveforms(args.waves, (args.ref, args.fb, args.dco))
    t = waves["time"]
    ref_edges = edge_times(t, waves[args.ref], args.vdd / 2)
    fb_edges = edge_times(t, waves[args.fb], args.vdd / 2)
    dco_edges = edge_times(t, waves[args.dco], args.vdd / 2)

    phase_times, phase = phase_error_sequence(
        ref_edges, fb_edges, args.tdc_step, args.tdc_offset,
        fb_edges[0] if args.start is None else args.start, t[-1]
    )
    cycle_times, frequency = dco_frequency_per_cycle(dco_edges, ref_edges)

    figure, (phase_axis, frequency_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    phase_axis.step(phase_times * 1e6, phase, where="post", color="tab:blue")
    for bound in (-2, 2):
        phase_axis.axhline(bound, color="grey", linestyle=":", linewidth=0.8)
    phase_axis.set_ylabel("phase error (steps)")
    frequency_axis.step(cycle_times * 1e6, frequency / 1e6, where="post", color="tab:red")
    frequency_axis.ticklabel_format(axis="y", useOffset=False)
    frequency_axis.set_ylabel("DCO (MHz)")
    frequency_axis.set_xlabel("time (us)")
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
