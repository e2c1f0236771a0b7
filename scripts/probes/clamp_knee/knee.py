#!/usr/bin/env python3
"""Probe: the written I-V tables against dense transistor dc points outside 0..Vcc.

Reruns, from a main job's session decks in build/runs/, one sweep of a session
(high-impedance, output low or output high) with a fine step over -Vcc..0 and
Vcc..2Vcc, and compares the model's current, read from the written .ibs file by
linear interpolation in the corner's column as an IBIS simulator reads it, with
the transistor's. Currents are into the buffer.

    knee.py BUILD CONFIGURATION KIND [--step 0.005] [--corners tt,ss,ff] [--floor 0.1921e-3]

KIND is hiz, low or high. The high-impedance sweep runs from the driver-off
session's deck; a driven sweep from the configuration's own deck.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

COLUMN = {"tt": 0, "ss": 1, "ff": 2}
LABEL = {"hiz": "high-impedance sweep", "low": "output low sweep", "high": "output high sweep"}
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumkMG]?)[A-Za-z]*", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SI.get(match.group(2), 1.0)


def tables(path):
    """Every I-V table of a .ibs file: name -> (v, [typ, min, max])."""
    found, name, rows = {}, None, []
    for line in open(path):
        stripped = line.strip()
        if stripped.startswith("["):
            if name and rows:
                found[name] = (list(zip(*rows))[0], [list(column) for column in list(zip(*rows))[1:]])
            name = stripped.split("]")[0] + "]"
            name = name if name in ("[Pulldown]", "[Pullup]", "[GND Clamp]", "[POWER Clamp]") else None
            rows = []
            continue
        if name and stripped and not stripped.startswith("|"):
            rows.append([number(word) for word in stripped.split()[:4]])
    return found


def interp(x, y, at):
    if at <= x[0]:
        k = 0
    elif at >= x[-1]:
        k = len(x) - 2
    else:
        k = max(i for i in range(len(x) - 1) if x[i] <= at)
    slope = (y[k + 1] - y[k]) / (x[k + 1] - x[k])
    return y[k] + slope * (at - x[k])


def sweep_deck(session, kind, lines, settings=""):
    """A session deck's sweep of one kind alone, with `lines` in place of its dc and wrdata lines.

    The session's sweep is one dc line or several appended ones; every one goes, with the
    appendwrite and wr_vecnames switches around them. "{vectors}" in `lines` is replaced by the
    vectors that the session's own wrdata lines write. The deck ends inside .control.
    """
    text = open(os.path.join(session, "deck.sp")).read()
    head = text[: text.index(".control")]
    block = text[text.index("* " + LABEL[kind]) :]
    block = block[: block.index("rusage all")].splitlines()

    # Cut from the first dc line to the last wrdata line
    first = next(k for k, line in enumerate(block) if line.startswith("dc vpad "))
    last = max(k for k, line in enumerate(block) if line.startswith("wrdata "))
    vectors = block[last].split(None, 2)[2]
    tail = [line for line in block[last + 1 :] if line not in ("set wr_vecnames", "unset appendwrite")]
    block = block[:first] + [line.replace("{vectors}", vectors) for line in lines] + tail
    control = ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n" + settings + "unset ngbehavior\nsource .spiceinit\n"
    return head + control + "\n".join(block) + "\n"


def deck(session, kind, start, stop, step):
    lines = [f"dc vpad {start:.6f} {stop:.6f} {step:.6f}", "wrdata dense.txt v(pad) i(vpad)"]
    return sweep_deck(session, kind, lines) + ".endc\n.end\n"


def run(session, kind, start, stop, step):
    folder = tempfile.mkdtemp(prefix="knee_")
    shutil.copy(os.path.join(session, ".spiceinit"), folder)
    open(os.path.join(folder, "deck.sp"), "w").write(deck(session, kind, start, stop, step))
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True)
    rows = [line.split() for line in open(os.path.join(folder, "dense.txt"))][1:]
    shutil.rmtree(folder)
    return [float(row[1]) for row in rows], [-float(row[2]) for row in rows]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("build")
    parser.add_argument("configuration")
    parser.add_argument("kind", choices=["hiz", "low", "high"])
    parser.add_argument("--step", type=float, default=0.005)
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--floor", type=float, default=0.1921e-3)
    parser.add_argument("--dump", help="folder for the dense sweeps, one file per corner")
    arguments = parser.parse_args()
    ibs = os.path.join(arguments.build, "ibis", f"{arguments.configuration}.ibs")
    if not os.path.exists(ibs):
        ibs = os.path.join(arguments.build, "ibis", "left_out", f"{arguments.configuration}.ibs")
    found = tables(ibs)
    vcc_of = {}
    for line in open(ibs):
        if line.startswith("[Voltage Range]"):
            vcc_of = dict(zip(["tt", "ss", "ff"], [number(word) for word in line.split()[2:5]]))
    for corner in arguments.corners.split(","):
        column, vcc = COLUMN[corner], vcc_of[corner]
        session = os.path.join(arguments.build, "runs", "driver_off" if arguments.kind == "hiz" else arguments.configuration, corner)
        v, current = run(session, arguments.kind, -vcc, 2 * vcc + arguments.step / 2, arguments.step)
        if arguments.dump:
            os.makedirs(arguments.dump, exist_ok=True)
            with open(os.path.join(arguments.dump, f"{arguments.configuration}_{arguments.kind}_{corner}.txt"), "w") as out:
                out.writelines(f"{a:.6f} {b:.9e}\n" for a, b in zip(v, current))
        gnd, power = found["[GND Clamp]"], found["[POWER Clamp]"]
        worst = (0.0, None)
        rows = []
        for pad, transistor in zip(v, current):
            if 0.0 <= pad <= vcc:
                continue
            model = interp(gnd[0], gnd[1][column], pad) + interp(power[0], power[1][column], vcc - pad)
            if arguments.kind == "low":
                model += interp(found["[Pulldown]"][0], found["[Pulldown]"][1][column], pad)
            if arguments.kind == "high":
                model += interp(found["[Pullup]"][0], found["[Pullup]"][1][column], vcc - pad)
            share = abs(model - transistor) / max(0.05 * abs(transistor), arguments.floor)
            rows.append((pad, model, transistor, share))
            if share > worst[0]:
                worst = (share, pad)
        print(f"{arguments.configuration} {arguments.kind} {corner}: worst {worst[0]:.2f} of the limit at {worst[1]:.3f} V")
        for pad, model, transistor, share in sorted(rows, key=lambda row: -row[3])[:5]:
            print(f"    {pad:8.3f} V  table {model * 1e3:10.4f} mA  transistor {transistor * 1e3:10.4f} mA  {share:6.2f}")


if __name__ == "__main__":
    sys.exit(main())
