"""Held periods already simulated by another bench of the same signoff run.

The trim, tempco, line, timer and hold benches each start with the production trim, and tempco's
27 C run at 1.2 V is the trim bench's check of the trimmed code. With the same corner, sample,
netlist and options, ngspice writes the same output byte for byte, so a result is stored under a
key made from the deck text and the contents of every file it reads, and a later bench that builds
the same deck reads the result instead of running it again. A lock per key makes a bench that
needs a result still being simulated wait for it.
"""

import fcntl
import hashlib
import json
import math
import os
from contextlib import contextmanager
from pathlib import Path


class CacheError(RuntimeError):
    pass


def file_digest(path):
    path = Path(path)
    if not path.is_file():
        raise CacheError(f"{path} is missing")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def spice_digest(path):
    """Digest of a SPICE file without its comment lines: signoff names the bench in a comment at the
    top of the netlist that it writes for each bench."""
    path = Path(path)
    if not path.is_file():
        raise CacheError(f"{path} is missing")
    kept = [line for line in path.read_text(errors="replace").splitlines()
            if not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()


def deck_key(text, extra_files=()):
    """Key of a deck: its text with each .include or .lib path replaced by the digest of the file's
    contents less comments, so that the run folder's name and the bench's name do not enter it,
    plus the digests of extra_files."""
    digest = hashlib.sha256()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".lib") and len(words) >= 2:
            words[1] = spice_digest(words[1].strip("'\""))
            line = " ".join(words)
        digest.update(line.encode() + b"\n")
    for path in extra_files:
        digest.update(file_digest(path).encode() + b"\n")
    return digest.hexdigest()


@contextmanager
def entry(folder, key):
    """Yields a dict under an exclusive lock for the key: its "value" is the stored result, or None;
    a value set in the block is stored when the block ends without an error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        stored = folder / f"{key}.json"
        record = {"value": None}
        if stored.exists():
            try:
                value = json.loads(stored.read_text())["value"]
            except (ValueError, KeyError, TypeError) as error:
                raise CacheError(f"{stored} is unreadable: {error}") from error
            if not isinstance(value, float) or not math.isfinite(value):
                raise CacheError(f"{stored} holds {value!r}, not a finite number")
            record["value"] = value
            yield record
            return
        yield record
        if record["value"] is not None:
            partial = folder / f"{key}.json.partial"
            partial.write_text(json.dumps({"value": float(record["value"])}))
            os.replace(partial, stored)
