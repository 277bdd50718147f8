#!/bin/bash
set -u
config=${1:-signoff/crossing.toml}
mkdir -p build/logs

# UNIT TESTS
tclsh tests/run.tcl 2>&1 | tee build/logs/unit.txt
unit_status=${PIPESTATUS[0]}
unit_line=$(tail -n 1 build/logs/unit.txt)
if [[ $unit_line =~ ^unit\ tests:\ ([0-9]+)\ passed,\ ([0-9]+)\ failed,\ ([0-9]+)\ skipped$ ]]; then
    unit_passed=${BASH_REMATCH[1]}
    unit_failed=${BASH_REMATCH[2]}
    unit_skipped=${BASH_REMATCH[3]}
else
    echo "check: the unit test runner gave no summary" >&2
    unit_passed=0
    unit_failed=1
    unit_skipped=0
fi

# SIGN-OFF
signoff run "$config" 2>&1 | tee build/logs/signoff.txt
signoff_status=${PIPESTATUS[0]}
verdict=$(tail -n 1 build/logs/signoff.txt)
signoff_passed=$(grep -c '^PASS ' build/logs/signoff.txt)
signoff_failed=$(grep -c -E '^(FAIL|ERROR) ' build/logs/signoff.txt)
signoff_open=$(grep -c '^OPEN ' build/logs/signoff.txt)
case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) signoff_failed=$((signoff_failed + 1)); echo "check: sign-off verdict: $verdict" >&2 ;;
esac

# PENDING LIST
echo
echo "signoff/pending:"
cat signoff/pending
echo

status=0
[ "$unit_status" -eq 0 ] || status=1
[ "$signoff_status" -eq 0 ] || status=1
[ "$unit_failed" -eq 0 ] && [ "$signoff_failed" -eq 0 ] || status=1
echo "open on the pending list: $signoff_open sign-off checks; skipped unit tests: $unit_skipped"
echo "$((unit_passed + signoff_passed)) passed, $((unit_failed + signoff_failed)) failed"
exit $status
