"""Layout checks"""

import tomllib
from pathlib import Path


class IntentError(ValueError):
    pass


def intent_entries(path, table, keys, optional=()):
    """Entries of one table array of an intent file, each with where it stands, checked for their keys."""
    path = Path(path)
    if not path.is_file():
        raise IntentError(f"{path}: no intent file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise IntentError(f"{path}: not valid TOML: {error}") from None
    entries = data.get(table)
    if not isinstance(entries, list) or not entries:
        raise IntentError(f"{path}: declares no [[{table}]]")

    # Check each entry's keys
    allowed = tuple(keys) + tuple(optional)
    checked = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: [[{table}]] number {number}"
        if not isinstance(entry, dict):
            raise IntentError(f"{where} is not a table")
        missing = [key for key in keys if key not in entry]
        if missing:
            raise IntentError(f"{where} has no {', '.join(missing)}")
        unknown = sorted(set(entry) - set(allowed))
        if unknown:
            raise IntentError(f"{where} has unknown keys {', '.join(unknown)} (keys are {', '.join(allowed)})")
        checked.append((where, entry))
    return checked
