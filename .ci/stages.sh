#!/usr/bin/env bash
# stage times of the build, characterisation and sign-off, as CSV in $1, and the ngspice
# runs of each cell and corner beside it in runs/char-runs.csv
set -euo pipefail
out=$1
cores=$(nproc)
partial=$out.partial
echo "stage,seconds,peak_mb,cores,date" > "$partial"

stage() {
  local name=$1
  shift
  local start=$(date +%s%N)
  /usr/bin/time -f "%M" -o build/bench-$name.rss "$@" > build/bench-$name.txt 2>&1
  local tenths=$(( ($(date +%s%N) - start) / 100000000 ))
  local peak=$(( $(tail -n 1 build/bench-$name.rss) / 1024 ))
  echo "$name,$((tenths / 10)).$((tenths % 10)),$peak,$cores,$(date +%F)" >> "$partial"
}

rm -rf build
mkdir -p build
export CARGO_TARGET_DIR=build/target
stage build cargo build --release --locked
stage unit-tests cargo test --release --locked
stage draw make GESLICE=build/target/release/geslice library template
for cell in $(make -s print-cells); do
  stage place-$cell build/target/release/geslice place $cell
done
stage extract signoff extract signoff/geslice.toml
for corner in $(make -s print-corners); do
  stage char-$corner build/target/release/geslice char $(make -s print-cells) --corner $corner
done
stage lib build/target/release/geslice lib $(make -s print-cells)
stage views sh -c 'for cell in $(make -s print-cells); do build/target/release/geslice views $cell || exit 1; done'
stage bridge-tests "${PYTHON:-python3}" -m pytest -q bridge/tests tests
stage signoff-template signoff run signoff/template.toml --only drc,lvs,lef,pex,abutment
stage signoff signoff run signoff/geslice.toml
mv "$partial" "$out"
first=1
for corner in $(make -s print-corners); do
  if [ $first = 1 ]; then cat build/char/$corner/runs.csv; else tail -n +2 build/char/$corner/runs.csv; fi
  first=0
done > "$(dirname "$out")/char-runs.csv"
