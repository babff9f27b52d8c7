#!/usr/bin/env bash
# Runs each block's shortest bench once at the crossings of the specification's ranges and
# writes doc/crossings.md. It runs outside CI. A bench that fails is written down as it failed.
set -uo pipefail
cd "$(dirname "$0")/.."

SIGNOFF=${SIGNOFF:-signoff}
JOBS=${JOBS:-3}
OUT=build/crossings
REPORT=doc/crossings.md
BENCHES=(law loop compare startup buffer eye sink_loop ripple sequence)
CROSSINGS=(
  "fast_hot|--at vdd=1.08 --at vdd33=3.0|ff, 70 C, 1.08 and 3.0 V, passives bcs"
  "ss_bcs|--at temp=0|ss, 0 C, 1.08 and 3.0 V, passives bcs"
  "ss_bcs|--at temp=70|ss, 70 C, 1.08 and 3.0 V, passives bcs"
  "ff_wcs|--at temp=0|ff, 0 C, 1.32 and 3.6 V, passives wcs"
  "ff_wcs|--at temp=70|ff, 70 C, 1.32 and 3.6 V, passives wcs"
  "slow_cold|--at vdd=1.32 --at vdd33=3.6|ss, 0 C, 1.32 and 3.6 V, passives wcs"
)

run_one() {
  local bench=$1 index=$2
  IFS='|' read -r corner at label <<< "${CROSSINGS[$index]}"
  local extra=""
  [ "$bench" = eye ] && extra="--at bitrate=5e9"
  # The comparator bench has no VDDH, and signoff refuses a parameter that a deck never uses.
  [ "$bench" = compare ] && at=$(echo "$at" | sed 's/--at vdd33=[^ ]*//')
  local command="$SIGNOFF sim crossings/crossings.toml $bench --corner $corner $at $extra --samples 0 --schematic -j 1"
  echo "$command" > "$OUT/$bench.$index.cmd"
  $command --out "$OUT/$bench.$index" > "$OUT/$bench.$index.log" 2>&1
}

if [ "${1:-}" = one ]; then
  run_one "$2" "$3"
  exit 0
fi

if [ "${1:-}" != report ]; then
  mkdir -p "$OUT"
  for bench in "${BENCHES[@]}"; do
    for index in "${!CROSSINGS[@]}"; do
      echo "$bench $index"
    done
  done | xargs -P "$JOBS" -n 2 "$0" one
fi

# REPORT
{
  echo "# Crossings"
  echo
  echo "Each block's shortest bench was run once on the schematics at the crossings of the specification's"
  echo "ranges by \`make crossings\` (\`crossings/run.sh\`) on $(date -u +%Y-%m-%d). These runs are outside CI."
  echo "The lines under each run are signoff's own, copied unchanged, misses and errors included."
  echo "The eye bench runs at 5 Gb/s only, so its lines for row eye_10g give the 5 Gb/s opening, not the 10 Gb/s one."
  echo
  for index in "${!CROSSINGS[@]}"; do
    IFS='|' read -r corner at label <<< "${CROSSINGS[$index]}"
    echo "## $label"
    echo
    for bench in "${BENCHES[@]}"; do
      echo "### $bench"
      echo
      echo '```'
      echo "\$ $(cat "$OUT/$bench.$index.cmd" 2>/dev/null || echo "(not run)")"
      grep -E "^($bench |row |SIGNOFF|Error|error)" "$OUT/$bench.$index.log" 2>/dev/null || echo "(no output: the run did not finish)"
      echo '```'
      echo
    done
  done
} > "$REPORT"
echo "wrote $REPORT"
