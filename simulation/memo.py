import contextlib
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


def enclosing_folders():
    """Memo folders of the sign-off runs whose output holds this one, nearest first.

    A fault runs in OUT/faults/NAME/run inside the run that planted it, so it can read the
    simulations of that run whose decks its patch left alone.
    """
    own = folder()
    if own is None:
        return []
    out = own.parent.parent
    return [ancestor / "spec" / "memo" for ancestor in out.parents if (ancestor / "spec" / "memo").is_dir()]


# NGSPICE RUNS

INCLUDE = re.compile(r"^\.(include|inc|lib)\s+\"?([^\"\s]+)", re.I)


def logical_lines(text):
    """Lines of SPICE text with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def used_text(deck_text):
    """A deck without its comments and without the subcircuits that none of its instances reaches.

    An instance reaches every defined subcircuit whose name stands among its fields, which can
    only take in more than it uses, never less. The title line is kept as it is.
    """
    lines = logical_lines(deck_text)
    title, lines = lines[:1], [line.strip() for line in lines[1:]]
    lines = [line for line in lines if line and not line.startswith("*")]
    bodies, top, current = {}, [], None
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1:
            current = fields[1].lower()
            bodies[current] = [line]
        elif current is not None:
            bodies[current].append(line)
            if fields[0].lower().startswith(".ends"):
                current = None
        else:
            top.append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")

    def reached(body):
        return {field.lower() for line in body if line[0] in "xX" for field in line.split()[1:]} & set(bodies)

    used, pending = set(), reached(top)
    while pending:
        name = pending.pop()
        used.add(name)
        pending |= reached(bodies[name]) - used
    kept = [line for name in bodies if name in used for line in bodies[name]]
    return "\n".join(title + top + kept)


def included_files(deck_text, where):
    """Text of every file that the deck includes from the project or its own folder; the kit's
    files are named by their path alone."""
    texts = []
    for line in logical_lines(deck_text):
        found = INCLUDE.match(line.strip())
        if not found:
            continue
        path = Path(found.group(2))
        path = path if path.is_absolute() else Path(where) / path
        resolved = path.resolve()
        if ROOT in resolved.parents or Path(where).resolve() in resolved.parents:
            texts.append(f"{path}\0{resolved.read_text() if resolved.exists() else '(missing)'}")
    return texts


def run_key(deck_text, spiceinit, where):
    """Key of one ngspice run: its deck as the simulator reads it, its start-up file and what it includes."""
    key = hashlib.sha256()
    for part in [used_text(deck_text), spiceinit, *included_files(deck_text, where)]:
        key.update(part.encode() + b"\0")
    return f"run_{key.hexdigest()[:32]}"


def load(where, name):
    with (where / f"{name}.pickle").open("rb") as handle:
        return pickle.load(handle)


def store(where, name, value):
    """Writes `value` under `name` whole or not at all, so a reader never finds half a record."""
    where.mkdir(parents=True, exist_ok=True)
    partial = where / f"{name}.{os.getpid()}.part"
    with partial.open("wb") as handle:
        pickle.dump(value, handle)
    os.replace(partial, where / f"{name}.pickle")


def stored_run(key):
    """A stored run of this key from this sign-off run or one that holds it, or None."""
    own = folder()
    for where in ([own] if own else []) + enclosing_folders():
        if (where / f"{key}.pickle").exists():
            return load(where, key)
    return None


def store_run(key, record):
    where = folder()
    if where is not None:
        store(where, key, record)


@contextlib.contextmanager
def held(name):
    """Holds the memo's lock of `name` in this sign-off run while the block runs."""
    where = folder()
    where.mkdir(parents=True, exist_ok=True)
    with open(where / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield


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
    with held(name):
        if (where / f"{name}.pickle").exists():
            return load(where, name)
        result = compute()
        store(where, name, result)
        return result
