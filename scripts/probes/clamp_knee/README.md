# Clamp knees between sweep points

These probes are behind design review rows WR-73 to WR-79.

`knee.py` reruns one sweep of a main job's session deck (`build/runs/`) in 5 mV steps from -Vcc to 2Vcc and compares the transistor's pad current with the written model, read as an IBIS simulator reads it. It puts one dense `dc` line in place of the session's sweep lines, whether the session runs one `dc` line per sweep or appends several, and the review's scripts build their decks the same way. It measured the miss of the 99-step grid and the knee windows in `changed_plan.md`:

```sh
python3 scripts/probes/clamp_knee/knee.py build input_only hiz --dump /tmp/knee
python3 scripts/probes/clamp_knee/knee.py build strong_fast low --dump /tmp/knee
```

Its limit is 5% of the transistor's current with the input-only current bound, 0.1921 mA, as a floor. The bench row `iv_unseen` takes the current as at least 2 mA instead, which is a floor of 0.1 mA on the error.

`changed_plan.md` is the change to the plan as it was given to the fault hunt in `review/`. The hunt rebuilt the grid and the merge in Python from the 5 mV sweeps and ran its own ngspice decks from the main job's sessions. Its row names (`iv_knee`) are those of the plan it read. What was built differs from that plan in two places: the bench row takes the midpoints over the whole sweep from -Vcc to 2Vcc (its finding 5), and is named `iv_unseen`.
