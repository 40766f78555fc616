#!/usr/bin/env bash
set -euo pipefail
source benches/run_cpu.sh
dir=$(mktemp -d)
trap 'rm -rf "$dir"' EXIT
failed=0

check() {
    if [ "$2" = "$3" ]; then
        echo "pass $1"
    else
        echo "FAIL $1: got '$2', want '$3'"
        failed=1
    fi
}

# Known times
printf '0m0.010s 0m0.002s\n2m3.500s 0m1.250s\n' > "$dir/known"
check "minutes and seconds" "$(run_cpu_figure "$dir/known")" "run_cpu_s = 124.8"
printf '0m0.010s 0m0.002s\n0m0.000s 0m0.000s\n' > "$dir/idle"
check "no children" "$(run_cpu_figure "$dir/idle")" "run_cpu_s = 0.0"

# A child that burns about half a second, counted once it has been waited for
( source benches/run_cpu.sh
  awk 'BEGIN { for (k = 0; k < 3e7; k++) s += k }'
  run_cpu "$dir/child" ) > "$dir/child.out"
burned=$(sed -n 's/^run_cpu_s = //p' "$dir/child.out")
check "child counted" "$(awk -v s="$burned" 'BEGIN { print (s >= 0.1 && s < 20) ? "yes" : "no " s }')" yes

# Garbled or missing input fails
for text in '' 'garbled\n' '0m0.010s 0m0.002s\n' '0m0.010s 0m0.002s\n2m3.5 0m1.2s\n' '0m0.010s 0m0.002s\n1.5s 2s\n'; do
    printf "$text" > "$dir/bad"
    if run_cpu_figure "$dir/bad" > /dev/null 2>&1; then
        check "garbled '$text' fails" passed failed
    else
        check "garbled '$text' fails" failed failed
    fi
done
if run_cpu_figure "$dir/none" > /dev/null 2>&1; then check "missing file fails" passed failed; else check "missing file fails" failed failed; fi

[ "$failed" -eq 0 ] && echo "run_cpu checks: all passed"
exit "$failed"
