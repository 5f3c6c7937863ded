import subprocess

import pytest

from duneclamp.record import RecordError, changed, last_commit, relative, tree_state


def git(folder, *words):
    return subprocess.run(["git", *words], cwd=folder, check=True, capture_output=True, text=True).stdout


@pytest.fixture
def tree(tmp_path):
    """A repository with signoff/pending, doc/report.md and a path with a space, all committed."""
    git(tmp_path, "init", "-q")
    git(tmp_path, "config", "user.email", "ci@example.invalid")
    git(tmp_path, "config", "user.name", "ci")
    for name in ("signoff/pending", "doc/report.md", "cells/two words.spice"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text("first\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-qm", "first")
    return tmp_path


def commit_of(tree):
    return git(tree, "rev-parse", "--short", "HEAD").strip()


def test_clean(tree):
    assert tree_state(tree) == f"{commit_of(tree)} (clean)"


def test_first_letter_of_the_first_path(tree):
    (tree / "signoff/pending").write_text("second\n")
    assert git(tree, "status", "--porcelain").startswith(" M signoff/pending")
    assert changed(tree) == ["signoff/pending"]
    assert tree_state(tree) == f"{commit_of(tree)} with uncommitted changes in signoff/pending"


def test_staged_and_unstaged(tree):
    (tree / "signoff/pending").write_text("second\n")
    (tree / "doc/report.md").write_text("second\n")
    git(tree, "add", "doc/report.md")
    assert sorted(changed(tree)) == ["doc/report.md", "signoff/pending"]


def test_path_with_a_space_and_a_rename(tree):
    git(tree, "mv", "signoff/pending", "signoff/open")
    (tree / "cells/two words.spice").write_text("second\n")
    assert sorted(changed(tree)) == ["cells/two words.spice", "signoff/open"]


def test_own_report_left_out(tree):
    (tree / "doc/report.md").write_text("second\n")
    assert tree_state(tree, ["doc/report.md"]) == f"{commit_of(tree)} (clean)"
    (tree / "signoff/pending").write_text("second\n")
    assert tree_state(tree, ["doc/report.md"]).endswith("uncommitted changes in signoff/pending")


def test_untracked_file_ignored(tree):
    (tree / "notes.txt").write_text("scratch\n")
    assert tree_state(tree).endswith("(clean)")


def test_last_commit(tree):
    commit = commit_of(tree)
    assert last_commit(tree, "doc/report.md") == commit
    (tree / "doc/report.md").write_text("second\n")
    assert last_commit(tree, "doc/report.md") == f"{commit}, with uncommitted changes"
    with pytest.raises(RecordError, match="lib/absent.lib: not committed"):
        last_commit(tree, "lib/absent.lib")


def test_not_a_repository(tmp_path):
    with pytest.raises(RecordError, match="git rev-parse --short HEAD"):
        tree_state(tmp_path)


def test_relative(tree):
    assert relative(tree / "doc/report.md", tree) == "doc/report.md"
    assert relative(tree.parent / "elsewhere.md", tree) == ""
