#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  One block bench at one corner crossing
# ---------------------------------------------------------------------------

set -u
corner=$1
bench=$2
config=${CROSSINGS_CONFIG:-crossings/crossings.toml}
folder=${CROSSINGS_BUILD:-build/crossings}/$corner/$bench
log=$folder.log

# the loop row asks for both ends of the input range
extra=()
[ "$bench" = loop ] && extra=(--at iin=0.5u,32u)

mkdir -p "$(dirname "$folder")"
echo "crossings: $bench at $corner"

# signoff sim exits 1 both on a broken run and on a missed row, so the status
# is written down and the caller decides.
started=$(date -u '+%Y-%m-%d %H:%M UTC')
start=$(date +%s)
signoff sim "$config" "$bench" --corner "$corner" --schematic --samples 0 -j 1 \
  "${extra[@]}" --out "$folder" > "$log" 2>&1
status=$?

# The leaves are tuned while a long run goes on, so each run keeps the
# checksums of the netlists it simulated.
{
  echo "exit status = $status"
  echo "started     = $started"
  echo "seconds     = $(( $(date +%s) - start ))"
  echo "netlists:"
  (cd "$folder" && md5sum netlists/*.spice | sed 's/^/  /')
} >> "$log"
exit 0
