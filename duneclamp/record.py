"""The state of the git work tree that a generated report names as its run."""

import subprocess
from pathlib import Path


class RecordError(Exception):
    pass


def git(root, *arguments):
    """git's output as it is printed, since the status columns lead each line with a space."""
    try:
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"git {' '.join(arguments)}: {error}") from None
    if result.returncode:
        raise RecordError(f"git {' '.join(arguments)}: {result.stderr.strip() or f'exit status {result.returncode}'}")
    return result.stdout


def changed(root):
    """Tracked paths that differ from HEAD, in the index or the work tree."""
    # -z gives every path unquoted and unstripped, with a rename's source as
    # a field of its own after the new path.
    fields = git(root, "status", "--porcelain", "-z", "--untracked-files=no").split("\0")
    paths = []
    index = 0
    while index < len(fields):
        entry = fields[index]
        index += 1
        if not entry:
            continue
        if len(entry) < 4 or entry[2] != " ":
            raise RecordError(f"git status: entry not understood: {entry!r}")
        paths.append(entry[3:])
        if "R" in entry[:2] or "C" in entry[:2]:
            index += 1
    return paths


def tree_state(root, own=()):
    """The short commit of the tree, marked when tracked files other than the report's own differ from it."""
    commit = git(root, "rev-parse", "--short", "HEAD").strip()
    others = [path for path in changed(root) if path not in own]
    return f"{commit} (clean)" if not others else f"{commit} with uncommitted changes in {', '.join(others)}"


def commit_date(root):
    return git(root, "log", "-1", "--format=%cd", "--date=short").strip()


def last_commit(root, path):
    """The commit that last changed path, marked when the work tree holds changes to it."""
    commit = git(root, "log", "-1", "--format=%h", "--", path).strip()
    if not commit:
        raise RecordError(f"{path}: not committed")
    if git(root, "status", "--porcelain", "--", path).strip():
        return f"{commit}, with uncommitted changes"
    return commit


def relative(path, root):
    """path as git names it under root, or an empty name for a path outside the tree."""
    path, root = Path(path).resolve(), Path(root).resolve()
    return path.relative_to(root).as_posix() if path.is_relative_to(root) else ""
