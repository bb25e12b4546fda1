"""The commit that a generated report was made from"""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def made_from():
    """The short commit at HEAD, and whether spice/ or ikat/ differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "spice", "ikat"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return f"commit {commit}{' with uncommitted changes to spice/ or ikat/' if dirty else ''}"
