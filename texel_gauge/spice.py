"""Corner headers and batch runs of ngspice on the IHP SG13G2 models."""

import os
import subprocess
import threading
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", vdd=1.2, temp=27),
    "ss_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", vdd=1.08, temp=-40),
    "ff_hot": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", vdd=1.32, temp=85),
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
"""


def header(corner="tt", mismatch=False, seed=1, vrefp=0.8, vrefn=0.2):
    """Model and parameter lines of one corner, with the same model sections as the sign-off runs."""
    c = CORNERS[corner]
    tail = "_mismatch" if mismatch else ""
    lines = [
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib {c['mos']}{tail}",
        f".lib {MODELS}/cornerMOShv.lib {c['mos']}",
        f".lib {MODELS}/cornerRES.lib {c['res']}{tail}",
        f".lib {MODELS}/cornerCAP.lib {c['cap']}{tail}",
        f".lib {MODELS}/cornerHBT.lib {c['hbt']}{tail}",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param vrefp={vrefp}",
        f".param vrefn={vrefn}",
    ]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name="run", timeout=3600):
    """Write a deck into its own folder, run ngspice in batch and return the log."""
    log, _ = run_timed(deck_text, folder, name, timeout)
    return log


def run_timed(deck_text, folder, name="run", timeout=3600):
    """As run, and the user CPU seconds of this ngspice process alone.

    The process is reaped with wait4, so its own usage is known even while other
    simulations of the same parent run beside it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log_path = folder / f"{name}.log"
    with log_path.open("w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder} with status {process.returncode}: {log[-2000:]}")
    return log, usage.ru_utime


def figures(log):
    """Every 'name = number' line of a log, as a dict."""
    out = {}
    for line in log.splitlines():
        if "=" not in line:
            continue
        key, _, value = line.partition("=")
        key = key.strip()
        try:
            out[key] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return out
