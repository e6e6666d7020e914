"""The store of finished ngspice runs: a deck whose simulator input equals one already run is not simulated again,
its outputs are copied back from the store.

Three benches measure the same blocks at a corner (the model bench, the loop bench's model and the jitter budget
all run benches/model/'s PFD, delay and filter decks), and sign-off's faults check reruns a bench on a copy of the
project and its build in which one cell is changed. A run is stored under a key (run_key) that holds everything
ngspice reads for it, so that two runs share a key only when their simulations are the same:

- the deck and every file it includes, read recursively, with comment lines (a first '*') and blank lines dropped
  and continuation lines ('+') joined (resnoise.joined_lines, the budget's reader of SPICE text): include paths and
  the comment that names the bench do not enter the key, the text they include does;
- of the subcircuit definitions in that text, only those the deck instantiates, directly or through another
  definition (every token of an X line that names a definition counts): a change to a cell that the deck does not
  hold leaves its key, a change to one it holds (through any level) changes it;
- every file under $PDK_ROOT (the kit's models and cells, which are read, not written) by its path, size and
  modification time instead of its text;
- the run folder's .spiceinit and the one in $HOME (ngspice may read either), the command line, and the ngspice
  binary (its path, size and modification time).

The store is the folder $USTAPLL_NGSPICE_STORE, or build/ngspice-store under the project's root when that is not
set; USTAPLL_NGSPICE_STORE=off runs every deck. An entry holds the run's standard output and every file the run
wrote into its folder (gzip, with each file's SHA-256): an entry with a missing or changed file is run again and
written anew. Only a run that exited 0 is stored. A run and its storing hold an exclusive lock on the key
(fcntl.flock), so that a bench that asks for a deck that another bench is running waits for it and then reads it;
a caller that must not wait (wait=False: the loop bench's first decks, on the sign-off's critical path) runs the
deck itself instead.

run(deck) returns (exit code, standard output, whether the store served it); each served run writes
`<deck stem>.stored` beside the deck (its key and the folder where it ran). counts() gives how many decks this
process ran and how many the store served, for the benches' notes. A deck or include that cannot be read, or a
.subckt without its .ends, raises StoreError.
"""

from __future__ import annotations

import fcntl
import gzip
import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from ustapll import resnoise

ROOT = Path(__file__).resolve().parents[2]
ENV = "USTAPLL_NGSPICE_STORE"
VERSION = "runstore 1"

_counts = {"run": 0, "served": 0}


class StoreError(RuntimeError):
    """A deck or one of its includes could not be read or parsed for its key."""


def store_folder() -> Path | None:
    """The store's folder, or None when USTAPLL_NGSPICE_STORE=off."""
    v = os.environ.get(ENV, "")
    if v.strip().lower() == "off":
        return None
    return Path(v) if v.strip() else ROOT / "build" / "ngspice-store"


def counts() -> dict:
    """{"run": decks simulated, "served": decks read from the store} in this process."""
    return dict(_counts)


def _kit_root() -> Path | None:
    k = os.environ.get("PDK_ROOT")
    return Path(k).resolve() if k else None


def _file_id(path: Path) -> str:
    st = path.stat()
    return f"{path} {st.st_size} {st.st_mtime_ns}"


def _logical_lines(text: str) -> list[str]:
    """The SPICE lines that ngspice reads (resnoise.joined_lines: comment lines dropped, continuations joined, case
    kept, as include paths hold capitals; ';' and ' $ ' tails kept, since a .control line may mean them), runs of
    blanks made one."""
    try:
        return [" ".join(ln.split()) for ln in resnoise.joined_lines(text, tails=False)]
    except resnoise.ResNoiseError as exc:
        raise StoreError(str(exc)) from None


