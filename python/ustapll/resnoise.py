"""Resistor thermal noise in ngspice's .noise: which resistors a deck holds, which of them ngspice leaves noiseless,
a noise-only copy ("twin") for those, and the check that every resistor has its noise in a noise summary.

ngspice gives a resistor its 4kT/R only when the resistance is a constant (a model or a number). A kit resistor whose
value is an expression of a node voltage or a branch current (the body of sky130_fd_pr__res_xhigh_po in the kit's
models_resistors.spice: r = {rbody*(...abs(v(t1,t2))...)*(...v(sub,r1)...)}) becomes a behavioural current source
(b...) that `.noise` leaves silent; only the resistor's constant elements (its two heads) are noisy.

The twin of such an element: a subcircuit generated from the kit's own subcircuit text (its parameters, its .param
and .model lines, the element's own value expression with every v(...) and i(...) set to 0, i.e. the zero-bias
resistance, evaluated by ngspice from the corner's parameters and at the deck's temperature through the kit's own
temperature model), holding a resistor of that value from its own node to ground, a 0 V source in series that
carries the resistor's short-circuit noise current 4kT/R, and a current-controlled current source (gain 1) that
injects that current across the behavioural element's two nodes. Nothing of it loads the circuit: the resistor's
node is held at 0 V, the controlled source is an ideal current source (zero DC current).

Names (ngspice lower-cases them): an element's path is its flattened name without the type prefix, e.g.
xvco.xv2i.xrv.x0.rbody; its noise is onoise_r.<path>. The owner of a kit resistor's elements is the netlist's
instance of the kit subcircuit (xvco.xv2i.xrv); `cell` and `instance` name that instance in its leaf netlist
(vco_v2i, xrv).

Known-answer tests: tests/test_resnoise.py. A missing, garbled or inconsistent input raises ResNoiseError.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_RES_PREFIX = "sky130_fd_pr__res"
_BEHAVIOURAL = re.compile(r"(?<![\w.])[vi]\s*\([^()]*\)")
TWIN_PREFIX = "noise_twin__"
SUMMARY_COLUMNS = ("deck", "cell", "instance", "element", "kind", "s_at_1mhz")


class ResNoiseError(ValueError):
    """A netlist, a kit model or a noise summary is missing, garbled or inconsistent."""


# ---------------------------------------------------------------------------------------------------------------
# SPICE text
# ---------------------------------------------------------------------------------------------------------------

def joined_lines(text: str, tails: bool = True) -> list[str]:
    """Lines with comments removed (`*` lines, and with `tails` the `;` and ` $ ` tails) and continuations joined,
    their case kept."""
    out: list[str] = []
    for raw in text.split("\n"):
        ln = raw.rstrip("\r")
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if tails:
            ln = re.split(r";| \$ ", ln, maxsplit=1)[0]
        if ln.lstrip().startswith("+"):
            if not out:
                raise ResNoiseError(f"a continuation line before any line: {raw!r}")
            out[-1] += " " + ln.lstrip()[1:]
        else:
            out.append(ln.strip())
    return [ln.strip() for ln in out if ln.strip()]


def logical_lines(text: str) -> list[str]:
    """joined_lines in lower case, `a = b` written `a=b`."""
    return [re.sub(r"\s*=\s*", "=", ln.lower()).strip() for ln in joined_lines(text)]


def tokens(line: str) -> list[str]:
    """Whitespace-separated tokens; braces, parentheses and quotes stay in one token."""
    out, cur, depth, quote = [], "", 0, False
    for ch in line:
        if ch == "'":
            quote = not quote
        elif not quote and ch in "{(":
            depth += 1
        elif not quote and ch in "})":
            depth -= 1
        if ch.isspace() and depth == 0 and not quote:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if depth != 0 or quote:
        raise ResNoiseError(f"unbalanced braces or quotes: {line!r}")
    if cur:
        out.append(cur)
    return out


def split_assignments(toks: list[str]) -> tuple[list[str], dict]:
    """(the positional tokens, {name: value}) of a line's tokens: positional ones until the first name=value."""
    pos, kw = [], {}
    for t in toks:
        if "=" in t and not t.startswith(("{", "'", "(")):
            k, v = t.split("=", 1)
            kw[k] = v
        elif kw:
            raise ResNoiseError(f"a positional token {t!r} after an assignment in {' '.join(toks)!r}")
        else:
            pos.append(t)
    return pos, kw


