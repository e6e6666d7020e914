"""One ngspice process in pipe mode (``ngspice -p``) on a deck, steered command by command.

A bench that runs many points on one circuit (the VCO's points, python/ustapll/curves.py) or halts a transient
and goes on with another (the loop bench's pre-run and main run) loads the deck once and sends ngspice its
commands through a pipe. :class:`Pipe` starts ngspice in the deck's folder; :meth:`Pipe.command` sends lines
followed by ``echo MARK_N`` and returns what ngspice printed for them, once the mark has come back. Everything
printed is kept (``Pipe.out``) and, with ``log``, written to that file as it comes. An ngspice that stops reading
or ends before the mark raises the pipe's error class; with ``check`` (a function from the printed lines to the
lines that are errors), so does a command whose output holds one. :meth:`Pipe.close` sends ``quit`` and returns
ngspice's exit code; used as a context manager, leaving it closes the pipe and raises on a non-zero exit.
"""

from __future__ import annotations

import subprocess
from pathlib import Path
from typing import Callable


class PipeError(RuntimeError):
    """ngspice in pipe mode stopped reading, ended early, printed an error or exited non-zero."""


class Pipe:
    """ngspice -p on ``deck`` in its folder. ``mark``: the prefix of the echoed marks (they go to the log);
    ``log``: a file that receives everything printed; ``check``: lines -> error lines, checked after each
    command; ``error``: the exception class raised (PipeError or a bench's own)."""

    def __init__(self, deck: Path, mark: str = "ngspice_mark", log: Path | None = None,
                 check: Callable[[list[str]], list[str]] | None = None, error: type[Exception] = PipeError):
        self.deck, self.mark, self.count, self.out = Path(deck), mark, 0, []
        self.log_path, self.check, self.error = log, check, error
        self.log = open(log, "w") if log is not None else None
        self.proc = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.deck.parent,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                     text=True, bufsize=1)
        self.command("")                     # the deck's loading and its .control section

    def _see(self) -> str:
        return f"; see {self.log_path}" if self.log_path is not None else ""

    def _keep(self, text: str) -> None:
        self.out.append(text)
        if self.log is not None:
            self.log.write(text)

    def command(self, text: str) -> str:
        """Send ``text`` and return what ngspice printed for it (without the mark)."""
        self.count += 1
        mark = f"{self.mark}_{self.count}"
        try:
            self.proc.stdin.write(f"{text}\necho {mark}\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError) as exc:
            raise self.error(f"ngspice on {self.deck.name} no longer reads commands ({exc}){self._see()}") from exc
        lines = []
        for line in self.proc.stdout:
            self._keep(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            if self.log is not None:
                self.log.flush()
            first = text.splitlines()[0] if text else "its loading"
            raise self.error(f"ngspice on {self.deck.name} ended before the end of {first!r} (exit {self.proc.wait()})"
                             f"{self._see()}" + (":\n" + "".join(lines[-10:]) if self.log else ""))
        if self.check is not None:
            bad = self.check(lines)
            if bad:
                if self.log is not None:
                    self.log.flush()
                raise self.error(f"ngspice failed on {self.deck.name}{self._see()}:\n" + "".join(bad[:5]))
        return "".join(lines)

    def close(self) -> int:
        """Send quit, read the rest of the output and return ngspice's exit code."""
        try:
            if self.proc.poll() is None:
                try:
                    self.proc.stdin.write("quit\n")
                    self.proc.stdin.close()
                except (BrokenPipeError, OSError):
                    pass
            self._keep(self.proc.stdout.read())
            return self.proc.wait()
        finally:
            if self.log is not None and not self.log.closed:
                self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        code = self.close()
        if kind is None and code != 0:
            raise self.error(f"ngspice on {self.deck.name} exited {code}{self._see()}")
        return False
