#!/usr/bin/env bash
# Calibration logic bench
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$run"

# Build and run one testbench, then pass on its figure
bench() {
  local name=$1 figure=$2 log="$run/$1.log" lines
  echo "logic bench: building $name"
  if ! iverilog -g2012 -Wall -o "$run/$name.vvp" "$root/rtl/cal_seq.sv" "$root/tb/$name.sv" \
      > "$run/$name.build.log" 2>&1; then
    cat "$run/$name.build.log"
    echo "logic bench: $name failed to build" >&2
    return 1
  fi

  echo "logic bench: running $name"
  if ! (cd "$run" && vvp -n "$name.vvp") > "$log" 2>&1; then
    cat "$log"
    echo "logic bench: $name failed to run" >&2
    return 1
  fi
  grep -v "^$figure = " "$log"

  # Accept exactly one integer figure
  lines=$(grep -E "^$figure = [0-9]+$" "$log")
  if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
    echo "logic bench: $name printed no single $figure" >&2
    return 1
  fi
  echo "$lines"
}

bench cal_seq_tb failures || exit 1
bench cal_seq_reset_tb unknown_outputs || exit 1
