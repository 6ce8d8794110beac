import argparse
import math
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

parser = argparse.ArgumentParser()
parser.add_argument("run", help="folder of one run of bench/jitter.sh")
parser.add_argument("png")
arguments = parser.parse_args()

labels = {
    "stage": "ring stages",
    "gate": "band gate",
    "slice_pfet": "header pfets",
    "slice_resistor": "header resistors",
    "slice_switch": "header switches",
    "boost": "boost",
    "boost_resistor": "boost resistor",
    "follower": "boost follower",
    "dac": "DAC on vg",
}

# PHASE NOISE BY SOURCE
with open(os.path.join(arguments.run, "phase_noise.txt")) as table:
    names = table.readline().split()[1:]
    rows = [[float(field) for field in line.split()] for line in table if line.strip()]
# Offsets past an eighth of f0 are left out, where the noise no longer reads as slow phase.
rows = [row for row in rows if row[0] <= 1.0001e8]
frequencies = [row[0] for row in rows]
total = [10 * math.log10(sum(10 ** (value / 10) for value in row[1:])) for row in rows]

figure, (noise, sensitivity) = plt.subplots(1, 2, figsize=(10, 4), dpi=80)
for index, name in enumerate(names):
    noise.semilogx(frequencies, [row[index + 1] for row in rows], label=labels.get(name, name))
noise.semilogx(frequencies, total, "k", linewidth=2, label="sum")
noise.set_ylim(-170, -40)
noise.set_xlabel("offset (Hz)")
noise.set_ylabel("L (dBc/Hz)")
noise.set_title("Phase noise by source, free-running ring")
noise.grid(True, which="both", alpha=0.3)
noise.legend(fontsize=7, ncol=2)

# SENSITIVITY BY NODE
for node in ["n1", "s1", "s2", "s3", "vring"]:
    with open(os.path.join(arguments.run, "isf_" + node + ".txt")) as table:
        table.readline()
        points = [[float(field) for field in line.split()] for line in table if line.strip()]
    sensitivity.plot([point[0] for point in points], [point[1] * 1e-3 for point in points], "o-", markersize=3, label=node)
sensitivity.set_xlabel("phase after the rising edge of clk_int (cycles)")
sensitivity.set_ylabel("shift per charge (ps/fC)")
sensitivity.set_title("Impulse sensitivity, extracted ring")
sensitivity.grid(True, alpha=0.3)
sensitivity.legend(fontsize=7)

figure.tight_layout()
figure.savefig(arguments.png)