@dataclass
class Subckt:
    name: str
    ports: list[str]
    defaults: dict
    lines: list[str] = field(default_factory=list)   # the body's logical lines


def subckts(text: str, only=None) -> dict:
    """{name: Subckt} of every .subckt in `text` (only(name) picks; the rest are not parsed)."""
    out: dict = {}
    cur = None
    for ln in logical_lines(text):
        low = ln.split(None, 1)[0]
        if low == ".subckt":
            pos, kw = split_assignments(tokens(ln)[1:])
            if not pos:
                raise ResNoiseError(f"a .subckt line without a name: {ln!r}")
            if cur is not None:
                raise ResNoiseError(f"nested .subckt {pos[0]} in {cur.name}")
            cur = Subckt(pos[0], pos[1:], kw)
            if only is not None and not only(cur.name):
                cur.lines = None
        elif low == ".ends":
            if cur is None:
                raise ResNoiseError(".ends without .subckt")
            if cur.lines is not None:
                out[cur.name] = cur
            cur = None
        elif cur is not None and cur.lines is not None:
            cur.lines.append(ln)
    if cur is not None:
        raise ResNoiseError(f".subckt {cur.name} has no .ends")
    return out


def kit_library(header: Path) -> dict:
    """{name: Subckt} of the kit resistors (sky130_fd_pr__res*) that the corner header's .include and .lib files
    define (followed recursively; the text of a .lib section is taken whole). Raises when none is found."""
    seen: set = set()
    lib: dict = {}

    def walk(path: Path):
        path = path.resolve()
        if path in seen:
            return
        seen.add(path)
        try:
            text = path.read_text(errors="replace")
        except OSError as e:
            raise ResNoiseError(f"the kit file {path}: {e}") from None
        if re.search(r"^\s*\.subckt\s+" + KIT_RES_PREFIX, text, re.M | re.I):
            for name, s in subckts(text, lambda n: n.startswith(KIT_RES_PREFIX)).items():
                lib.setdefault(name, s)
        for m in re.finditer(r"^\s*\.(?:include|inc|lib)\s+[\"']?([^\"'\s]+)", text, re.M | re.I):
            p = Path(m.group(1))
            walk(p if p.is_absolute() else path.parent / p)

    walk(Path(header))
    if not lib:
        raise ResNoiseError(f"the header {header} defines no kit resistor ({KIT_RES_PREFIX}*)")
    return lib


# ---------------------------------------------------------------------------------------------------------------
# The resistors of a deck
# ---------------------------------------------------------------------------------------------------------------

@dataclass
class Element:
    path: str          # e.g. xvco.xv2i.xrv.x0.rbody
    owner: str         # the netlist's instance of the kit resistor (or the element itself), e.g. xvco.xv2i.xrv
    cell: str          # the leaf netlist's subcircuit that holds the owner, e.g. vco_v2i ("" at the deck's top)
    instance: str      # the owner's name in that subcircuit, e.g. xrv
    model: str         # the kit subcircuit the element sits in, e.g. sky130_fd_pr__res_high_po ("" if none)
    behavioural: bool  # its value depends on a voltage or a current: ngspice leaves it noiseless
    nodes: tuple       # its two nodes, flattened
    params: dict       # the kit subcircuit's instance parameters (numbers where they evaluate)
    line: str          # the element's line in the kit subcircuit


def _eval(expr: str, scope: dict):
    """A number, a name of the scope, or a brace expression of numbers and names; else the text itself."""
    e = expr.strip()
    if e.startswith("{") and e.endswith("}"):
        e = e[1:-1]
    e = e.strip("'")
    try:
        return float(e)
    except ValueError:
        pass
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(meg|[munpfkg])", e)
    if m:
        return float(m.group(1)) * {"meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
                                    "k": 1e3, "g": 1e9}[m.group(2)]
    if re.fullmatch(r"[\w.+\-*/() ]+", e):
        names = set(re.findall(r"[a-z_]\w*", e))
        if names <= set(k for k, v in scope.items() if isinstance(v, float)):
            try:
                return float(eval(e, {"__builtins__": {}}, {k: scope[k] for k in names}))  # noqa: S307
            except (ArithmeticError, SyntaxError, NameError, TypeError):
                pass
    return expr


