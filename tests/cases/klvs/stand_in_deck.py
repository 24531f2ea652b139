import os
import subprocess
import sys
import time
from pathlib import Path

# Takes run_lvs.py's place. KLVS_STAND_IN picks what it does.
mode = os.environ.get("KLVS_STAND_IN", "")
options = dict(argument[2:].partition("=")[::2] for argument in sys.argv[1:])

if mode == "crash":
    print("Running SG13G2 LVS checks")
    print("ERROR: In sg13g2.lvs: stand-in failure in Netlist::read")
    sys.exit(3)

if mode == "silent":
    sys.exit(0)

if mode == "hang":
    # A child of its own, as run_lvs.py starts klayout, so that a time-out must end both.
    child = subprocess.Popen(["sleep", "60"])
    Path(options["run_dir"], "child.pid").write_text(f"{child.pid}\n")
    time.sleep(60)

sys.exit(f"unknown KLVS_STAND_IN '{mode}'")
