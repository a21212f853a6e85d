# ----------------------------------------------------------------------------
# files.py: build outputs replaced whole or not at all
# ----------------------------------------------------------------------------

import os
import tempfile
from pathlib import Path


def replace_file(path, write):
    # A failed build leaves the previous file, so make never sees a half view.
    # mkstemp makes the file private; it gets the usual permissions before the rename.
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.stem}.", suffix=path.suffix)
    os.close(handle)
    try:
        os.chmod(temporary, 0o644)
        write(temporary)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)
    return path


def replace_text(path, text):
    def write(temporary):
        Path(temporary).write_text(text)
    return replace_file(path, write)
