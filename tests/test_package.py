"""The project's package as the benches use it: installed into build/venv from this tree (a copy of the project
with its build imports its own package), the modules left at their former places as one-line re-exports only,
no bench reaching into another bench's folder, and the bench environment's one env() and BenchError."""
import ast
import os
import re
import subprocess
import sys
import sysconfig
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

import ustapll  # noqa: E402
from ustapll import benchenv  # noqa: E402


def test_package_is_this_trees():
    assert Path(ustapll.__file__).resolve().parent == (ROOT / "python" / "ustapll").resolve()


def test_path_file_is_relative_and_names_python():
    sp = Path(sysconfig.get_paths()["purelib"])
    pth = sp / "ustapll.pth"
    assert pth.is_file(), f"{pth} is missing: run make setup"
    line = pth.read_text().strip()
    assert not os.path.isabs(line), f"{pth} names an absolute path {line!r}: a copy would import this tree"
    assert (sp / line).resolve() == (ROOT / "python").resolve()


def test_a_copy_imports_its_own_package(tmp_path):
    # the layout of a copy: the path file at the same place below build/venv, a package of its own
    sp = Path(sysconfig.get_paths()["purelib"])
    rel = sp.resolve().relative_to(ROOT.resolve())
    copy_sp = tmp_path / rel
    copy_sp.mkdir(parents=True)
    (copy_sp / "ustapll.pth").write_text((sp / "ustapll.pth").read_text())
    (tmp_path / "python" / "ustapll").mkdir(parents=True)
    (tmp_path / "python" / "ustapll" / "__init__.py").write_text("COPY = True\n")
    code = f"import site; site.addsitedir({str(copy_sp)!r}); import ustapll; print(ustapll.__file__)"
    out = subprocess.run([sys.executable, "-S", "-c", code], capture_output=True, text=True, cwd=tmp_path)
    assert out.returncode == 0, out.stderr
    assert Path(out.stdout.strip()).resolve() == (tmp_path / "python" / "ustapll" / "__init__.py").resolve()


@pytest.mark.parametrize("old", ["benches/vco/curves.py", "benches/model/measure.py", "benches/pump/corner_header.py",
                                 "benches/loop/startpoint.py"])
def test_former_places_are_gone_and_unused(old):
    # the modules live in python/ustapll; no copy or re-export stays at the bench's folder, and no bench imports one
    assert not (ROOT / old).exists(), f"{old} is back: the package's module is the one copy"
    stale = [p.relative_to(ROOT).as_posix() for p in (ROOT / "benches").rglob("*.py")
             if re.search(rf"^\s*import {Path(old).stem}\b", p.read_text(), re.M)]
    assert not stale, f"{old} is gone but these still import it from there: {stale}"


def test_no_bench_reaches_into_another_benchs_folder():
    bad = []
    for p in sorted((ROOT / "benches").rglob("*.py")):
        rel = p.relative_to(ROOT).as_posix()
        for n, line in enumerate(p.read_text().splitlines(), 1):
            if re.search(r"sys\.path\.(insert|append)", line):
                bad.append(f"{rel}:{n}: {line.strip()}")
    assert not bad, "\n".join(bad)


def test_no_top_level_budget_folder():
    assert not (ROOT / "budget").exists()


# ---------------------------------------------------------------- the bench environment


def test_env_reads_the_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEST_VALUE", "/a/b")
    assert benchenv.env("SIGNOFF_TEST_VALUE") == "/a/b"


@pytest.mark.parametrize("value", [None, ""])
def test_env_missing_or_empty_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_TEST_VALUE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEST_VALUE", value)
    with pytest.raises(benchenv.BenchError, match=r"\$SIGNOFF_TEST_VALUE is not set"):
        benchenv.env("SIGNOFF_TEST_VALUE")


@pytest.mark.parametrize("target", ["make budget CORNER=tt", "make model CORNER=tt", "make loop CORNER=tt"])
def test_env_message_is_the_benches_former_one(monkeypatch, target):
    # the copies of the budget, model and loop benches said exactly this
    monkeypatch.delenv("SIGNOFF_TEST_VALUE", raising=False)
    with pytest.raises(benchenv.BenchError) as info:
        benchenv.env("SIGNOFF_TEST_VALUE", target)
    assert str(info.value) == f"$SIGNOFF_TEST_VALUE is not set: run this bench through signoff ({target})"


def _defines(path: Path, name: str) -> bool:
    tree = ast.parse(path.read_text())
    return any(isinstance(n, (ast.ClassDef, ast.FunctionDef)) and n.name == name for n in tree.body)


@pytest.mark.parametrize("bench", ["benches/budget/budget.py", "benches/model/model.py", "benches/logic/run.py",
                                   "benches/loop/loop.py", "benches/vco/vco_bench.py"])
def test_benches_use_the_one_bench_error(bench):
    assert not _defines(ROOT / bench, "BenchError"), f"{bench} defines a BenchError of its own"
    assert "from ustapll.benchenv import BenchError" in (ROOT / bench).read_text()
