"""Tests of layout/render.py's scale bar length (nice_length: known answers, refusals). render.py runs under
KLayout's Python, which the project's environment does not hold, so the function alone is read from the file's
text (its other functions need KLayout: `make layout-png` runs them)."""

import ast
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    tree = ast.parse((ROOT / "layout/render.py").read_text())
    fn = next(n for n in tree.body if isinstance(n, ast.FunctionDef) and n.name == name)
    scope = {"math": math}
    exec(compile(ast.Module(body=[fn], type_ignores=[]), "render.py", "exec"), scope)
    return scope[name]


def test_nice_length_known_answers():
    nice = load("nice_length")
    assert nice(44.4) == 5           # phase_sel: a fifth of its width is 8.88 um
    assert nice(50) == 10
    assert nice(49.9) == 5
    assert nice(12) == 2
    assert nice(3) == pytest.approx(0.5)
    assert nice(1000) == 200


def test_nice_length_refuses_a_width_that_is_not_positive():
    nice = load("nice_length")
    for bad in (0, -5):
        with pytest.raises(ValueError):
            nice(bad)
