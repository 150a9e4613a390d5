"""Block result store.

The lane bench and the model bench run the same block decks at a corner. Within one sign-off run, a deck whose
text and included files are the same as one already run takes that run's output from the store instead of
simulating again. The key holds the deck, the top-level lines of the files it includes and the subcircuits it
reaches, so a patched circuit that a deck uses, or another corner's header, simulates afresh. The store exists only where ARMORLANE_BLOCK_STORE names its folder; the
Makefile's signoff target sets it to a new folder for each configuration.
"""
import hashlib
import json
import os
import re
import shutil
import tempfile
from pathlib import Path

VARIABLE = "ARMORLANE_BLOCK_STORE"
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.I | re.M)
OUTPUT = re.compile(r"^\s*wrdata\s+(\S+)", re.M)
MANIFEST = "manifest.json"


class StoreError(RuntimeError):
    """A store entry that can't be trusted."""


def folder():
    """The store's folder, or None where no store is set."""
    value = os.environ.get(VARIABLE, "").strip()
    return Path(value) if value else None


def kit_file(path):
    """Kit files are read only for the length of a run, so their path stands for their content."""
    kit = os.environ.get("PDK_ROOT")
    return bool(kit) and Path(path).resolve().is_relative_to(Path(kit).resolve())


def logical_lines(text):
    """Lines with continuations joined, as model/blocks.py reads a netlist."""
    return re.sub(r"\n\+", " ", text).splitlines()


def instance_of(line):
    """The subcircuit that an instance line names, or None for any other line."""
    if line[:1] not in "xX":
        return None
    line = re.split(r"\s[$;]", line, maxsplit=1)[0]
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
    return words[-1].lower() if len(words) > 1 else None


def read_spice(text, base, top, definitions, seen=()):
    """Walk a deck and the files it includes: top-level lines into top, subcircuit bodies into definitions."""
    stack = []
    for line in logical_lines(text):
        # comments and blank lines leave the circuit as it is; signoff heads each netlist with its bench's name
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        include = INCLUDE.match(line)
        if include and not stack:
            path = Path(include.group(2).strip("\"'"))
            path = path if path.is_absolute() else Path(base) / path
            if kit_file(path):
                top.append(f"{include.group(1).strip()} kit:{path.resolve()}{include.group(3)}")
                continue
            resolved = path.resolve()
            if resolved in seen:
                raise StoreError(f"{path} includes itself")
            if not resolved.is_file():
                raise StoreError(f"included file {path} is missing")
            top.append(f"{include.group(1).strip()} {include.group(3).strip()}".rstrip())
            read_spice(resolved.read_text(errors="replace"), resolved.parent, top, definitions, (*seen, resolved))
            continue
        opening = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if opening:
            stack.append((opening.group(1).lower(), [line]))
            continue
        if stack:
            stack[-1][1].append(line)
            if re.match(r"\s*\.ends\b", line, re.I):
                name, body = stack.pop()
                definitions.setdefault(name, []).append("\n".join(body))
                if stack:
                    stack[-1][1].extend(body)
            continue
        top.append(line)
    if stack:
        raise StoreError(f"subcircuit {stack[-1][0]} has no .ends")


def key(deck, base):
    """The store key of a deck run in the folder base.

    It holds the deck, every top-level line of the files it includes, and every definition of each subcircuit
    that the deck reaches through its instances. A cell that the deck never instantiates is not in it, so a fault
    planted in the transmitter leaves the receiver's decks stored."""
    top, definitions = [], {}
    read_spice(deck, base, top, definitions)
    reached, queue = set(), [name for name in map(instance_of, top) if name]
    while queue:
        name = queue.pop()
        if name in reached or name not in definitions:
            continue
        reached.add(name)
        for body in definitions[name]:
            queue += [inner for inner in map(instance_of, body.splitlines()[1:]) if inner]
    cells = [(name, sorted(definitions[name])) for name in sorted(reached)]
    return hashlib.sha256(json.dumps([top, cells]).encode()).hexdigest()


def outputs(deck):
    """Files that a deck writes with wrdata."""
    return sorted(set(OUTPUT.findall(deck)))


def entry_of(deck, run_folder):
    """The store entry that a deck run in run_folder would have, or None without a store."""
    store = folder()
    return None if store is None else store / key(deck, run_folder)


def fetch(entry, deck, name, run_folder):
    """Copy a stored result into run_folder and return its output text, or None on a miss or without a store."""
    if entry is None or not entry.is_dir():
        return None
    try:
        manifest = json.loads((entry / MANIFEST).read_text())
        files = manifest["outputs"]
        text = (entry / "output.txt").read_text()
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StoreError(f"store entry {entry} is garbled: {error}") from None
    if files != outputs(deck):
        raise StoreError(f"store entry {entry} holds {files}, where the deck writes {outputs(deck)}")
    for file in files:
        if not (entry / file).is_file():
            raise StoreError(f"store entry {entry} lacks {file}")
        shutil.copyfile(entry / file, Path(run_folder) / file)
    (Path(run_folder) / f"{name}.sp").write_text(deck)
    return text


def keep(entry, deck, name, run_folder, text, cpu_s):
    """Store a deck's passing result; a concurrent run that stored it first wins."""
    if entry is None:
        return
    entry.parent.mkdir(parents=True, exist_ok=True)
    if entry.exists():
        return
    # Built beside the entry and renamed, so that a reader never sees half of one
    staging = Path(tempfile.mkdtemp(prefix=".staging-", dir=entry.parent))
    for file in outputs(deck):
        shutil.copyfile(Path(run_folder) / file, staging / file)
    (staging / "output.txt").write_text(text)
    (staging / MANIFEST).write_text(json.dumps({"deck": name, "outputs": outputs(deck), "cpu_s": cpu_s}) + "\n")
    try:
        staging.rename(entry)
    except OSError:
        shutil.rmtree(staging, ignore_errors=True)
        if not entry.is_dir():
            raise
