"""The environment that signoff gives a command bench, and the error that stops a bench.

signoff runs each command bench from the project's root with its corner's files in the environment
(``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST``, ``$SIGNOFF_DIR``, a bench's own ``$SIGNOFF_*`` settings).
:func:`env` reads one of them and raises :class:`BenchError` when it is missing or empty, naming the make target
that runs the bench through signoff; a bench's ``main`` catches :class:`BenchError` (and the errors of the modules
it uses), prints it and exits non-zero.
"""

from __future__ import annotations

import os


class BenchError(RuntimeError):
    """A run, a measurement or a figure of a bench failed; the bench exits non-zero."""


def env(name: str, target: str | None = None) -> str:
    """The value of ``$name``; BenchError when it is not set or empty. ``target`` is the make target that runs the
    bench through signoff (``make budget CORNER=tt``), named in the error."""
    value = os.environ.get(name)
    if not value:
        how = f" ({target})" if target else ""
        raise BenchError(f"${name} is not set: run this bench through signoff{how}")
    return value
