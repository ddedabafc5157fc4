"""Files between steps: JSON written to a temporary file and renamed, so a failed step leaves the last good result."""
import contextlib
import json
import os
import sys
import tempfile
from pathlib import Path

BUILD = Path("build")


def build_dir(dac: str) -> Path:
    """build/<dac>/ under the current folder: one design's results, one run folder per step below it."""
    return BUILD / dac


def write_text_atomic(path: Path, text: str) -> Path:
    """A temporary file in the target's folder, then a rename: a reader never sees half a file, and a failure
    leaves the last good one."""
    return write_bytes_atomic(path, text.encode())


def write_bytes_atomic(path: Path, data: bytes) -> Path:
    """As write_text_atomic, for bytes (a picture)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(fd, "wb") as handle:
            handle.write(data)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(tmp, 0o666 & ~umask)   # mkstemp makes the file 0600; a result is readable like any other file
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


def write_json(path: Path, data: dict, indent: int = 2) -> Path:
    return write_text_atomic(path, json.dumps(data, indent=indent, sort_keys=False) + "\n")


def read_json(path: Path) -> dict:
    with open(path) as handle:
        return json.load(handle)


def cores() -> int:
    """Cores this process may run on (its affinity, which CI or taskset may narrow), at least one."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:  # not on Linux
        return max(1, os.cpu_count() or 1)


@contextlib.contextmanager
def quiet_c_stderr():
    """Mute what C code (gdstk) prints on the process's stderr while reading a file: patap checks the outcome
    itself and reports it in one line."""
    sys.stderr.flush()
    saved = os.dup(2)
    try:
        with open(os.devnull, "w") as null:
            os.dup2(null.fileno(), 2)
            yield
    finally:
        os.dup2(saved, 2)
        os.close(saved)
