"""The run label that every plot of the project carries: what made it (the command, or the bench under signoff),
its corner, what it simulates (model, schematic or extracted layout; the drawn phase_sel is always simulated from
its extracted netlist) and the commit of the tree it was made from.

    from ustapll import runlabel
    runlabel.label("signoff/ustapll.toml bench vco (benches/vco/vco_bench.py)", "tt, -40 C", "schematic")
    -> "signoff/ustapll.toml bench vco (benches/vco/vco_bench.py); corner tt, -40 C; schematic; commit 8c2f3be"

The commit is `git rev-parse --short HEAD` of the tree at `root`, with " + local changes" when
`git status --porcelain --untracked-files=no` lists a tracked file changed; "commit unknown" when `root` is not
the top of a git work tree (no .git, git missing, or a folder inside another project's tree, such as a copy of
the project under build/) or git fails. It never guesses: no commit is read from any other place.

No plotting library is imported here: layout/render.py runs under KLayout's own Python.
"""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
UNKNOWN = "commit unknown"


def _git(root: Path, *args: str) -> str | None:
    """git's stdout (stripped) for `args` run in `root`, or None when git is missing or fails."""
    env = dict(os.environ)
    env.pop("GIT_DIR", None)
    env.pop("GIT_WORK_TREE", None)
    try:
        r = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True, env=env, timeout=60)
    except (OSError, subprocess.SubprocessError):
        return None
    if r.returncode != 0:
        return None
    return r.stdout.strip()


def commit(root: Path | str = ROOT) -> str:
    """"commit <short hash>", with " + local changes" for changed tracked files, or "commit unknown" (see the
    module text)."""
    root = Path(root).resolve()
    if not root.is_dir():
        return UNKNOWN
    top = _git(root, "rev-parse", "--show-toplevel")
    if not top or Path(top).resolve() != root:
        return UNKNOWN
    head = _git(root, "rev-parse", "--short", "HEAD")
    if not head:
        return UNKNOWN
    status = _git(root, "status", "--porcelain", "--untracked-files=no")
    if status is None:
        return UNKNOWN
    return f"commit {head}" + (" + local changes" if status else "")


def label(made_by: str, corner: str, source: str, root: Path | str = ROOT) -> str:
    """One line: what made the plot, its corner, what it simulates and the tree's commit. Every part must be
    given (a label without them names no run)."""
    for name, value in (("made_by", made_by), ("corner", corner), ("source", source)):
        if not isinstance(value, str) or not value.strip():
            raise ValueError(f"run label: {name} is empty")
    return f"{made_by.strip()}; corner {corner.strip()}; {source.strip()}; {commit(root)}"


def bench(config: str, name: str, script: str) -> str:
    """What made a bench's plot under signoff: the bench of the configuration and the script it runs (signoff sim
    and signoff run both run it so; the bench cannot tell which)."""
    return f"{config} bench {name} ({script}, under signoff)"


def wrap(text: str, width: int = 100) -> str:
    """`text` in lines of at most `width` characters where it can be, broken after "; " (a part longer than
    `width` stays whole on its line)."""
    if width < 1:
        raise ValueError("run label: the width must be positive")
    parts = text.split("; ")
    lines, cur = [], ""
    for i, part in enumerate(parts):
        piece = part + (";" if i < len(parts) - 1 else "")
        if cur and len(cur) + 1 + len(piece) > width:
            lines.append(cur)
            cur = piece
        else:
            cur = f"{cur} {piece}" if cur else piece
    lines.append(cur)
    return "\n".join(lines)
