"""Tests of python/ustapll/runlabel.py: the commit of a temporary git repository (known answer), a changed tracked
file, an untracked file, a folder without git and a folder inside another tree ("commit unknown")."""

import shutil
import subprocess

import pytest

from ustapll import runlabel


def git(root, *args):
    env = {"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
           "GIT_COMMITTER_EMAIL": "t@t", "HOME": str(root), "PATH": "/usr/bin:/bin:/usr/local/bin"}
    return subprocess.run(["git", *args], cwd=root, check=True, capture_output=True, text=True,
                          env=env).stdout.strip()


@pytest.fixture
def repo(tmp_path):
    if shutil.which("git") is None:
        pytest.fail("git is missing: the run label's test cannot run")
    r = tmp_path / "repo"
    r.mkdir()
    git(r, "init", "-q")
    (r / "a.txt").write_text("one\n")
    git(r, "add", "a.txt")
    git(r, "commit", "-q", "-m", "first")
    return r


def test_clean_tree_gives_its_short_head(repo):
    head = git(repo, "rev-parse", "--short", "HEAD")
    assert len(head) >= 7
    assert runlabel.commit(repo) == f"commit {head}"


def test_changed_tracked_file_says_local_changes(repo):
    head = git(repo, "rev-parse", "--short", "HEAD")
    (repo / "a.txt").write_text("two\n")
    assert runlabel.commit(repo) == f"commit {head} + local changes"
    # a new commit: the label follows HEAD, and the changes are gone
    git(repo, "commit", "-q", "-am", "second")
    head2 = git(repo, "rev-parse", "--short", "HEAD")
    assert head2 != head
    assert runlabel.commit(repo) == f"commit {head2}"


def test_untracked_file_is_not_a_local_change(repo):
    head = git(repo, "rev-parse", "--short", "HEAD")
    (repo / "new.txt").write_text("x\n")
    assert runlabel.commit(repo) == f"commit {head}"


def test_no_git_gives_commit_unknown(tmp_path, repo):
    plain = tmp_path / "plain"
    plain.mkdir()
    assert runlabel.commit(plain) == "commit unknown"
    # a folder inside another tree is not that tree's commit (a copy of the project under build/)
    inner = repo / "build" / "copy"
    inner.mkdir(parents=True)
    assert runlabel.commit(inner) == "commit unknown"
    assert runlabel.commit(tmp_path / "missing") == "commit unknown"


def test_git_missing_from_path_gives_commit_unknown(repo, monkeypatch):
    monkeypatch.setenv("PATH", str(repo / "no-such-bin"))
    assert runlabel.commit(repo) == "commit unknown"


def test_label_joins_every_part_and_refuses_an_empty_one(repo):
    head = git(repo, "rev-parse", "--short", "HEAD")
    assert runlabel.label("make x", "tt", "schematic", repo) == f"make x; corner tt; schematic; commit {head}"
    for args in (("", "tt", "schematic"), ("make x", " ", "schematic"), ("make x", "tt", "")):
        with pytest.raises(ValueError):
            runlabel.label(*args, root=repo)
    assert runlabel.bench("signoff/ustapll.toml", "vco", "benches/vco/vco_bench.py") == \
        "signoff/ustapll.toml bench vco (benches/vco/vco_bench.py, under signoff)"


def test_wrap_breaks_after_the_parts_and_keeps_every_word():
    text = "aaaa bbbb; corner tt; schematic; commit 1234567 + local changes"
    assert runlabel.wrap(text, 200) == text
    out = runlabel.wrap(text, 22)
    assert out == "aaaa bbbb; corner tt;\nschematic;\ncommit 1234567 + local changes"
    assert out.replace("\n", " ") == text
    assert runlabel.wrap("one part only", 3) == "one part only"
    with pytest.raises(ValueError):
        runlabel.wrap(text, 0)
