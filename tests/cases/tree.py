"""Helper of tests/test_32_steady.py and tests/test_70_faults.py: a copy of
the working tree for a planted patch."""
import shutil
from pathlib import Path


def copy_tree(root, dst):
    """Copy ROOT to DST without build/, .git and Python caches. copy2 keeps
    the files' times, so make judges the copy as it would the tree."""
    root = Path(root)

    def ignore(d, names):
        if Path(d) == root:
            return [n for n in names if n in ("build", ".git")]
        return [n for n in names if n in ("__pycache__", ".pytest_cache")]
    shutil.copytree(root, dst, ignore=ignore, symlinks=True)
