#!/usr/bin/env bash
# tools/test.sh -- the body of `make test`, after the library and the characterisation are built from source:
# tcltest, then `signoff run` on every configuration that exists, whole, then the open items.
# Every part runs even when an earlier one fails; the exit status is non-zero if any failed.
set -uo pipefail
jobs=$(nproc)
status=0

tclsh tests/all.tcl | tee build/tcltest.txt
[ "${PIPESTATUS[0]}" -eq 0 ] || status=1
summary=$(tail -n 1 build/tcltest.txt)

verdicts=()
for config in signoff/stacks.toml signoff/bor18.toml; do
  signoff run "$config" -j "$jobs" | tee "build/signoff-$(basename "$config" .toml).txt"
  [ "${PIPESTATUS[0]}" -eq 0 ] || status=1
  verdicts+=("$(tail -n 1 "build/signoff-$(basename "$config" .toml).txt")")
done

echo
echo "== open items: signoff/pending"
grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$'
echo
echo "== summary"
printf '%s\n' "${verdicts[@]}"
echo "$summary"
exit $status
