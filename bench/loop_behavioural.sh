#!/usr/bin/env bash
set -euo pipefail

out=${1:?usage: loop_behavioural.sh OUTDIR}
root=$(cd "$(dirname "$0")/.." && pwd)
ratio=16

# LIBRARIES
# The logic's host presets a code 1 % slow (code 128 on this ring) and the ring's own K.
"$root/bench/build_cosim.sh" "$out" -GRATIO=$ratio -GBAND=0 -GCODE=128 -GGAIN=61 -GFREEZE_MAX=255 > /dev/null
out=$(cd "$out" && pwd)

# RUN
rm -f "$out/logic_trace.txt" "$out/loop_behavioural.txt"
cp "$root/bench/loop_behavioural.sp" "$out/"
(cd "$out" && ngspice -b loop_behavioural.sp > loop_behavioural.log 2>&1) || {
    tail -20 "$out/loop_behavioural.log" >&2
    echo "loop_behavioural: ngspice failed; see $out/loop_behavioural.log" >&2
    exit 1
}
for file in logic_trace.txt loop_behavioural.txt; do
    [ -s "$out/$file" ] || { echo "loop_behavioural: $out/$file is missing or empty" >&2; exit 1; }
done

# FIGURES
# Reference edges are the upward crossings of 0.9 V. Cycle c runs from the edge of cycle c
# to that of c + 1, so cycles 25 to 40 span the edges of cycles 25 and 41.
awk -v ratio=$ratio -v trace="$out/logic_trace.txt" '
    BEGIN {
        getline header < trace
        n = split(header, names, " ")
        for (i = 1; i <= n; i++) column[names[i]] = i
        if (!("edge" in column) || !("cycle" in column) || !("lock" in column)) { print "loop_behavioural: bad trace header" > "/dev/stderr"; failed = 1; exit 1 }
        rows = 0
        while ((getline line < trace) > 0) {
            # The host writes its read-back result into the trace between the cycle lines.
            if (line ~ /^host: mismatch/) { print "loop_behavioural: " line > "/dev/stderr"; mismatch = 1; continue }
            if (line == "host: ok") { host_ok = 1; continue }
            split(line, field, " ")
            rows++
            edge_of[field[column["cycle"]]] = field[column["edge"]]
            cycle_at[rows] = field[column["cycle"]]
            lock_at[rows] = field[column["lock"]]
        }
    }
    NR == 1 {
        for (i = 1; i <= NF; i++) { if ($i == "v(ref_a)") ref_column = i; if ($i == "v(phase)") phase_column = i }
        if (!ref_column || !phase_column) { print "loop_behavioural: the waveform has no v(ref_a) or v(phase)" > "/dev/stderr"; failed = 1; exit 1 }
        next
    }
    {
        ref = $ref_column
        phase = $phase_column
        if (NR > 2 && last_ref < 0.9 && ref >= 0.9) {
            edges++
            fraction = (0.9 - last_ref) / (ref - last_ref)
            phase_at_edge[edges] = last_phase + fraction * (phase - last_phase)
        }
        last_ref = ref
        last_phase = phase
    }
    END {
        if (failed) exit 1
        if (mismatch || !host_ok) { print "loop_behavioural: the host did not read back every register it wrote" > "/dev/stderr"; exit 1 }
        if (rows == 0 || !(0 in edge_of) || !(41 in edge_of)) { print "loop_behavioural: the trace does not reach cycle 41" > "/dev/stderr"; exit 1 }
        if (edges < edge_of[41]) { print "loop_behavioural: the waveform ends before cycle 41" > "/dev/stderr"; exit 1 }
        if (lock_at[rows] != 1) { print "loop_behavioural: no lock, the lock flag is 0 at the last cycle" > "/dev/stderr"; no_lock = 1 }
        else {
            held = rows
            while (held > 1 && lock_at[held - 1] == 1 && cycle_at[held - 1] >= 0) held--
            printf "lock_cycles = %d\n", cycle_at[held]
        }
        cycles = phase_at_edge[edge_of[41]] - phase_at_edge[edge_of[25]]
        printf "ferr16_pct = %.4f\n", 100 * (cycles / (16 * ratio) - 1)
        printf "last_cycle = %d\n", cycle_at[rows]
        if (no_lock) exit 1
    }' "$out/loop_behavioural.txt"
