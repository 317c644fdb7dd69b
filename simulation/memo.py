import fcntl
import hashlib
import os
import pickle
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("cells", "channels", "layout", "model", "simulation")


def sources_digest(root=ROOT):
    """Digest of every cell, channel, layout and simulation source of the project."""
    digest = hashlib.sha256()
    for name in SOURCES:
        for path in sorted((root / name).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                digest.update(path.relative_to(root).as_posix().encode() + b"\0")
                digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()


def spice_text(text):
    """SPICE text without its comment lines and blank lines, which no simulation reads."""
    lines = [line.rstrip() for line in text.splitlines()]
    return "\n".join(line for line in lines if line and not line.lstrip().startswith("*"))


def folder():
    """Memo folder of the sign-off run under way, or None outside sign-off.

    Each run folder is OUT/spec/BENCH/CORNER, and sign-off empties OUT before every run, so
    a memo lives exactly as long as the figures that it feeds.
    """
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        return None
    return Path(run).resolve().parent.parent / "memo"


def once(kind, inputs, compute):
    """compute(), run by the first bench of a sign-off run that asks with these inputs and read by the rest.

    `inputs` must hold every text and value the result depends on beyond the project's sources,
    which the key holds anyway. A run that finds the lock held waits for the result; if the
    holder failed, it computes for itself.
    """
    where = folder()
    if where is None:
        return compute()
    key = hashlib.sha256()
    key.update(kind.encode() + b"\0" + sources_digest().encode())
    for item in inputs:
        key.update(b"\0" + str(item).encode())
    name = f"{re.sub(r'[^a-z0-9_]', '_', kind.lower())}_{key.hexdigest()[:24]}"
    where.mkdir(parents=True, exist_ok=True)
    result_path = where / f"{name}.pickle"
    with open(where / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result_path.exists():
            with result_path.open("rb") as handle:
                return pickle.load(handle)
        result = compute()
        partial = where / f"{name}.{os.getpid()}.part"
        with partial.open("wb") as handle:
            pickle.dump(result, handle)
        os.replace(partial, result_path)
        return result
