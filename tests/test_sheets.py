import importlib.util
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"


def load(name):
    spec = importlib.util.spec_from_file_location(name, CELLS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("cell", ["divider", "ladder"])
def test_support_sheets_match_their_sizes(cell):
    sheets = load("type_support_sheets")
    typed = getattr(sheets, f"kd_{cell}")(sheets.SIZES[cell]).sheet()
    assert (CELLS / f"kd_{cell}.sch").read_text() == typed
