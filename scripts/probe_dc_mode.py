#!/usr/bin/env python3
"""dc sweeps in and out of ngspice's HSPICE mode"""

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


def usage():
    print("usage: python3 scripts/probe_dc_mode.py SESSION_FOLDER OUT_FOLDER", file=sys.stderr)
    print("  SESSION_FOLDER is a run folder of the main job, such as build/runs/strong_fast/ss", file=sys.stderr)
    sys.exit(2)


def level(header, source):
    found = re.search(rf"^{source} \S+ 0 dc (\S+)", header, re.MULTILINE)
    if not found:
        sys.exit(f"probe: the session deck has no source {source}")
    return float(found.group(1))


def output_high(vcc, vccd, currents):
    step = 3 * vcc / 99
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "rusage all"]
    lines += [f"alter vout dc = {vccd}", f"alter @vout[pulse] = [ {vccd} {vccd} 0 1n 1n 1 2 ]"]
    lines += [f"dc vpad {-vcc:.10e} {2 * vcc + step / 2:.10e} {step:.10e}", f"wrdata sweep_high.txt v(pad) {currents}", "rusage all"]
    return ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def control(vcc, vccd, currents, leave_hspice):
    step = 3 * vcc / 99
    rising = f"dc vpad {-vcc:.10e} {2 * vcc + step / 2:.10e} {step:.10e}"
    falling = f"dc vpad {2 * vcc:.10e} {-vcc - step / 2:.10e} {-step:.10e}"
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "rusage all"]
    if leave_hspice:
        lines += ["unset ngbehavior", "source .spiceinit"]
    lines += [rising, f"wrdata sweep_low.txt v(pad) {currents}", "rusage all"]
    lines += [f"alter vout dc = {vccd}", f"alter @vout[pulse] = [ {vccd} {vccd} 0 1n 1n 1 2 ]"]
    lines += [rising, f"wrdata sweep_high.txt v(pad) {currents}", "rusage all"]
    lines += ["alter vout dc = 0", "alter @vout[pulse] = [ 0 0 0 1n 1n 1 2 ]", f"alter voe_n dc = {vccd}"]
    lines += [rising, f"wrdata sweep_hiz.txt v(pad) {currents}", "rusage all"]
    if leave_hspice:
        lines += [falling, f"wrdata sweep_hiz_falling.txt v(pad) {currents}", "rusage all"]
    return ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def run(folder):
    print(f"probe: ngspice in {folder}", flush=True)
    # Without the init file the kit's models are read out of HSPICE mode
    command = ["ngspice", "-b", "deck.sp"] if (folder / ".spiceinit").exists() else ["ngspice", "-n", "-b", "deck.sp"]
    with open(folder / "ngspice.log", "w") as log:
        subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    text = (folder / "ngspice.log").read_text(errors="replace").replace("\r", "\n")
    marks = [float(value) for value in re.findall(r"Total elapsed time \(seconds\) = *([0-9.]+)", text)]
    return [after - before for before, after in zip(marks, marks[1:])], text.count("Dynamic gmin stepping completed")


def table(path):
    rows = path.read_text().split("\n")
    names = rows[0].split()
    values = [[float(word) for word in row.split()] for row in rows[1:] if row.strip()]
    return names, values


def vddio(names, row):
    # VDDIO terminal current, positive into the buffer
    sources = ["i(vvddio)", "i(vvddio_q)", "i(vvdda)", "i(vvswitch)"]
    return -sum(row[names.index(name)] for name in sources)


def main():
    if len(sys.argv) != 3:
        usage()
    session, out = Path(sys.argv[1]), Path(sys.argv[2])
    deck = (session / "deck.sp").read_text()
    header = deck.split("\n.control\n")[0] + "\n"
    currents = re.search(r"^wrdata edges_gnd\.txt v\(pad\) (.*)$", deck, re.MULTILINE)
    if not currents:
        sys.exit("probe: the session deck writes no edges into 50 ohm to ground, so it is not a push-pull session")
    vcc, vccd = level(header, "vvddio"), level(header, "vvccd")
    print(f"probe: {session} at VDDIO {vcc} V, VCCD {vccd} V", flush=True)

    # Write both decks
    folders = []
    for name, leave in [("hspice_mode", False), ("own_mode", True)]:
        folder = out / name
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(session / ".spiceinit", folder / ".spiceinit")
        (folder / "deck.sp").write_text(header + control(vcc, vccd, currents.group(1), leave))
        folders.append(folder)

    folder = out / "models_read_out_of_hspice_mode"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(header + output_high(vcc, vccd, currents.group(1)))
    folders.append(folder)

    # Run the three at once, one core each
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(run, folders))
    for folder, (times, gmin) in zip(folders, results):
        print(f"probe: {folder.name}: sweep times {', '.join(f'{value:.1f} s' for value in times)}; gmin stepping {gmin} times")

    # Compare the two modes and the two directions
    for file in ["sweep_low.txt", "sweep_high.txt", "sweep_hiz.txt"]:
        names, cold = table(folders[0] / file)
        _, warm = table(folders[1] / file)
        pad = names.index("i(vpad)")
        worst_pad = max(abs(a[pad] - b[pad]) for a, b in zip(cold, warm))
        worst_vddio = max(zip(cold, warm), key=lambda pair: abs(vddio(names, pair[0]) - vddio(names, pair[1])))
        print(f"probe: {file}: pad current apart by up to {worst_pad * 1e6:.2f} uA; VDDIO current apart by up to "
              f"{abs(vddio(names, worst_vddio[0]) - vddio(names, worst_vddio[1])) * 1e3:.3f} mA at {worst_vddio[0][0]:.3f} V "
              f"(HSPICE mode {vddio(names, worst_vddio[0]) * 1e3:.4f} mA, own mode {vddio(names, worst_vddio[1]) * 1e3:.4f} mA)")
    names, own = table(folders[1] / "sweep_high.txt")
    _, outside = table(folders[2] / "sweep_high.txt")
    pad = names.index("i(vpad)")
    worst = max(zip(own, outside), key=lambda pair: abs(pair[0][pad] - pair[1][pad]))
    print(f"probe: output high with the models read out of HSPICE mode: pad current apart by up to "
          f"{abs(worst[0][pad] - worst[1][pad]) * 1e3:.3f} mA at {worst[0][0]:.3f} V "
          f"({-worst[0][pad] * 1e3:.4f} mA read in HSPICE mode, {-worst[1][pad] * 1e3:.4f} mA out of it)")
    for up, down in zip(own, outside):
        if abs(up[0] - 4.05) < 1e-6:
            print(f"  at 4.05 V: {-up[pad] * 1e3:.4f} mA read in HSPICE mode, {-down[pad] * 1e3:.4f} mA out of it")

    names, rising = table(folders[1] / "sweep_hiz.txt")
    _, falling = table(folders[1] / "sweep_hiz_falling.txt")
    falling.reverse()
    print("probe: VDDIO current of the disabled pad between 0 and Vcc, rising against falling sweep, where they differ by more than 1 uA")
    for up, down in zip(rising, falling):
        if abs(vddio(names, up) - vddio(names, down)) > 1e-6 and 0 <= up[0] <= vcc:
            print(f"  {up[0]:7.3f} V: rising {vddio(names, up) * 1e3:8.4f} mA, falling {vddio(names, down) * 1e3:8.4f} mA")


if __name__ == "__main__":
    main()
