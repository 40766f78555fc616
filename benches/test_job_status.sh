#!/usr/bin/env bash
set -u
source "$(dirname "$0")/job_status.sh"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

expect() {
    local what=$1 want=$2 got=$3
    if [ "$got" -eq "$want" ]; then
        echo "ok: $what"
    else
        echo "FAIL: $what: status $got, expected $want"
        failures=$((failures + 1))
    fi
}

# WAITED NORMALLY
bash -c 'sleep 0.2; echo 3 > "$1"; exit 3' job "$work/three" &
job_status $! "$work/three"
expect "a running job's status" 3 $?

bash -c 'echo 0 > "$1"' job "$work/zero" &
job_status $! "$work/zero"
expect "a job that ends at once" 0 $?

# PID NO LONGER KNOWN
# The first wait takes the status, so the second finds no such child, as after a
# pid taken by a later child.
bash -c 'echo 5 > "$1"; exit 5' job "$work/five" &
pid=$!
wait "$pid"
job_status "$pid" "$work/five"
expect "a forgotten pid read from its file" 5 $?

bash -c 'echo 0 > "$1"' job "$work/forgotten" &
pid=$!
wait "$pid"
job_status "$pid" "$work/forgotten"
expect "a forgotten pid that ended well" 0 $?

# NO STATUS
bash -c 'exit 0' job &
pid=$!
wait "$pid"
job_status "$pid" "$work/missing"
expect "no status file fails" 127 $?

bash -c 'kill -TERM $$' &
job_status $! "$work/killed"
expect "a job killed before writing its status fails" 127 $?

printf 'garbled\n' > "$work/garbled"
bash -c 'exit 0' job &
pid=$!
wait "$pid"
job_status "$pid" "$work/garbled"
expect "a garbled status file fails" 127 $?

: > "$work/empty"
bash -c 'exit 0' job &
pid=$!
wait "$pid"
job_status "$pid" "$work/empty"
expect "an empty status file fails" 127 $?

# STARTED BY job_start
job_start "$work/started" env GREETING=hello bash -c 'echo "$GREETING"; exit 4' > "$work/started.out"
job_status $! "$work/started"
expect "a started job's own exit status" 4 $?
if [ "$(cat "$work/started.out")" = "hello" ]; then
    echo "ok: a started job keeps its environment and output"
else
    echo "FAIL: a started job lost its environment or output"
    failures=$((failures + 1))
fi

echo stale > "$work/stopped"
job_start "$work/stopped" sleep 30
pid=$!
sleep 0.2
kill -- -"$pid"
job_status "$pid" "$work/stopped"
expect "a job stopped as a group leaves no status, not an old one" 127 $?

[ "$failures" -eq 0 ] || { echo "job status checks: $failures failed"; exit 1; }
echo "job status checks: all passed"
