# Loop bench lost the status of its table job

## What failed

In the clean-clone CI run of e13850e the loop bench at ff_cold printed every loop figure (lock at
cycle 21, ferr16 0.027 %, 25 cycles held in the narrow gear) and then stopped with

    bench/closed_loop.sh: line 653: wait: pid 25744 is not a child of this shell
    closed_loop: the block runs for the model failed

so lock_cycles, lock_ferr, model_agreement, loop_preset_offset and loop_narrow_held gave no value
at ff_cold, and CI failed. The table job's own log ended normally and it had written its CPU
file, so the tables were complete. The runs of a784a05 and 7c7766e passed with the same script.

## Cause

The model tables for the agreement run in a background job that starts before the loop
transient, and the bench waits for it by pid after the transient, about ten minutes later at
ff_cold. Bash keeps a finished job's exit status for a later `wait`, but drops it when a new
child is given the same pid. pid_max is 32768 here, and the sign-off's parallel benches fork
thousands of processes in that time (every ngspice run, awk and sleep), so the pid can come round
again before the wait. The wait then fails on a job that had succeeded.

## Fix

The table job writes its exit status to tables.status, and the bench fails unless that file
reads 0. The wait stays only to let a job that is still running finish. The inner subshell keeps
errexit, so a failing step still ends the job with its status.
