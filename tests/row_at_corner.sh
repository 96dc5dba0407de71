#!/usr/bin/env bash
# One row of one bench at one corner and temperature
# usage: tests/row_at_corner.sh CONFIG BENCH CORNER TEMP ROW
set -uo pipefail
config=$1 bench=$2 corner=$3 temp=$4 row=$5

echo "row_at_corner: signoff sim $config $bench --corner $corner --at temp=$temp --out build/row_at_corner/$bench"
out=$(signoff sim "$config" "$bench" --corner "$corner" --at "temp=$temp" --out "build/row_at_corner/$bench" 2>&1)
echo "$out"

# met only when signoff printed the row as met; the exit status is not
# used, because a row of the same bench that belongs to another corner is
# printed as not measured there
if grep -q "^row $row, met" <<< "$out"; then
  echo "row_at_corner: row $row met at $corner, $temp C"
  exit 0
fi
echo "row_at_corner: row $row not met at $corner, $temp C"
exit 1
