"""Reading a GDS file into a new layout, with the caller's own error for a bad file."""

from pathlib import Path

import klayout.db as db


def read(path, error):
    """Layout of the GDS at `path`; a missing or unreadable file raises `error`."""
    if not Path(path).is_file():
        raise error(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"{path} can't be read: {reason}") from reason
    return layout
