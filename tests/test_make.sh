#!/usr/bin/env bash
# The make targets' own argument checks: a corner or temperature that the project doesn't have must
# stop make with a message that lists the corners, before any simulation starts.
set -u
fails=0 passes=0
check() {  # check NAME EXPECTED_TEXT make-args...
  local name=$1 want=$2; shift 2
  local out
  out=$(make --no-print-directory -s "$@" 2>&1); local rc=$?
  if [ $rc -ne 0 ] && grep -q -- "$want" <<<"$out"; then
    passes=$((passes+1))
  else
    echo "FAIL $name: exit $rc, output: $out"; fails=$((fails+1))
  fi
}
check unknown_corner "the corners are tt, ss and ff" sim CORNER=nokit
check unknown_corner_testmode "by name tt, ss_cold, ss_hot, ff_hot" testmode CORNER=sf
check bad_temp "TEMP is a whole number" sim CORNER=ss TEMP=hot
echo "test_make: $passes passed, $fails failed"
[ $fails -eq 0 ]
