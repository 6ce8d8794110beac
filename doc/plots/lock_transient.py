import argparse
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

parser = argparse.ArgumentParser()
parser.add_argument("source", choices=["model", "transistors"])
parser.add_argument("run", help="trace of aclk_model coldstart, or the folder of a loop bench run")
parser.add_argument("png")
parser.add_argument("--ratio", type=int, default=16)
parser.add_argument("--title", default="")
arguments = parser.parse_args()

target = arguments.ratio * 50.0


def fail(text):
    raise SystemExit(f"lock_transient: {text}")


# Rising crossings at half swing, interpolated between points.
def rising_edges(time, signal):
    level = 0.5 * (signal.min() + signal.max())
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - signal[index]) * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


# Mean frequency of the ring edges inside each reference cycle, 0 with fewer than two.
def cycle_frequencies(ring, references):
    values = []
    for start, end in zip(references[:-1], references[1:]):
        inside = ring[(ring > start) & (ring <= end)]
        values.append((len(inside) - 1) / (inside[-1] - inside[0]) if len(inside) >= 2 else 0.0)
    return np.array(values)


# MODEL TRACE
def model_run(path):
    rows = []
    with open(path) as trace:
        header = trace.readline().split()
        if header != ["time_us", "state", "band", "code", "vg", "lock", "edges", "freq_mhz"]:
            fail(f"{path}: the header is not that of aclk_model coldstart")
        for line in trace:
            fields = line.split()
            if len(fields) != 8:
                fail(f"{path}: '{line.strip()}' is garbled")
            rows.append(fields)
    if not rows:
        fail(f"{path}: no cycles")
    time = np.array([float(row[0]) for row in rows])
    states = [row[1] for row in rows]
    code = np.array([int(row[3]) for row in rows])
    lock = np.array([int(row[5]) for row in rows])
    frequency = np.array([float(row[7]) for row in rows])
    return time, states, code, lock, frequency


# TRANSISTOR RUN
# loop.txt holds time, v(ref_clk), v(clk_out), v(vdd) and i(vdd). logic_trace.txt has a line a
# reference edge, with the cosimulation host's own lines between them.
def transistor_run(folder):
    wave = os.path.join(folder, "loop.txt")
    trace = os.path.join(folder, "logic_trace.txt")
    data = np.loadtxt(wave, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 3:
        fail(f"{wave}: expected time, v(ref_clk) and v(clk_out)")
    references = rising_edges(data[:, 0], data[:, 1])
    ring = rising_edges(data[:, 0], data[:, 2])
    rows = []
    with open(trace) as lines:
        header = lines.readline().split()
        if header[:3] != ["edge", "cycle", "state"]:
            fail(f"{trace}: the header is not that of the cosimulation")
        for line in lines:
            if line.startswith("host:"):
                continue
            fields = line.split()
            if len(fields) != len(header):
                fail(f"{trace}: '{line.strip()}' is garbled")
            rows.append(dict(zip(header, fields)))
    count = min(len(rows), len(references))
    if count < 10:
        fail(f"{folder}: {count} reference edges")
    time = references[:count] * 1e6
    states = [row["state"] for row in rows[:count]]
    code = np.array([int(row["code"]) for row in rows[:count]])
    lock = np.array([int(row["lock"]) for row in rows[:count]])
    frequency = np.concatenate([[0.0], cycle_frequencies(ring, references[:count]) / 1e6])
    return time, states, code, lock, frequency


if arguments.source == "model":
    time, states, code, lock, frequency = model_run(arguments.run)
else:
    time, states, code, lock, frequency = transistor_run(arguments.run)

figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100,
                                      gridspec_kw={"height_ratios": [3, 2]})
running = frequency > 0
upper.plot(time[running], frequency[running], ".-", markersize=2, linewidth=0.8, color="tab:blue")
upper.axhline(target, color="gray", linewidth=0.6, linestyle=":")
upper.set_ylabel("ring (MHz, mean a cycle)")
upper.set_title(arguments.title, fontsize=9)
lower.step(time, code, where="post", linewidth=0.9, color="tab:orange")
lower.set_ylabel("DAC code")
lower.set_xlabel("time after reset release (us)" if arguments.source == "model" else "time (us)")

# Phases of the sequencer, named where each begins.
previous = None
for index, state in enumerate(states):
    if state != previous and state not in ("RESET", "RING_STOP", "RING_START", "DISCARD"):
        for axes in (upper, lower):
            axes.axvline(time[index], color="gray", linewidth=0.4)
        lower.annotate(state, (time[index], 1.0), xycoords=("data", "axes fraction"), rotation=90, fontsize=7,
                       va="top", ha="right")
    previous = state
locked = np.nonzero(lock)[0]
if len(locked):
    upper.axvline(time[locked[0]], color="tab:green", linewidth=1.0, label="lock flag")
    upper.legend(fontsize=8, loc="lower right")
for axes in (upper, lower):
    axes.grid(True, linewidth=0.3)
figure.tight_layout()
figure.savefig(arguments.png, metadata={"Software": "doc/plots/lock_transient.py", "Description": arguments.title})