def resistors(top_lines: list[str], library: dict, leaf_cells) -> list[Element]:
    """Every resistor element (R lines) below the deck's top-level lines, flattened through `library` ({name:
    Subckt}: the leaf netlists and the kit resistors). leaf_cells: the names of the leaf netlists' subcircuits (the
    owner's cell is the innermost of them). A subcircuit that is not in the library is skipped if it is a kit
    device other than a resistor (sky130_*), else raises."""
    out: list[Element] = []

    def walk(lines, prefix, netmap, scope, cell, owner, inst, model, chain_mult):
        for ln in lines:
            t = tokens(ln)
            if not t or t[0].startswith("."):
                continue
            name = t[0]
            if name[0] == "r":
                pos, kw = split_assignments(t)
                if len(pos) < 3:
                    raise ResNoiseError(f"a resistor line with fewer than two nodes: {ln!r}")
                nodes = tuple(netmap.get(n, n if n in ("0", "gnd") else prefix + n) for n in pos[1:3])
                value = " ".join(pos[3:] + [f"{k}={v}" for k, v in kw.items()])
                beh = bool(_BEHAVIOURAL.search(value))
                path = prefix + name
                if chain_mult != 1.0:
                    raise ResNoiseError(f"{path}: an instance multiplier m={chain_mult:g} on its way (not supported)")
                own = owner or path
                out.append(Element(path, own, cell if owner else (cell_of(prefix) or ""),
                                   inst or name, model, beh, nodes, dict(scope), ln))
            elif name[0] == "x":
                pos, kw = split_assignments(t)
                if len(pos) < 2:
                    raise ResNoiseError(f"an instance line without a subcircuit: {ln!r}")
                sub = pos[-1]
                if sub not in library:
                    if sub.startswith("sky130_") and not sub.startswith(KIT_RES_PREFIX):
                        continue
                    raise ResNoiseError(f"subcircuit {sub} of {prefix}{name} is not defined")
                s = library[sub]
                conn = pos[1:-1]
                if len(conn) != len(s.ports):
                    raise ResNoiseError(f"{prefix}{name}: {len(conn)} nodes for {sub}'s {len(s.ports)} ports")
                nm = {p: netmap.get(c, c if c in ("0", "gnd") else prefix + c) for p, c in zip(s.ports, conn)}
                sc = {k: _eval(v, scope) for k, v in s.defaults.items()}
                sc.update({k: _eval(v, scope) for k, v in kw.items()})
                mult = chain_mult
                for key in ("m",):
                    if key in kw:
                        mv = _eval(kw[key], scope)
                        mult *= mv if isinstance(mv, float) else float("nan")
                new_owner, new_inst, new_cell = owner, inst, cell
                if owner is None and sub.startswith(KIT_RES_PREFIX):
                    new_owner, new_inst = prefix + name, name
                    new_cell = cell_of(prefix)
                walk(s.lines, prefix + name + ".", nm, sc, new_cell, new_owner, new_inst,
                     sub if sub.startswith(KIT_RES_PREFIX) else model, mult)

    cells_at: dict = {}

    def cell_of(prefix):
        return cells_at.get(prefix, "")

    # record which leaf cell each instance prefix is (for the owner's cell)
    def index(lines, prefix):
        for ln in lines:
            t = tokens(ln)
            if t and t[0][0] == "x":
                pos, _ = split_assignments(t)
                sub = pos[-1] if len(pos) >= 2 else ""
                if sub in library and not sub.startswith(KIT_RES_PREFIX):
                    p = prefix + t[0] + "."
                    if sub in leaf_cells:
                        cells_at[p] = sub
                    index(library[sub].lines, p)

    top = [ln for line in top_lines for ln in logical_lines(line)]
    index(top, "")
    walk(top, "", {}, {}, "", None, None, "", 1.0)
    return out


def leaf_cells_in(top_lines: list[str], library: dict, leaf_cells) -> set:
    """The leaf cells (names in leaf_cells) that the deck's top-level lines instantiate, at any depth."""
    out: set = set()

    def walk(lines):
        for ln in lines:
            t = tokens(ln)
            if t and t[0][0] == "x":
                pos, _ = split_assignments(t)
                sub = pos[-1] if len(pos) >= 2 else ""
                if sub in leaf_cells:
                    out.add(sub)
                if sub in library and not sub.startswith(KIT_RES_PREFIX):
                    walk(library[sub].lines)

    walk([ln for line in top_lines for ln in logical_lines(line)])
    return out


