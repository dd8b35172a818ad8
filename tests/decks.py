"""Plain ngspice runs of a bench deck on ideal cells, for the tests of the deck's arithmetic."""

import math
import os
import re
import subprocess


def simulate(folder, deck, include):
    """Run `deck` with `include` read after its title line, in `folder`; (exit code, log)."""
    title, body = deck.split("\n", 1)
    path = folder / "bench.sp"
    path.write_text(f"{title}\n.include {include}\n{body}")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    return done.returncode, done.stdout + done.stderr


def printed(log):
    return dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log))


def figures(code, log, names):
    """The named figures. Any error, failed measure, or missing or unreadable figure raises."""
    if code:
        raise ValueError(f"ngspice exited with code {code}")
    if bad := re.findall(r"(?mi)^.*\b(?:error|failed)\b.*$", log):
        raise ValueError(f"ngspice reported: {bad[0].strip()}")
    found = printed(log)
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"{name} was not printed")
        values[name] = float(found[name])
        if not math.isfinite(values[name]):
            raise ValueError(f"{name} is {found[name]}")
    return values