_INCLUDE = re.compile(r"^\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.I)


def _flatten(path: Path, cwd: Path, kit: Path | None, kit_ids: list, depth: int = 0) -> list[str]:
    """The logical lines of `path` with each include replaced by its own lines (a kit file by its id)."""
    if depth > 20:
        raise StoreError(f"includes nested more than 20 deep at {path}")
    try:
        text = path.read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as exc:
        raise StoreError(f"cannot read {path}: {exc}") from None
    out: list[str] = []
    in_control = False
    for ln in _logical_lines(text):
        low = ln.lower()
        if low.startswith(".control"):
            in_control = True
        elif low.startswith(".endc"):
            in_control = False
        m = None if in_control else _INCLUDE.match(ln)
        if not m:
            out.append(ln)
            continue
        target = Path(os.path.expandvars(m.group(2).strip("\"'")))
        if not target.is_absolute():
            first = path.parent / target
            target = first if first.exists() else cwd / target
        target = target.resolve()
        if not target.is_file():
            raise StoreError(f"{path} includes {m.group(2)}, which is not a file")
        if kit is not None and kit in target.parents:
            kit_ids.append(_file_id(target) + m.group(3))
            out.append(f".{m.group(1).lower()} <kit {target}{m.group(3)}>")
        elif m.group(1).lower() == "lib" and m.group(3).strip():
            raise StoreError(f"{path}: .lib with a section outside the kit ({m.group(2)}) is not read for a key")
        else:
            out.append(f"* <include {target.name}>")
            out += _flatten(target, cwd, kit, kit_ids, depth + 1)
    return out


def _names_on(line: str, defs) -> set[str]:
    """The defined subcircuits that an X line may instantiate: every token of it (split at blanks, '=', braces,
    brackets, commas and quotes; lower case) that names a definition. Taking every such token, not only the last
    one without '=', can only add definitions to a key, never leave one out."""
    if line[:1].lower() != "x":
        return set()
    return {t for t in re.split(r"[\s=(){},'\"]+", line.lower()) if t in defs}


def _split(lines: list[str]) -> tuple[list[str], dict[str, list[list[str]]]]:
    """(top-level lines, {subcircuit name: [each definition's lines]})."""
    top: list[str] = []
    defs: dict[str, list[list[str]]] = {}
    stack: list[tuple[str, list[str]]] = []
    for ln in lines:
        low = ln.lower()
        if low.startswith(".subckt"):
            parts = ln.split()
            if len(parts) < 2:
                raise StoreError(f"a .subckt line without a name: {ln!r}")
            stack.append((parts[1].lower(), [ln]))
            continue
        if low.startswith(".ends"):
            if not stack:
                raise StoreError(f"an .ends without its .subckt: {ln!r}")
            name, body = stack.pop()
            body.append(ln)
            defs.setdefault(name, []).append(body)
            if stack:                       # a definition inside another: the outer one holds it too
                stack[-1][1].extend(body)
            continue
        (stack[-1][1] if stack else top).append(ln)
    if stack:
        raise StoreError(f"the .subckt {stack[-1][0]} has no .ends")
    return top, defs


def run_key(deck: Path, argv: list[str]) -> str:
    """The store's key of running `argv` on `deck` in the deck's folder (see the module text)."""
    deck = Path(deck).resolve()
    cwd = deck.parent
    kit = _kit_root()
    kit_ids: list[str] = []
    top, defs = _split(_flatten(deck, cwd, kit, kit_ids))
    reached: set[str] = set()
    todo = sorted(set().union(*[_names_on(ln, defs) for ln in top]))
    while todo:
        n = todo.pop()
        if n in reached:
            continue
        reached.add(n)
        for body in defs[n]:
            for ln in body[1:-1]:
                todo += sorted(_names_on(ln, defs) - reached)
    h = hashlib.sha256()
    exe = shutil.which(argv[0]) if argv else None
    inits = {"run folder": cwd / ".spiceinit"}
    if os.environ.get("HOME"):
        inits["home"] = Path(os.environ["HOME"]) / ".spiceinit"
    parts = [VERSION, "argv " + " ".join(argv), "exe " + (_file_id(Path(exe).resolve()) if exe else "none")]
    parts += [f"spiceinit ({k}): " + (p.read_text() if p.is_file() else "none") for k, p in inits.items()]
    parts += ["kit"] + sorted(set(kit_ids))
    parts += ["top"] + top
    for n in sorted(reached):
        for body in defs[n]:
            parts += [f"def {n}"] + body
    for p in parts:
        h.update(p.encode())
        h.update(b"\n")
    return h.hexdigest()


def _snapshot(folder: Path) -> dict[str, tuple[int, int]]:
    return {p.name: (p.stat().st_size, p.stat().st_mtime_ns) for p in folder.iterdir() if p.is_file()}


def _sha(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def _read_entry(entry: Path):
    """(exit code, stdout, {name: bytes}) of a whole entry, or None when it is missing or damaged."""
    try:
        meta = json.loads((entry / "meta.json").read_text())
        files = {}
        for name, digest in meta["files"].items():
            data = gzip.decompress((entry / (name + ".gz")).read_bytes())
            if _sha(data) != digest:
                return None
            files[name] = data
        out = gzip.decompress((entry / "stdout.gz").read_bytes()).decode()
        if _sha(out.encode()) != meta["stdout"]:
            return None
        return int(meta["returncode"]), out, files
    except (OSError, ValueError, KeyError, TypeError, EOFError, gzip.BadGzipFile):
        return None


def _write_entry(entry: Path, returncode: int, out: str, files: dict[str, bytes], where: Path) -> None:
    entry.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=entry.name + ".", dir=entry.parent))
    for name, data in files.items():
        (tmp / (name + ".gz")).write_bytes(gzip.compress(data, 6))
    (tmp / "stdout.gz").write_bytes(gzip.compress(out.encode(), 6))
    meta = {"returncode": returncode, "stdout": _sha(out.encode()), "ran_in": str(where),
            "files": {n: _sha(d) for n, d in files.items()}}
    (tmp / "meta.json").write_text(json.dumps(meta, indent=1) + "\n")
    if entry.exists():
        shutil.rmtree(entry)
    os.replace(tmp, entry)


