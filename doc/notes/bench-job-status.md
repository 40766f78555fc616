# Loop bench lost the status of its characterisation

## What we saw

The clean-clone run of `.ci/run` at 02374a1 stopped the loop bench at tt with "wait: pid 21297 is not a child of this shell" and "the characterisation failed", although the characterisation had written its parameters and its log ended normally. The settling run and the ten-cycle run had both completed. The same bench at ss_hot and ff_cold in that run, and at tt in an earlier run of the same script, passed. Every row of the loop bench at tt (`lock_typical`, `lock_corners`, `power`, `model_agreement`) therefore gave no value, and the run ended in SIGNOFF FAIL.

## Cause

The bench starts the characterisation in the background, does about ten minutes of other work, and then waits for it by its pid. bash keeps the status of a reaped background child until it is waited for, but drops it once a later child of the same shell is given the same pid. The host's `pid_max` is 32768, and CI forks quickly enough to wrap it in minutes (the pids of the run went from 21,389 to about 450 between 07:06 and 07:10). A later child of the bench's shell therefore took pid 21297, and `wait` no longer knew the characterisation. The ngspice decks, the ten-cycle subshell and the model bench's jitter sources are waited for in the same way and could fail alike.

## Fix

Each long background job is now started by `job_start` (in `benches/job_status.sh`), which writes the job's exit status to a file as its last step, and `job_status` waits for the pid and then reads the file, so a pid that bash has forgotten still gives the job's own status. A job killed before it writes the file, a missing file and a garbled one give a failure. `job_start` runs the job in a process group of its own, so the bench still stops a deck, the characterisation or the jitter sources as a group on a failure. `benches/test_job_status.sh`, in `make test-benches`, checks a waited job, a forgotten pid with its status file, a killed job, a missing, empty or garbled file, a started job's status, environment and output, and a group stopped before it wrote its status.
