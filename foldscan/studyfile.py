"""Study files"""

import json
from datetime import datetime, timezone
from pathlib import Path


class StudyFileError(Exception):
    pass


def stamp():
    """The time a study file is written, in UTC to the microsecond."""
    return datetime.now(timezone.utc).isoformat(timespec="microseconds")


def _when(text, what):
    try:
        found = datetime.fromisoformat(text)
    except (TypeError, ValueError):
        raise StudyFileError(f"{what} has no readable time stamp ({text!r})") from None
    if found.tzinfo is None:
        raise StudyFileError(f"{what} has a time stamp without a zone ({text!r})")
    return found


def record_path(path, corner):
    """The Liberty build's liberty.json beside a study file (BUILD/study/CORNER/NAME.json)."""
    return Path(path).parents[2] / "lib" / corner / "liberty.json"


def stamps(folder):
    """{file name: time stamp} of every study file in a corner's folder, for the Liberty's record."""
    found = {}
    for path in sorted(Path(folder).glob("*.json")):
        try:
            found[path.name] = json.loads(path.read_text()).get("written")
        except (OSError, ValueError, AttributeError):
            found[path.name] = None
    return found


def read_study(path, cell, corner):
    """A study file that a bench judges: it must be readable, of this cell and corner, and no
    older than the file the Liberty of its build was made from. A fault's build may remake it
    later, so a newer file is taken."""
    path = Path(path)
    try:
        summary = json.loads(path.read_text())
    except OSError as error:
        raise StudyFileError(f"{path}: the study file can't be read ({error.strerror})") from None
    except ValueError as error:
        raise StudyFileError(f"{path}: not a study file ({error})") from None
    if not isinstance(summary, dict):
        raise StudyFileError(f"{path}: not a study file (it holds no object)")
    if summary.get("cell") != cell:
        raise StudyFileError(f"{path} is the study of {summary.get('cell')!r}, not of {cell}")
    if summary.get("corner") != corner:
        raise StudyFileError(f"{path} is a study at corner {summary.get('corner')!r}, not at {corner}")
    written = _when(summary.get("written"), str(path))

    # against the Liberty build's record
    record = record_path(path, corner)
    try:
        studies = json.loads(record.read_text())["studies"]
        recorded = studies[path.name]
    except OSError as error:
        raise StudyFileError(f"{record}: the Liberty build's record can't be read ({error.strerror}), "
                             f"so {path} can't be dated against it") from None
    except (ValueError, KeyError, TypeError):
        raise StudyFileError(f"{record} does not record {path.name} among the study files its Liberty "
                             "was built from") from None
    if written < _when(recorded, f"{record}'s entry for {path.name}"):
        raise StudyFileError(f"{path} (written {summary['written']}) is older than the study file that "
                             f"{record.parent}'s Liberty was built from ({recorded})")
    return summary


def write(summary, build, name=None):
    """BUILD/study/CORNER/NAME.json (NAME: the cell's), stamped with the time it is written."""
    path = Path(build) / "study" / summary["corner"] / f"{name or summary['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({**summary, "written": stamp()}, indent=1))
    return path
