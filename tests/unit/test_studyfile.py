"""Study files and their dating"""

import json

import pytest

from foldscan import studyfile

CELL, CORNER = "foldscan_schmitt6", "tt"
LIBERTY_READ = "2026-12-20T08:50:09.101760+00:00"


def lay_out(tmp_path, summary, recorded=LIBERTY_READ, name=f"{CELL}.json"):
    """BUILD/study/tt/NAME and the Liberty build's record beside it."""
    path = tmp_path / "build" / "study" / CORNER / name
    path.parent.mkdir(parents=True)
    path.write_text(summary if isinstance(summary, str) else json.dumps(summary))
    record = tmp_path / "build" / "lib" / CORNER / "liberty.json"
    record.parent.mkdir(parents=True)
    record.write_text(json.dumps({"studies": {name: recorded}} if recorded is not None else {"cells": {}}))
    return path


def study(**changes):
    return {"cell": CELL, "corner": CORNER, "written": LIBERTY_READ, "errors": {}, **changes}


def test_the_study_the_liberty_was_built_from_is_read(tmp_path):
    print("a study file of the Liberty's build")
    assert studyfile.read_study(lay_out(tmp_path, study()), CELL, CORNER)["cell"] == CELL


def test_a_study_remade_after_the_liberty_is_read(tmp_path):
    # a fault's build remakes the study after the Liberty was written
    path = lay_out(tmp_path, study(written="2026-12-20T08:50:09.101761+00:00"))
    assert studyfile.read_study(path, CELL, CORNER)["written"].endswith("101761+00:00")


@pytest.mark.parametrize("changes, reason", [
    ({"written": "2026-12-20T08:50:09.101759+00:00"}, "older than the study file"),
    ({"cell": "foldscan_schmittadj"}, "study of 'foldscan_schmittadj', not of foldscan_schmitt6"),
    ({"corner": "ss"}, "corner 'ss', not at tt")])
def test_a_stale_study_fails(tmp_path, changes, reason):
    print(f"a stale study file: {reason}")
    with pytest.raises(studyfile.StudyFileError, match=reason):
        studyfile.read_study(lay_out(tmp_path, study(**changes)), CELL, CORNER)


def test_stamps_in_other_zones_compare_as_times(tmp_path):
    # 09:50:09.2 at +01:00 is 08:50:09.2 UTC, later than the record
    path = lay_out(tmp_path, study(written="2026-12-20T09:50:09.200000+01:00"))
    assert studyfile.read_study(path, CELL, CORNER)


@pytest.mark.parametrize("written", [None, "yesterday", "2026-12-20T08:50:09"])
def test_a_study_without_a_readable_stamp_fails(tmp_path, written):
    path = lay_out(tmp_path, study(written=written))
    with pytest.raises(studyfile.StudyFileError, match="time stamp"):
        studyfile.read_study(path, CELL, CORNER)


def test_a_missing_study_fails_by_name(tmp_path):
    path = lay_out(tmp_path, study())
    path.unlink()
    with pytest.raises(studyfile.StudyFileError, match=f"{path}: the study file can't be read"):
        studyfile.read_study(path, CELL, CORNER)


@pytest.mark.parametrize("text", ['{"cell": "foldscan_schmitt6", ', "[1, 2]", ""])
def test_a_garbled_study_fails(tmp_path, text):
    with pytest.raises(studyfile.StudyFileError, match="not a study file"):
        studyfile.read_study(lay_out(tmp_path, text), CELL, CORNER)


def test_a_study_the_liberty_did_not_read_fails(tmp_path):
    path = lay_out(tmp_path, study(), recorded=None)
    with pytest.raises(studyfile.StudyFileError, match="does not record"):
        studyfile.read_study(path, CELL, CORNER)


def test_a_missing_liberty_record_fails(tmp_path):
    path = lay_out(tmp_path, study())
    (tmp_path / "build" / "lib" / CORNER / "liberty.json").unlink()
    with pytest.raises(studyfile.StudyFileError, match="record can't be read"):
        studyfile.read_study(path, CELL, CORNER)


def test_a_garbled_record_entry_fails(tmp_path):
    path = lay_out(tmp_path, study(), recorded="not a time")
    with pytest.raises(studyfile.StudyFileError, match="time stamp"):
        studyfile.read_study(path, CELL, CORNER)


def test_stamps_record_every_study_file(tmp_path):
    folder = tmp_path / "study"
    folder.mkdir()
    (folder / "a.json").write_text(json.dumps({"written": LIBERTY_READ}))
    (folder / "b.json").write_text("{garbled")
    (folder / "c.json").write_text(json.dumps({"cell": "x"}))
    assert studyfile.stamps(folder) == {"a.json": LIBERTY_READ, "b.json": None, "c.json": None}


def test_a_fresh_stamp_is_utc_and_readable():
    assert studyfile._when(studyfile.stamp(), "now").utcoffset().total_seconds() == 0
