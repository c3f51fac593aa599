import importlib.util
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"


def test_typed_sheets_match_their_tables():
    spec = importlib.util.spec_from_file_location("type_sheets", CELLS / "type_sheets.py")
    tables = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tables)
    assert (CELLS / "kd_comparator.sch").read_text() == tables.sheet(tables.ports, tables.dev, tables.caps, tables.notes)
    assert (CELLS / "kd_outlatch.sch").read_text() == tables.sheet(tables.lports, tables.ldev, [], tables.lnotes)
