"""The source commit that a generated report names."""
import subprocess
from pathlib import Path


def commit():
    """'9def853' (with '-dirty' for a changed tree), or why there is none."""
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                text=True, cwd=Path(__file__).resolve().parent)
    except FileNotFoundError:
        return "unknown (no git)"
    if result.returncode == 0 and result.stdout.strip():
        return result.stdout.strip()
    return "unknown (not a git work tree)"
