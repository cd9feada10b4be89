import datetime
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_FOLDERS = ("circuits", "benches", "model", "layout", "rtl")


def design_revision(root=ROOT):
    """Commit of the checkout, marked when the design or its benches differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", *DESIGN_FOLDERS], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def run_stamp():
    """Today's date and the design it ran, for the first line of a generated record."""
    return f"{datetime.date.today().isoformat()}, design of {design_revision()}"