def run(deck: Path, argv: list[str] | None = None, wait: bool = True) -> tuple[int, str, bool]:
    """Run `argv` (default ngspice -b on the deck's name) in the deck's folder, or serve it from the store: (exit
    code, standard output with standard error, served). Standard input is closed. With wait=False a deck whose key
    another process holds (it is running that deck) is simulated here at once and not stored: a bench on the
    sign-off's critical path does not wait for a bench at a lower priority."""
    deck = Path(deck).resolve()
    cwd = deck.parent
    argv = list(argv) if argv is not None else ["ngspice", "-b", deck.name]
    store = store_folder()

    def simulate() -> tuple[int, str, dict[str, bytes]]:
        before = _snapshot(cwd)
        proc = subprocess.run(argv, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              stdin=subprocess.DEVNULL)
        _counts["run"] += 1
        after = _snapshot(cwd)
        wrote = {n: (cwd / n).read_bytes() for n, st in after.items() if before.get(n) != st}
        return proc.returncode, proc.stdout, wrote

    if store is None:
        rc, out, _ = simulate()
        return rc, out, False
    key = run_key(deck, argv)
    entry = store / key[:2] / key
    entry.parent.mkdir(parents=True, exist_ok=True)
    with open(entry.parent / (key + ".lock"), "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX if wait else fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            rc, out, _ = simulate()
            return rc, out, False
        got = _read_entry(entry) if entry.is_dir() else None
        if got is not None:
            rc, out, files = got
            for name, data in files.items():
                (cwd / name).write_bytes(data)
            meta = json.loads((entry / "meta.json").read_text())
            (cwd / (deck.stem + ".stored")).write_text(
                f"served by the store of ngspice runs (python/ustapll/runstore.py)\nkey {key}\n"
                f"first run in {meta.get('ran_in', '?')}\n")
            _counts["served"] += 1
            return rc, out, True
        rc, out, files = simulate()
        if rc == 0:
            _write_entry(entry, rc, out, files, cwd)
        return rc, out, False


def note() -> str:
    """The benches' note line on this process's decks: how many ran and how many the store served."""
    c = counts()
    where = store_folder()
    return (f"note: ngspice decks through the store of runs: {c['run']} simulated, {c['served']} served from "
            f"{where if where is not None else 'no store (USTAPLL_NGSPICE_STORE=off)'} (the same simulator input "
            f"run before: python/ustapll/runstore.py)")
