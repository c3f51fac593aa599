import importlib.util
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"


def load(name):
    spec = importlib.util.spec_from_file_location(name, CELLS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_typed_sheets_match_their_tables():
    tables = load("type_sheets")
    assert (CELLS / "kd_comparator.sch").read_text() == tables.sheet(tables.ports, tables.dev, tables.caps, tables.notes)
    assert (CELLS / "kd_outlatch.sch").read_text() == tables.sheet(tables.lports, tables.ldev, [], tables.lnotes)


@pytest.mark.parametrize("cell", ["divider", "ladder", "clkgen", "clkbias"])
def test_support_sheets_match_their_sizes(cell):
    sheets = load("type_support_sheets")
    typed = getattr(sheets, f"kd_{cell}")(sheets.SIZES[cell]).sheet()
    assert (CELLS / f"kd_{cell}.sch").read_text() == typed
