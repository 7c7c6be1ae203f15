"""Digest of the logic's RTL, which names the RTL that a flow figure came from."""

import hashlib
from pathlib import Path

RTL = Path(__file__).resolve().parent.parent / "rtl"


def digest(folder=RTL):
    hasher = hashlib.sha256()
    for path in sorted(Path(folder).glob("*.sv")):
        hasher.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return hasher.hexdigest()[:16]
