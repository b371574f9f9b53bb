"""Tests of the datasheet's loop table writer in benches/results.py."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import results  # noqa: E402


def figures(offset):
    """Every figure that the table reads, each a distinct number per corner."""
    names = [name for _, row in results.DATASHEET_ROWS for name in row]
    return {name: str(offset + index) for index, name in enumerate(names)}


def test_cells_follow_their_corner_and_row():
    runs = {"tt": figures(0), "ss_hot": figures(1000), "ff_cold": figures(2000)}
    lines = results.datasheet_table(runs, "the sign-off run on commit abc")
    assert lines[0].endswith("the sign-off run on commit abc (schematic, transistor-level, whole runs)")
    label = "   * - Band, pump code (the logic's rules)"
    at = lines.index(label)
    assert lines[at + 1:at + 4] == ["     - 0, 1", "     - 1000, 1001", "     - 2000, 2001"]
    last = lines.index("   * - CPU of the bench at the corner, s")
    count = len([name for _, row in results.DATASHEET_ROWS for name in row])
    assert lines[last + 3] == f"     - {2000 + count - 1}"


def test_missing_figure_fails():
    runs = {"tt": figures(0), "ss_hot": figures(1000)}
    del runs["ss_hot"]["lock_ppm"]
    with pytest.raises(ValueError, match="ss_hot has no lock_ppm"):
        results.datasheet_table(runs, "run")


def test_text_without_markers_fails():
    with pytest.raises(ValueError, match="has no markers"):
        results.replace_between("no markers here", results.DATASHEET_BEGIN, results.DATASHEET_END, ["x"], "doc")


def test_table_replaces_only_between_markers():
    text = f"head\n{results.DATASHEET_BEGIN}\n\nold\n\n{results.DATASHEET_END}\ntail\n"
    new = results.replace_between(text, results.DATASHEET_BEGIN, results.DATASHEET_END, ["new"], "doc")
    assert new == f"head\n{results.DATASHEET_BEGIN}\n\nnew\n\n{results.DATASHEET_END}\ntail\n"
