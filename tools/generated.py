"""Writing, or checking, files that a script of tools/ generates."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def write_or_check(files, argv, script):
    """files: {path under the root: function returning its text}. With --check, write nothing and
    return 1 when a file is missing or differs from what its function returns."""
    stale = []
    for name, make in files.items():
        text, path = make(), ROOT / name
        if "--check" in argv:
            if not path.exists() or path.read_text() != text:
                stale.append(name)
        else:
            path.write_text(text)
    if stale:
        print(f"not as {script} writes them: " + ", ".join(stale), file=sys.stderr)
        return 1
    return 0