def netlist_resistor_instances(library: dict, cells) -> list[tuple[str, str]]:
    """(cell, instance) of every kit resistor instance and every R line of the leaf netlists' subcircuits."""
    out = []
    for c in cells:
        if c not in library:
            raise ResNoiseError(f"leaf cell {c} is not defined")
        for ln in library[c].lines:
            t = tokens(ln)
            if not t:
                continue
            if t[0][0] == "r":
                out.append((c, t[0]))
            elif t[0][0] == "x":
                pos, _ = split_assignments(t)
                if len(pos) >= 2 and pos[-1].startswith(KIT_RES_PREFIX):
                    out.append((c, t[0]))
    return out


# ---------------------------------------------------------------------------------------------------------------
# Twins of the behavioural elements
# ---------------------------------------------------------------------------------------------------------------

def twin_subckt(kit: Subckt, element_name: str) -> tuple[str, str]:
    """(the twin's subcircuit name, its text) for the behavioural element `element_name` of kit subcircuit `kit`:
    ports p n, the kit subcircuit's parameters, .param and .model lines, a resistor of the element's zero-bias
    value from node a to ground, a 0 V source a to ground, and F p n (gain 1) on that source's current."""
    line = None
    for ln in kit.lines:
        t = tokens(ln)
        if t and t[0] == element_name:
            line = ln
    if line is None:
        raise ResNoiseError(f"{kit.name} has no element {element_name}")
    pos, kw = split_assignments(tokens(line))
    rest = pos[3:]
    model = rest[0] if rest and not _BEHAVIOURAL.search(rest[0]) and not rest[0].startswith(("{", "'")) \
        and not re.match(r"^[0-9.]", rest[0]) else ""
    bare = [x for x in rest if x != model]
    value = {k: _BEHAVIOURAL.sub("0", v) for k, v in kw.items()}
    if bare:
        if "r" in value or "resistance" in value or len(bare) > 1:
            raise ResNoiseError(f"{kit.name}.{element_name}: cannot read its value from {line!r}")
        value["r"] = _BEHAVIOURAL.sub("0", bare[0])
    if not ("r" in value or "resistance" in value):
        raise ResNoiseError(f"{kit.name}.{element_name}: no value in {line!r}")
    name = TWIN_PREFIX + kit.name + "__" + element_name
    head = f".subckt {name} p n " + " ".join(f"{k}={v}" for k, v in kit.defaults.items())
    body = [ln for ln in kit.lines if ln.startswith((".param", ".model"))]
    tw = element_name[1:] or "x"
    body += [f"rtw_{tw} a 0 {model} " + " ".join(f"{k}={v}" for k, v in value.items()),
             f"vtw_{tw} a 0 0", f"ftw_{tw} p n vtw_{tw} 1"]
    text = "\n".join([f"* noise-only copy of {kit.name}'s {element_name} (python/ustapll/resnoise.py): its "
                      "zero-bias value, 4kT/R injected across it", head] + body + [f".ends {name}"]) + "\n"
    return name, text


def twins(elements: list[Element], library: dict, start: int = 0) -> tuple[list[str], dict]:
    """(deck lines, {twin element path: the behavioural element's path}) for every behavioural element: the twin
    subcircuits (one per kit element) and one instance xtw<k> each, across the element's two nodes, with the kit
    subcircuit's parameters (numbers)."""
    lines: list[str] = []
    alias: dict = {}
    defined: set = set()
    for k, e in enumerate([e for e in elements if e.behavioural], start):
        if not e.model or e.model not in library:
            raise ResNoiseError(f"{e.path}: a behavioural resistor outside a kit subcircuit (no twin for it)")
        el = e.path.rsplit(".", 1)[-1]
        name, text = twin_subckt(library[e.model], el)
        if name not in defined:
            lines += text.rstrip("\n").split("\n")
            defined.add(name)
        kit = library[e.model]
        ps = []
        for p in kit.defaults:
            v = e.params.get(p)
            if not isinstance(v, float) or not math.isfinite(v):
                raise ResNoiseError(f"{e.path}: parameter {p} = {v!r} does not evaluate to a number")
            ps.append(f"{p}={v:.9g}")
        lines.append(f"xtw{k} {e.nodes[0]} {e.nodes[1]} {name} " + " ".join(ps))
        alias[f"xtw{k}.rtw_{el[1:] or 'x'}"] = e.path
    return lines, alias


