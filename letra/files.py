"""Files written whole or not at all."""

import os
import tempfile
from pathlib import Path


def replace(path, write):
    """Write path through a temporary file beside it, so a failed write leaves the old file whole.

    write is called with the temporary path. The file ends up readable by everyone, as a build
    output should be.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=path.suffix)
    os.close(handle)
    try:
        write(temporary)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def replace_text(path, text):
    replace(path, lambda temporary: Path(temporary).write_text(text))
