# ---------------------------------------------------------------
# ngspice.py: ngspice runs of the command benches
# ---------------------------------------------------------------
import math
import os
import subprocess

from measure.datafile import printed_figures

# ngspice prints this for signoff's ngbehavior=hsa
COMPATIBILITY = "Note: Compatibility modes selected: hs a"


class SimulationError(Exception):
    """A corner left unset, a simulation that failed or a figure not printed."""


def init_folder():
    """The folder of signoff's own .spiceinit (one thread, HSPICE
    compatibility), which every deck must run with."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        raise SimulationError("SPICE_USERINIT_DIR is not set, so ngspice would miss signoff's init")
    if not os.path.isfile(os.path.join(folder, ".spiceinit")):
        raise SimulationError(f"SPICE_USERINIT_DIR ({folder}) holds no .spiceinit")
    return folder


def environment():
    """The run folder, kit header, netlist and supply that signoff gives a
    command bench."""
    init_folder()
    try:
        return {
            "dir": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except (KeyError, ValueError) as error:
        raise SimulationError(f"corner variables incomplete ({error})") from None


def run_deck(env, name, body, figures):
    """Writes a deck into the run folder, runs ngspice on one thread and
    returns the figures that it printed, every one of the named ones among
    them."""
    init_folder()
    folder = env["dir"]
    text = "\n".join([body[0], f".include {env['header']}", f".include {env['netlist']}"] + body[1:])
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text + "\n")

    # A .spiceinit in the run folder would hide signoff's own, so none is written
    process = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    output = process.stdout + process.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {process.returncode}; see {name}.log")

    # An init that was hidden or lost leaves out the compatibility note
    if COMPATIBILITY not in output:
        raise SimulationError(f"{name}: ngspice ran without signoff's init (no \"{COMPATIBILITY}\"); see {name}.log")

    values = printed_figures(process.stdout)
    missing = [figure for figure in figures if figure not in values or not math.isfinite(values[figure])]
    if missing:
        raise SimulationError(f"{name}: no figure {', '.join(missing)}; see {name}.log")
    return values
