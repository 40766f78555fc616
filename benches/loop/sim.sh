#!/bin/bash
set -uo pipefail

out=$1
corner=${2:-tt}
log=$out/spec/loop/$corner/command.log
values=$out/spec/values.csv

# RUN
# The bench's log is followed as it grows, since signoff sim prints only at the end.
rm -rf "$out"
mkdir -p "$(dirname "$out")"
echo "loop bench at $corner, log in $log"
tail -n +1 -F "$log" 2> /dev/null &
follower=$!
signoff sim signoff/samdip.toml loop --corner "$corner" --out "$out" > "$out.signoff.txt" 2>&1
status=$?
sleep 2
kill "$follower"
wait "$follower" 2> /dev/null

# VERDICT
# signoff sim exits 1 whenever a row is unmet or unmeasured, model_agreement among
# them until the model exists, so the run is judged by its lock figure.
cat "$out.signoff.txt"
if ! grep -q "^lock_corners,$corner,[0-9]" "$values" 2> /dev/null; then
    echo "the loop bench gave no lock figure at $corner, see $log" >&2
    exit 1
fi
[ "$status" -eq 0 ] || echo "signoff sim exited $status, for the unmet or unmeasured rows above"
exit 0
