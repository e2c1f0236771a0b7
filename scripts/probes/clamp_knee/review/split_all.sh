#!/bin/sh
# Split sweeps, three at a time
cd "$(dirname "$0")"
run() { python3 split_sweep.py "$1" "$2" "$3" "${DENSE:-/tmp/knee}/$4_$2_$3.txt" > "split_$1_$2_$3.out" 2>&1; }
for corner in tt ss ff; do
  run driver_off hiz $corner input_only &
  run strong_fast low $corner strong_fast &
  run strong_fast high $corner strong_fast &
  wait
  run weak_pullup high $corner weak_pullup &
  run weak_pullup low $corner weak_pullup &
  run open_drain_low low $corner open_drain_low &
  wait
done
echo done
