"""One ngspice run in its own folder."""

import os
import re
import subprocess
from pathlib import Path

# Print leakage to 10 digits
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
MODELS = '.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {process}'
# Tighten chgtol and trtol for femtofarads and picoseconds, and lower gmin to 1e-15 S so that it adds
# no pW to leakage.
OPTIONS = ".option klu method=gear reltol=1e-4 chgtol=1e-17 trtol=1 gmin=1e-15"
# Fatal log lines
FATAL = re.compile(r"(?im)^.*(timestep too small|simulation\(s\) aborted|singular matrix|"
                   r"could not find|unknown (model|subckt)|no such (file|vector)|cannot open|"
                   r"error on line|fatal|doAnalyses: ).*$")


class SpiceError(RuntimeError):
    """ngspice did not run to the end, or said it failed."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise SpiceError("PDK_ROOT is not set to a folder that holds sky130A")
    return root


def models(process):
    return MODELS.format(process=process)


def start(deck, folder):
    """Start ngspice on deck (a file in folder); returns (Popen, log path). The log takes stdout and stderr."""
    pdk_root()
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / (Path(deck).stem + ".log")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    env.pop("SPICE_USERINIT_DIR", None)  # the .spiceinit beside the deck is the one read
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
    return process, log


def finish(process, log):
    """Wait for the run; its log text. Raises SpiceError on a non-zero exit or a fatal line."""
    code = process.wait()
    text = Path(log).read_text(errors="replace")
    if code != 0:
        raise SpiceError(f"ngspice exited with {code}; see {Path(log).name}: {text[-600:].strip()}")
    if match := FATAL.search(text):
        raise SpiceError(f"ngspice: {match[0].strip()} (in {Path(log).name})")
    if not re.search(r"(?m)^ngspice-\S+ done", text):  # printed by the control script's quit
        raise SpiceError(f"ngspice did not reach the end of its control script (in {Path(log).name})")
    return text


def run(deck, folder):
    return finish(*start(deck, folder))
