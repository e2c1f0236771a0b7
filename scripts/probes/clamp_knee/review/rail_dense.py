#!/usr/bin/env python3
# Dense high-impedance sweep with every terminal current
import os
import re
import shutil
import subprocess
import sys

VCC = {"tt": 3.3, "ss": 2.97, "ff": 3.63}
LABEL = {"hiz": "high-impedance sweep", "low": "output low sweep", "high": "output high sweep"}


def main():
    session_name, kind, corner = sys.argv[1:4]
    vcc = VCC[corner]
    session = f"/work/main/build/runs/{session_name}/{corner}"
    folder = f"/tmp/review22/rail/{session_name}_{kind}_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(session, ".spiceinit"), folder)
    text = open(os.path.join(session, "deck.sp")).read()
    head = text[: text.index(".control")]
    block = text[text.index("* " + LABEL[kind]):]
    block = block[: block.index("rusage all")]
    block = re.sub(r"\ndc vpad .*\n", f"\ndc vpad {-vcc:.6f} {2 * vcc + 0.0025:.6f} 0.005\n", block)
    block = re.sub(r"\nwrdata sweep_\S+ ", "\nwrdata rail.txt ", block)
    control = ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nunset ngbehavior\nsource .spiceinit\n"
    open(os.path.join(folder, "deck.sp"), "w").write(head + control + block + "rusage time\n.endc\n.end\n")
    print(f"running {folder}", flush=True)
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, stdout=log, stderr=subprocess.STDOUT)
    print("done", flush=True)


if __name__ == "__main__":
    main()
