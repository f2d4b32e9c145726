"""Checks that a study's misses stand in signoff/pending and its table in its document."""

from pathlib import Path


def listed(pending, prefixes, error):
    """Keys of the pending rows that start with one of the prefixes; error is raised where there is no list."""
    pending = Path(pending)
    if not pending.is_file():
        raise error(f"there is no pending list {pending}")
    keys = [line.split()[0] for line in pending.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return [key for key in keys if key.startswith(tuple(prefixes))]


def complaints(found, rows):
    """Misses that the pending list leaves out, and listed rows that no longer miss."""
    return ([f"{key} is a miss that signoff/pending does not list" for key in found if key not in rows]
            + [f"{key} is listed in signoff/pending but no longer misses" for key in rows if key not in found])


def stale_table(text, document):
    """A complaint where the document does not hold the table, or None."""
    document = Path(document)
    if text in (document.read_text() if document.is_file() else ""):
        return None
    return f"{document} does not hold this table; replace it with the one above"