# ---------------------------------------------------------------------------------------------------------------
# Noise vectors and the summary
# ---------------------------------------------------------------------------------------------------------------

def resistor_vector(name: str, alias: dict) -> tuple[str, str] | None:
    """(element path, kind) of a wrdata column onoise_r.<path> (kind 'model', or 'twin' through alias); None for
    any other column (a MOSFET, a generator's part _thermal / _1overf, the totals)."""
    m = re.match(r"^onoise_r\.(.+)$", name)
    if not m or name.endswith(("_thermal", "_1overf")):
        return None
    p = m.group(1)
    if p in alias:
        return alias[p], "twin"
    return p, "model"


def coverage(elements: list[Element], found: dict, keep) -> list[str]:
    """The elements under keep(owner) that have no finite, positive noise in `found` ({element path: S array}):
    each as 'path (why)'. A behavioural element must be there as its twin."""
    bad = []
    for e in elements:
        if not keep(e.owner):
            continue
        s = found.get(e.path)
        if s is None:
            bad.append(f"{e.path} ({'behavioural, no twin' if e.behavioural else 'no noise entry'})")
        elif not (all(math.isfinite(x) for x in s) and max(s) > 0):
            bad.append(f"{e.path} (noise not finite or zero)")
    return bad


def write_summary(path: Path, rows: list[tuple], head: list[str]) -> None:
    """A summary file: '# ' header lines, the column names, one row a resistor element of a deck."""
    lines = [f"# {h}" for h in head] + [" ".join(SUMMARY_COLUMNS)]
    lines += [f"{d} {c or '-'} {i} {el} {k} {s:.6e}" for d, c, i, el, k, s in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_summary(path: Path) -> list[dict]:
    """Rows of a summary file; raises on a missing file, no header, a wrong column count or a bad number."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise ResNoiseError(f"noise summary {path}: {e}") from None
    body = [ln for ln in text.split("\n") if ln.strip() and not ln.startswith("#")]
    if not body or tuple(body[0].split()) != SUMMARY_COLUMNS:
        raise ResNoiseError(f"noise summary {path}: no column line {' '.join(SUMMARY_COLUMNS)!r}")
    rows = []
    for ln in body[1:]:
        f = ln.split()
        if len(f) != len(SUMMARY_COLUMNS):
            raise ResNoiseError(f"noise summary {path}: {len(f)} fields in {ln!r}")
        try:
            s = float(f[5])
        except ValueError:
            raise ResNoiseError(f"noise summary {path}: not a number in {ln!r}") from None
        if f[4] not in ("model", "twin"):
            raise ResNoiseError(f"noise summary {path}: kind {f[4]!r} in {ln!r}")
        rows.append(dict(zip(SUMMARY_COLUMNS[:5], f[:5]), s=s))
    if not rows:
        raise ResNoiseError(f"noise summary {path}: no rows")
    return rows


def missing_instances(rows: list[dict], instances: list[tuple[str, str]], library: dict) -> list[str]:
    """The (cell, instance) resistors of the leaf netlists that the summary does not count: no row, a row that is
    not finite or not positive, or (a kit resistor) one of its kit subcircuit's elements without a row, a
    behavioural one without its twin."""
    bad = []
    for cell, inst in instances:
        mine = [r for r in rows if r["cell"] == cell and r["instance"] == inst]
        if not mine:
            bad.append(f"{cell}.{inst}: no noise entry")
            continue
        if not all(math.isfinite(r["s"]) and r["s"] > 0 for r in mine):
            bad.append(f"{cell}.{inst}: a noise entry that is zero or not finite")
            continue
        # the kit's elements of this instance, from one owner path of the rows
        owner_sub = None
        for ln in library[cell].lines:
            t = tokens(ln)
            if t and t[0] == inst:
                owner_sub = split_assignments(t)[0][-1]
        if owner_sub and owner_sub.startswith(KIT_RES_PREFIX):
            want = [e for e in resistors([ln for ln in library[cell].lines if tokens(ln)[:1] == [inst]],
                                         library, ())]
            got = {(r["element"].split(inst + ".", 1)[-1], r["kind"]) for r in mine}
            for e in want:
                rel = e.path.split(inst + ".", 1)[-1]
                kind = "twin" if e.behavioural else "model"
                if (rel, kind) not in got:
                    bad.append(f"{cell}.{inst}: its element {rel} has no {kind} noise entry")
    return bad
