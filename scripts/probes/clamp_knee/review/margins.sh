#!/bin/sh
# Margins of the planned window, step and rows
cd "$(dirname "$0")"

echo "window and step, worst merged figure over the three corners" > merge_window_margin.out
for knee in 0.25,1.5,0.01 0.3,1.5,0.01 0.35,1.5,0.01 0.25,1.2,0.01 0.25,1.0,0.01 0.25,1.5,0.02 0.25,1.5,0.03; do
  echo "knee $knee: $(python3 merge_sim.py weak_pullup --knee $knee | sed -n '/merged tables/,$p' | grep -v merged | sort -k3 -g -r | head -1)" | tee -a merge_window_margin.out
done

echo "rows, worst merged figure over the three corners" > merge_rows_margin.out
for rows in 100 80 60 50 40; do
  echo "$rows rows: $(python3 merge_sim.py strong_fast --rows $rows | sed -n '/merged tables/,$p' | grep -v merged | sort -k3 -g -r | head -1)" | tee -a merge_rows_margin.out
done

: > merge_one_corner_gate.out
for knee in 0.25,1.5,0.01 0.25,1.0,0.01 0.25,1.5,0.02; do
  python3 merge_sim.py weak_pullup --knee $knee --midpoints | sed -n '1p;/merged tables/,$p' | tee -a merge_one_corner_gate.out
done

: > merge_midpoints_other.out
python3 merge_sim.py strong_fast --midpoints | sed -n '1p;/merged tables/,$p' | tee -a merge_midpoints_other.out
python3 merge_sim.py open_drain_low --kinds low --midpoints | sed -n '1p;/merged tables/,$p' | tee -a merge_midpoints_other.out
