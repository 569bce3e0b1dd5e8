#!/usr/bin/env bash
# The wt_cal testbench must count failures on a missing or garbled line model table
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
bench=$root/build/sar/tb_wt_cal.vvp
table=${1:-$root/tests/sar/line_model.txt}
work=$root/build/sar/table_cases
missed=0

[ -f "$bench" ] || { echo "table_cases: build $bench first (make test-sar)"; exit 1; }
rm -rf "$work"
mkdir -p "$work"

# Every case must print a failure count above zero. The bench exits non-zero when it counts a
# failure, so its status is not used.
run_case() {
  local name=$1 file=$2 count
  count=$({ vvp -n "$bench" +line_model="$file" 2>&1 || true; } |
    awk '$1 == "failures" {print $3}')
  if [ -z "$count" ]; then
    echo "table_cases: $name printed no failure count"
    missed=$((missed + 1))
  elif [ "$count" -eq 0 ]; then
    echo "table_cases: $name passed the bench"
    missed=$((missed + 1))
  else
    echo "table_cases: $name counted $count failures"
  fi
}

run_case "missing table" "$work/none.txt"

if [ ! -f "$table" ]; then
  echo "table_cases: no table $table to garble"
  exit 1
fi

# Garbled copies, each changing the first data line or dropping the last one
first=$(awk '!/^[ \t]*(#|$)/ {print NR; exit}' "$table")
last=$(awk '!/^[ \t]*(#|$)/ {n = NR} END {print n}' "$table")
[ -n "$first" ] || { echo "table_cases: $table has no data line"; exit 1; }

awk -v n="$first" 'NR == n {NF = NF - 1} {print}' "$table" > "$work/short.txt"
awk -v n="$first" 'NR == n {$5 = $5 "x"} {print}' "$table" > "$work/letter.txt"
awk -v n="$first" 'NR == n {$6 = "1e"} {print}' "$table" > "$work/exponent.txt"
awk -v n="$first" 'NR == n {$1 = "typical"} {print}' "$table" > "$work/corner.txt"
awk -v n="$first" 'NR == n {$3 = $3 * 2} {print}' "$table" > "$work/period.txt"
awk -v n="$first" 'NR == n {$7 = -$7} {print}' "$table" > "$work/negative.txt"
awk -v n="$first" '{print} NR == n {print}' "$table" > "$work/duplicate.txt"
awk -v n="$last" 'NR != n {print}' "$table" > "$work/dropped.txt"

for name in short letter exponent corner period negative duplicate dropped; do
  run_case "$name" "$work/$name.txt"
done

[ "$missed" -eq 0 ] || { echo "table_cases: $missed cases missed"; exit 1; }
echo "table_cases PASS"
