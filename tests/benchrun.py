# ----------------------------------------------------------------------------
# benchrun.py    runs a command bench the way signoff does
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

from cladomo import ngspice

ROOT = Path(__file__).resolve().parents[1]


def header_text(corner, seed=False):
    # signoff's header is a file of .lib, .include, .option, .temp and .param
    # lines for the corner, after a comment line, and a driver only includes
    # it. This one holds the low-voltage MOS models, the temperature and vdd.
    # The .lib path is written out in full because ngspice 45 drops a
    # $PDK_ROOT .lib line that follows a comment line.
    models = ngspice.MODELS.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    return (f"* {corner.name}\n"
            f".lib {models} {corner.section}\n"
            + (".option seed=1\n" if seed else "")
            + f".temp {corner.temp:g}\n"
            f".param vdd={corner.vdd:g}\n")


def run(driver, arguments, folder, netlists, bench, process="tt", header=None, path=None, unset=None,
        settings=None, seed=""):
    """Runs a driver in a run folder of its own with signoff's SIGNOFF_* settings.

    The netlists are joined into one file, as signoff joins a bench's cells.
    No netlist, or a header of False, leaves that file unwritten.
    """
    corner = ngspice.corner(process)
    folder.mkdir(parents=True)
    header_file = folder / "header.spice"
    if header is not False:
        header_file.write_text(header if header is not None else header_text(corner, seed=bool(seed)))

    netlist_file = folder / "cells.spice"
    if netlists:
        texts = [Path(netlist).read_text() for netlist in netlists]
        netlist_file.write_text(f"* The cells of bench {bench}\n" + "\n".join(texts))

    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_") and key != "SPICE_USERINIT_DIR"}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header_file),
               SIGNOFF_NETLIST=str(netlist_file), SIGNOFF_CORNER=corner.name,
               SIGNOFF_PROCESS=corner.process, SIGNOFF_VDD=f"{corner.vdd:g}",
               SIGNOFF_TEMP=f"{corner.temp:g}", SIGNOFF_SEED=seed)
    env.update(settings or {})
    if unset is not None:
        del env[unset]
    if path is not None:
        env["PATH"] = f"{path}{os.pathsep}{env['PATH']}"
    return subprocess.run([sys.executable, str(driver), *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def fake_ngspice(folder, script):
    """A folder holding an ngspice that runs the given shell lines instead, to put first on PATH."""
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\n{script}\n")
    program.chmod(0o755)
    return folder
