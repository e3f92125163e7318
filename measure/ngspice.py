"""ngspice runs."""

import os
import re
import resource
import shutil
import subprocess
import time
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
# ngspice writes the simulated time to its output four times a CPU-second, also in batch mode.
REFERENCE = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)")


def run(folder, name, text, label, progress_ns=None, stop_ns=None):
    """Write a deck into its folder, run ngspice there on the kit's models, and return the exit code.

    The log is NAME.log in the same folder. The run's CPU and wall time are printed.
    With progress_ns, the simulated time is printed each time it passes another
    progress_ns while ngspice runs, out of stop_ns if that is given.
    """
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    # Name the kit, because the machine's PDK variable may point to another
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    print(f"{label}: running ngspice on {name}.sp", flush=True)
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "wb") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, env=environment)
        reported = 0.0
        tail = b""
        # Copy the output to the log as it comes, and read the simulated time from it
        while True:
            chunk = process.stdout.read1(65536)
            if not chunk:
                break
            log.write(chunk)
            if progress_ns is None:
                continue
            # Keep a partial line for the next chunk
            text_so_far = tail + chunk
            cut = max(text_so_far.rfind(b"\r"), text_so_far.rfind(b"\n"))
            complete, tail = text_so_far[:cut + 1], text_so_far[cut + 1:]
            found = REFERENCE.findall(complete)
            if not found:
                continue
            try:
                simulated_ns = float(found[-1]) * 1e9
            except ValueError:
                continue
            if simulated_ns >= reported + progress_ns:
                reported = simulated_ns - simulated_ns % progress_ns
                share = f" of {stop_ns / 1e3:.1f} us" if stop_ns else ""
                print(f"{label}: {simulated_ns / 1e3:.2f} us simulated{share}, "
                      f"{time.time() - started:.0f} s so far", flush=True)
        returncode = process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"{label}: {name} took {cpu:.0f} CPU-s, {time.time() - started:.0f} s", flush=True)
    return returncode
