import argparse
import glob
import os
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

parser = argparse.ArgumentParser()
parser.add_argument("--schematic", help="ring bench folder of a schematic run")
parser.add_argument("--extracted", nargs="*", default=[], help="ring bench folders of extracted runs, one a corner")
parser.add_argument("--title", default="")
parser.add_argument("png")
arguments = parser.parse_args()


# Mean frequency of the rising crossings at half swing in the second half of the run, as the
# ring bench measures its band runs.
def frequency(path):
    data = np.loadtxt(path, skiprows=1)
    time, clock = data[:, 0], data[:, 1]
    half = time >= time[-1] / 2
    time, clock = time[half], clock[half]
    level = 0.5 * (clock.min() + clock.max())
    above = clock >= level
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rising) < 3:
        raise SystemExit(f"{path}: {len(rising)} rising edges in the second half, a frequency needs 3")
    crossings = time[rising] + (level - clock[rising]) * (time[rising + 1] - time[rising]) / (clock[rising + 1] - clock[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def curves(folder):
    result = {}
    for path in glob.glob(os.path.join(folder, "ring_b*_c*.txt")):
        match = re.fullmatch(r"ring_b(\d)_c(\d+)\.txt", os.path.basename(path))
        if match:
            result.setdefault(int(match.group(1)), []).append((int(match.group(2)), frequency(path)))
    if not result:
        raise SystemExit(f"{folder}: no band runs (ring_bS_cC.txt)")
    return {stages: sorted(points) for stages, points in result.items()}


def corner(folder):
    return os.path.basename(os.path.normpath(folder))


colours = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
labelled = set()


def label_band(stages, codes, values):
    if stages not in labelled:
        labelled.add(stages)
        axes.annotate(f"{stages} stages", (codes[-1], values[-1] / 1e6), textcoords="offset points", xytext=(4, -3),
                      fontsize=8)


# EXTRACTED
for folder in arguments.extracted:
    name = corner(folder)
    for index, (stages, points) in enumerate(sorted(curves(folder).items())):
        codes, values = zip(*points)
        axes.plot(codes, np.array(values) / 1e6, "-o", markersize=3, color=colours.get(name, "tab:gray"),
                  label=f"extracted dco, {name}" if index == 0 else None)
        label_band(stages, codes, values)

# SCHEMATIC
if arguments.schematic:
    name = corner(arguments.schematic)
    for index, (stages, points) in enumerate(sorted(curves(arguments.schematic).items())):
        codes, values = zip(*points)
        axes.plot(codes, np.array(values) / 1e6, "--", color="black", linewidth=1,
                  label=f"schematic dco, {name}" if index == 0 else None)
        label_band(stages, codes, values)

for limit in (400, 800):
    axes.axhline(limit, color="gray", linewidth=0.6, linestyle=":")
axes.set_xlim(0, 290)
axes.set_xlabel("DAC code")
axes.set_ylabel("frequency at clk_out (MHz)")
axes.set_title(arguments.title, fontsize=9)
axes.grid(True, linewidth=0.3)
axes.legend(fontsize=8, loc="upper right")
figure.tight_layout()
figure.savefig(arguments.png, metadata={"Software": "doc/plots/tuning_curves.py", "Description": arguments.title})
