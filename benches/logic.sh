#!/bin/bash
set -u

out="${SIGNOFF_DIR:-build/logic}"
source benches/run_cpu.sh
mkdir -p "$out"

fail() {
    echo "logic: $*" >&2
    exit 1
}

for tool in make verilator iverilog vvp g++ ar; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

# BUILD
# Everything is built under the output folder, so the run leaves the project's build alone.
build="$out/build"
make --no-print-directory BUILD="$build" "$build/bin/logic-bench" "$build/obj/logic/reset_tb.vvp" \
    > "$out/build.log" 2>&1 || { tail -40 "$out/build.log" >&2; fail "build failed, see $out/build.log"; }

# RESET TEST
vvp -n "$build/obj/logic/reset_tb.vvp" > "$out/reset.log" 2>&1 \
    || { tail -20 "$out/reset.log" >&2; fail "reset test could not run, see $out/reset.log"; }
unknowns=$(awk '/^reset_unknowns = [0-9]+$/ { value = $3 } END { if (value != "") print value }' "$out/reset.log")
[ -n "$unknowns" ] || fail "reset test printed no reset_unknowns"

# VERILATED BENCH
# The loop model runs at each corner's parameters, the nominal corner first. The bench
# exits 1 when a check fails; only a missing count means it did not run.
params=${LOGIC_PARAMS:-tests/cases/model/tt.params tests/cases/model/ss_hot.params tests/cases/model/ff_cold.params tests/cases/model/slow.params tests/cases/model/fast.params}
# Temperature and supply ramps between the measured ends of each process (make drift-params),
# from either end, and on made-up pairs: one the slow path holds, and one beyond its reach
# whose window pin and lol the bench expects. make logic-test reads the same list.
if [ -z "${LOGIC_DRIFT+set}" ]; then
    drift=$(cat benches/logic/drift_pairs.txt) || fail "no benches/logic/drift_pairs.txt"
    [ -n "$drift" ] || fail "benches/logic/drift_pairs.txt is empty"
else
    drift=$LOGIC_DRIFT
fi
# shellcheck disable=SC2086
"$build/bin/logic-bench" $params $drift > "$out/bench.log" 2>&1
status=$?
failures=$(awk '/^failures = [0-9]+$/ { value = $3 } END { if (value != "") print value }' "$out/bench.log")
cases=$(awk '/^cases = [0-9]+$/ { value = $3 } END { if (value != "") print value }' "$out/bench.log")
[ -n "$failures" ] && [ -n "$cases" ] || { tail -20 "$out/bench.log" >&2; fail "bench crashed (status $status)"; }
[ "$status" -eq 0 ] || [ "$failures" -gt 0 ] || fail "bench exited with status $status and no failure"
grep '  FAIL' "$out/bench.log" >&2

echo "failures = $failures"
echo "cases = $cases"
echo "reset_unknowns = $unknowns"

# CPU
run_cpu "$out/times.txt"
