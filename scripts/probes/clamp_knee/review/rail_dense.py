#!/usr/bin/env python3
# Dense high-impedance sweep with every terminal current
import os
import shutil
import subprocess
import sys

from merge_sim import BUILD, VCC, WORK
import knee


def main():
    session_name, kind, corner = sys.argv[1:4]
    vcc = VCC[corner]
    session = os.path.join(BUILD, "runs", session_name, corner)
    folder = os.path.join(WORK, "rail", f"{session_name}_{kind}_{corner}")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(session, ".spiceinit"), folder)
    lines = [f"dc vpad {-vcc:.6f} {2 * vcc + 0.0025:.6f} 0.005", "wrdata rail.txt {vectors}"]
    open(os.path.join(folder, "deck.sp"), "w").write(knee.sweep_deck(session, kind, lines) + "rusage time\n.endc\n.end\n")
    print(f"running {folder}", flush=True)
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, stdout=log, stderr=subprocess.STDOUT)
    print("done", flush=True)


if __name__ == "__main__":
    main()
