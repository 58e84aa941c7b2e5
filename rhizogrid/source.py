"""The source commit that a generated report names."""
import subprocess
from pathlib import Path


def commit():
    """'9def853' (with '-dirty' for a changed tree), or why there is none."""
    try:
        r = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                           cwd=Path(__file__).resolve().parent)
    except FileNotFoundError:
        return "unknown (no git)"
    return r.stdout.strip() if r.returncode == 0 and r.stdout.strip() else "unknown (not a git work tree)"
