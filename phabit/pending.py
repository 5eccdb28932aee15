# ---------------------------------------------------------------------------
# pending.py   open-item list and its listed misses
# ---------------------------------------------------------------------------
import re
from pathlib import Path

MISS = "miss:"
ROW = re.compile(r"(\S+)(?:\s+(\S.*))?$")


class PendingError(ValueError):
    pass


def read_pending(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PendingError(f"{path}: no such file") from None
    rows = []
    seen = set()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or line.lstrip().startswith("#"):
            continue
        where = f"{path}:{number}"
        row = ROW.match(line)
        if row is None:
            raise PendingError(f"{where}: cannot parse {line!r}")
        key, reason = row.groups()
        if reason is None:
            raise PendingError(f"{where}: {key} has no reason")
        if key in seen:
            raise PendingError(f"{where}: {key} is listed twice")
        if key.startswith(MISS):
            if "*" in key:
                raise PendingError(f"{where}: {key} is a wildcard, name each test")
            if "::" not in key:
                raise PendingError(f"{where}: {key} is not a pytest node id")
        seen.add(key)
        rows.append((key, reason))
    return rows


def check_misses(rows, collected, root=None):
    # A row is judged in a run that collects its file. The unit run leaves
    # the cross-checks out, so their rows wait for the cross-check run,
    # though a row naming no file on disc fails in either.
    problems = []
    listed = set()
    files = {node.split("::")[0] for node in collected}
    for key, _ in rows:
        if not key.startswith(MISS):
            continue
        node = key[len(MISS):]
        listed.add(node)
        path = node.split("::")[0]
        if path not in files:
            if root is not None and not (Path(root) / path).is_file():
                problems.append(f"{key}: no such test file")
            continue
        if node not in collected:
            problems.append(f"{key}: no such test was collected")
            continue
        xfail, strict = collected[node]
        if not xfail:
            problems.append(f"{key}: test is not marked xfail")
        elif not strict:
            problems.append(f"{key}: xfail marker lacks strict=True")
    for node, (xfail, _) in sorted(collected.items()):
        if xfail and node not in listed:
            problems.append(f"{node}: marked xfail but has no miss row")
    return problems


def collected_from(items, root):
    # Strictness is read from the marker itself because strict_xfail in
    # the ini file would otherwise let a bare xfail pass as listed.
    collected = {}
    for item in items:
        marks = list(item.iter_markers("xfail"))
        strict = bool(marks) and all(mark.kwargs.get("strict") is True for mark in marks)
        collected[node_id(item, root)] = (bool(marks), strict)
    return collected


def node_id(item, root):
    # Node ids are rebuilt from the project root since pytest's rootdir
    # moves with the arguments when no ini file is present.
    try:
        path = Path(item.path).resolve().relative_to(Path(root).resolve())
    except ValueError:
        return item.nodeid
    return "::".join([path.as_posix()] + item.nodeid.split("::")[1:])
