import os
import subprocess
from pathlib import Path


class BenchError(RuntimeError):
    pass


class FallbackError(BenchError):
    """The operating point was a transient's end: newton, gmin and source stepping all failed."""


def run(folder, name, text):
    """Writes name.sp in folder, runs ngspice on it in batch mode there, and returns what it printed."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)

    # a code model that cannot read its file says so in a warning, and runs on
    failed = [line for line in output.splitlines()
              if line.lower().startswith(("error", "fatal"))
              or any(sign in line.lower() for sign in ("timestep too small", "error occured", "error occurred"))]
    if done.returncode != 0 or failed:
        raise BenchError(f"ngspice failed in {deck.name}: {failed[:2] or done.returncode}; see {log}")
    # a transient's end stops long before the offset filter settles, and ngspice runs on from it
    if "transient op started" in output.lower():
        raise FallbackError(f"the operating point in {deck.name} fell back on a transient; see {log}")
    return output


def printed(text, name):
    """The number that ngspice printed as name = value."""
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0].lower() == name and words[1] == "=":
            return float(words[2])
    raise BenchError(f"{name} was not printed")


def environment(**more):
    """signoff's header, netlist, run folder and supply, and each of more as its converter of a variable."""
    try:
        setup = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
        setup.update({name: convert(os.environ) for name, convert in more.items()})
        return setup
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set") from None
