"""Results shared by the benches at one corner"""

import fcntl
import hashlib
import json
import os
from pathlib import Path

from montile.spice import progress

ROOT = Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "shared"

# Code that shapes a shared result, so that a change to it measures afresh
SOURCES = ("montile/oscillator.py", "montile/measure.py", "montile/spice.py", "montile/loop.py", "montile/shared.py")


class SharedError(RuntimeError):
    """A stored result that cannot be read"""


def subcircuit_table(netlist_text):
    """Each subcircuit's lines by name, and the netlist's lines outside every subcircuit."""
    table, top, name = {}, [], None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise SharedError(f"cannot read the subcircuit line {line!r}")
            name = words[1].lower()
            table[name] = [line]
        elif keyword == ".ends":
            if name is None:
                raise SharedError("an .ends line has no subcircuit")
            table[name].append(line)
            name = None
        elif name is not None:
            table[name].append(line)
        else:
            top.append(line)
    if name is not None:
        raise SharedError(f"subcircuit {name} has no .ends")
    return table, top


def instance_subcircuit(words):
    """The subcircuit that an X line instantiates: the last word before the parameters."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else None


def subcircuits(netlist_text, names):
    """The netlist's lines that the named subcircuits depend on: their definitions, those of every
    subcircuit below them, and every line outside a subcircuit."""
    table, top = subcircuit_table(netlist_text)
    wanted, queue = set(), [name.lower() for name in names]
    while queue:
        name = queue.pop()
        if name in wanted:
            continue
        if name not in table:
            raise SharedError(f"the netlist has no subcircuit {name}")
        wanted.add(name)
        for line in table[name][1:-1]:
            words = line.split()
            if words[0].lower().startswith("x"):
                child = instance_subcircuit(words)
                if child is not None and child in table:
                    queue.append(child)
    return "\n".join(top + [line for name in sorted(wanted) for line in table[name]])


def key(kind, header_text, netlist_text, names, *values, sources=()):
    """A digest of every input of a result: the header less its comments, the subcircuits it
    uses (every one in the netlist when names is None), the given values and the code that
    computes it."""
    digest = hashlib.sha256()
    header = [line.strip() for line in header_text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    if names is None:
        names = sorted(subcircuit_table(netlist_text)[0])
    parts = [kind, "\n".join(header), subcircuits(netlist_text, names), repr(values)]
    parts += [(ROOT / source).read_text() for source in SOURCES + tuple(sources)]
    for part in parts:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:32]


def once(kind, digest, compute, folder, store=None, usable=None):
    """compute() once for a digest across the benches that run at the same time.

    The first caller computes while it holds a lock, and records the result and the folder
    that holds its runs. Callers that wait on the lock then read that record. A compute that
    fails records nothing, so that the next caller computes again. usable(value), where given,
    tells whether a recorded value can still serve (a file that it names may have gone), and a
    record that can't is measured again.
    """
    store = Path(store or STORE)
    store.mkdir(parents=True, exist_ok=True)
    record_path = store / f"{kind}_{digest}.json"
    with open(store / f"{kind}_{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record_path.exists():
            try:
                record = json.loads(record_path.read_text())
                value, source = record["value"], record["folder"]
            except (json.JSONDecodeError, KeyError, TypeError) as error:
                raise SharedError(f"garbled record {record_path}: {error}") from error
            if usable is None or usable(value):
                progress(f"{kind}: taken from the runs in {source}, with the same circuit, corner and code")
                return value
            progress(f"{kind}: the record from {source} can no longer serve, so it is measured again")
        value = compute()
        temporary = record_path.with_suffix(".part")
        temporary.write_text(json.dumps({"value": value, "folder": str(folder)}))
        os.replace(temporary, record_path)
        return value
