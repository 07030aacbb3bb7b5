#!/usr/bin/env bash
# Usage: bench/run_cases.sh [pass_chain] [cold_corner] [pass_level]
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
models=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.tech/combined/sky130.lib.spice
netlist=${FA28_NETLIST:-$root/build/schematic/sc8/stiltra_sc8__fa28_1.spice}
out=${BENCH_OUT:-$root/build/bench}
jobs=3

# Deck, process, temperature
runs=(
  "pass_chain tt 27"
  "cold_corner ss -40"
  "cold_corner ss 125"
  "cold_corner ff -40"
  "cold_corner tt 27"
  "pass_level ss -40"
  "pass_level tt 27"
)
selected=("$@")
[ ${#selected[@]} -eq 0 ] && selected=(pass_chain cold_corner pass_level)

temperature_tag() {
  case $1 in
    -*) printf 'n%02dC' "${1#-}" ;;
    *) printf '%03dC' "$1" ;;
  esac
}

run_one() {
  local deck=$1 process=$2 temperature=$3 dir=$4
  rm -rf "$dir"
  mkdir -p "$dir"
  echo 'set num_threads=1' > "$dir/.spiceinit"
  printf '.lib %s %s\n.temp %s\n' "$models" "$process" "$temperature" > "$dir/corner.spice"
  [ "$deck" = cold_corner ] && cp "$netlist" "$dir/"
  local command="cd $dir && ngspice -b $root/bench/$deck.sp > ngspice.log 2>&1"
  echo "$command" > "$dir/command"
  echo "run $command" >&2
  (cd "$dir" && ngspice -b "$root/bench/$deck.sp" > ngspice.log 2>&1)
  echo $? > "$dir/status"
}

# A run passes only when ngspice exits 0, no .meas failed and every figure has a number.
check_one() {
  local dir=$1 name
  name=$(basename "$dir")
  if [ "$(cat "$dir/status" 2>/dev/null)" != 0 ]; then
    echo "$name: ngspice exited $(cat "$dir/status" 2>/dev/null), see $dir/ngspice.log" >&2
    return 1
  fi
  if grep -q 'failed!\|^Error\|rror:' "$dir/ngspice.log"; then
    echo "$name: ngspice reported errors:" >&2
    grep 'failed!\|^Error\|rror:' "$dir/ngspice.log" | sort -u | head -5 >&2
    return 1
  fi
  if grep -q '^[a-z0-9_]* = *$' "$dir/ngspice.log" \
    || ! grep -q '^[a-z0-9_]* = [-+0-9.eE]*$' "$dir/ngspice.log"; then
    echo "$name: a figure has no value, see $dir/ngspice.log" >&2
    return 1
  fi
}

if [[ " ${selected[*]} " == *" cold_corner "* ]] && [ ! -s "$netlist" ]; then
  echo "missing $netlist, run make cells first" >&2
  exit 1
fi

# Runs, at most three ngspice processes at once
dirs=()
for run in "${runs[@]}"; do
  read -r deck process temperature <<< "$run"
  [[ " ${selected[*]} " == *" $deck "* ]] || continue
  dir=$out/${deck}_${process}_$(temperature_tag "$temperature")
  dirs+=("$dir")
  while [ "$(jobs -rp | wc -l)" -ge $jobs ]; do
    wait -n
  done
  run_one "$deck" "$process" "$temperature" "$dir" &
done
wait

# Figures
failures=0
for dir in "${dirs[@]}"; do
  if check_one "$dir"; then
    grep '^[a-z0-9_]* = [-+0-9.eE]*$' "$dir/ngspice.log" | sed "s/^/$(basename "$dir")./"
  else
    failures=$((failures + 1))
  fi
done

if [ $failures -ne 0 ]; then
  echo "$failures of ${#dirs[@]} runs failed" >&2
  exit 1
fi
