#!/usr/bin/env bash
set -uo pipefail
cases=tests/cases/flow
failed=0

figures() {
    awk -v corners="slow fast" -f benches/flow/figures.awk "$cases/$1" "$cases/$2" 2> /dev/null | tr '\n' ' '
}

check() {
    if [ "$2" = "$3" ]; then
        echo "pass $1"
    else
        echo "FAIL $1: got '$2', want '$3'"
        failed=1
    fi
}

refused() {
    if awk -v corners="slow fast" -f benches/flow/figures.awk "$cases/$2" "$cases/$3" > /dev/null 2>&1; then
        check "$1 fails" passed failed
    else
        check "$1 fails" failed failed
    fi
}

# Known reports
check "known report" "$(figures route_clean.json corners_known.rpt)" \
    "route_violations = 0 setup_slack_ns = 1.2585 hold_slack_ns = 0.1132 "
check "fast corner listed first" "$(figures route_clean.json corners_fast_first.rpt)" \
    "route_violations = 0 setup_slack_ns = 1.2585 hold_slack_ns = 0.1132 "
check "fast corner worse in setup" "$(figures route_clean.json corners_fast_worse.rpt)" \
    "route_violations = 0 setup_slack_ns = 0.7900 hold_slack_ns = 0.0480 "
check "negative slacks" "$(figures route_three.json corners_negative.rpt)" \
    "route_violations = 3 setup_slack_ns = -0.5120 hold_slack_ns = -0.0203 "
check "violations left by the antenna reroute" "$(figures route_repaired.json corners_known.rpt)" \
    "route_violations = 2 setup_slack_ns = 1.2585 hold_slack_ns = 0.1132 "
check "violations cleared by the antenna reroute" "$(figures route_repaired_clean.json corners_known.rpt)" \
    "route_violations = 0 setup_slack_ns = 1.2585 hold_slack_ns = 0.1132 "

# Garbled or missing input
refused "garbled slack" route_clean.json corners_garbled.rpt
refused "missing corner" route_clean.json corners_slow_only.rpt
refused "corner given twice" route_clean.json corners_twice.rpt
refused "unchecked hold" route_clean.json corners_unchecked.rpt
refused "garbled route metric" route_garbled.json corners_known.rpt
refused "no route metric" route_none.json corners_known.rpt
refused "missing corner report" route_clean.json corners_absent.rpt
refused "missing route metrics" route_absent.json corners_known.rpt

[ "$failed" -eq 0 ] && echo "flow figure checks: all passed"
exit "$failed"
