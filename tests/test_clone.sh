#!/usr/bin/env bash
# The README's commands on a fresh clone: each simulation target builds what it needs first (the
# sequencer for d_cosim, the drawn core's GDS and its extraction), and the layout builds from nothing.
set -u
top=$(git rev-parse --show-toplevel) || { echo "test_clone: not in a git checkout"; exit 1; }
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
git clone -q "$top" "$tmp/hokdet" || { echo "test_clone: git clone failed"; exit 1; }
cd "$tmp/hokdet" || exit 1
fails=0 passes=0
# expect NAME TARGET TEXT...: make -n TARGET on the fresh clone names every TEXT in its recipe
expect() {
  local name=$1 target=$2; shift 2
  local out; out=$(make --no-print-directory -n "$target" 2>&1); local rc=$?
  local t miss=""
  for t in "$@"; do grep -qF -- "$t" <<<"$out" || miss="$miss '$t'"; done
  if [ $rc -eq 0 ] && [ -z "$miss" ]; then passes=$((passes+1))
  else echo "FAIL $name: make -n $target exit $rc, missing:$miss"; fails=$((fails+1)); fi
}
expect sim_builds sim "iverilog" "layout/hokdet_core.py" "signoff extract signoff/core.toml hokdet_core"
expect testmode_builds testmode "iverilog" "layout/hokdet_core.py" "signoff extract signoff/core.toml hokdet_core"
expect crossings_builds crossings "iverilog" "layout/hokdet_core.py"
expect signoff_builds signoff "iverilog" "layout/hokdet_core.py"
# build for real: the sequencer, the core's GDS, its checks and extraction
if make --no-print-directory -s rtl layout >build.log 2>&1 && [ -s build/rtl/hokdet_seq.vvp ] \
   && [ -s build/layout/hokdet_core.gds ] && [ -s build/extracted/hokdet_core.spice ]; then
  passes=$((passes+1))
else
  echo "FAIL layout_from_clone: make rtl layout on a fresh clone did not leave the sequencer, the GDS and the extraction"
  tail -20 build.log; fails=$((fails+1))
fi
echo "test_clone: $passes passed, $fails failed"
[ $fails -eq 0 ]
