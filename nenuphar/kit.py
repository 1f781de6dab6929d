"""Kit standard cells as ngspice subcircuits"""

import os
import re
import tempfile
from pathlib import Path

LIBRARY = "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.cdl"


def cells(names, path):
    """Copy the named cells from the kit's CDL into a run folder, in ngspice's form.

    The CDL's devices start with M and carry a drawn width. The BSIM-CMG model is an
    OSDI device in ngspice, so each device is renamed to N and its width dropped
    (nfin sets it).
    """
    source = Path(os.path.expandvars(LIBRARY))
    if not source.is_file():
        raise FileNotFoundError(f"the kit's cell netlist is missing: {source}")
    text = source.read_text()
    out = []
    for name in names:
        match = re.search(rf"^\.SUBCKT {re.escape(name)} .*?^\.ENDS", text, re.M | re.S | re.I)
        if not match:
            raise KeyError(f"the kit has no cell {name}")
        for line in match.group(0).splitlines():
            if re.match(r"^M", line, re.I):
                line = "N" + line
                line = re.sub(r"\s+w=\S+", "", line, flags=re.I)
            out.append(line)
        out.append("")
    # Replace the file whole, because runs beside each other in one folder write it while an
    # ngspice of theirs may be reading it
    path = Path(path)
    fd, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(fd, "w") as handle:
        handle.write("* kit cells copied at run time from the kit's CDL\n" + "\n".join(out) + "\n")
    os.replace(temporary, path)
    return path


def ports(name):
    """The port order of a kit cell."""
    text = Path(os.path.expandvars(LIBRARY)).read_text()
    match = re.search(rf"^\.SUBCKT {re.escape(name)} (.*)$", text, re.M | re.I)
    if not match:
        raise KeyError(f"the kit has no cell {name}")
    return match.group(1).split()
