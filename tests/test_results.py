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


def write_logs(root, skip=None, rows=results.REGULATOR_ROWS, columns=results.REGULATOR_COLUMNS):
    """The rows' bench logs at every corner and wire load, each figure a distinct number."""
    names = {}
    for _, bench, row in rows:
        for name in row:
            owner, _, plain = name.rpartition(":")
            names.setdefault(owner or bench, set()).add(plain)
    for offset, corner in enumerate(results.LOOP_CORNERS):
        for suffix, _ in columns:
            for bench, wanted in names.items():
                folder = root / "spec" / bench / f"{corner}{suffix}"
                folder.mkdir(parents=True)
                if (bench, corner, suffix) == skip:
                    continue
                text = "".join(f"{name} = {bench}{offset}{suffix}{name}\n" for name in sorted(wanted))
                (folder / "command.log").write_text(text)


def test_regulator_tables_keep_corners_and_wire_loads_apart(tmp_path):
    write_logs(tmp_path)
    lines = results.regulator_tables(tmp_path, "the run")
    assert sum(line.startswith(".. list-table::") for line in lines) == 2
    at = lines.index("   * - pj_pp_ps, supply jitter after the loop (limit 12)")
    assert lines[at + 1:at + 4] == ["     - supply0pj_pp_ps", "     - supply1pj_pp_ps", "     - supply2pj_pp_ps"]
    doubled = lines.index("   * - pj_pp_ps, supply jitter after the loop (limit 12)", at + 1)
    assert lines[doubled + 1] == "     - supply0_cwire_3e-16pj_pp_ps"
    cpu = lines.index("   * - CPU of the reg and supply benches, s")
    assert lines[cpu + 2] == "     - reg1cpu_s, supply1cpu_s"


def test_regulator_tables_fail_without_a_log(tmp_path):
    write_logs(tmp_path, skip=("supply", "ss_hot", "_cwire_3e-16"))
    with pytest.raises(ValueError, match="no supply log at ss_hot_cwire_3e-16"):
        results.regulator_tables(tmp_path, "run")


def test_output_table_reads_clock_and_standby(tmp_path):
    write_logs(tmp_path, rows=results.OUTPUT_ROWS, columns=(("", ""),))
    lines = results.output_table(tmp_path, "the run")
    assert lines[0] == ".. list-table:: Output clock and standby benches in the run (schematic)"
    at = lines.index("   * - Supply current in standby, mA, and power, mW")
    assert lines[at + 1:at + 4] == ["     - standby0standby_current_ma, standby0standby_power_mw",
                                    "     - standby1standby_current_ma, standby1standby_power_mw",
                                    "     - standby2standby_current_ma, standby2standby_power_mw"]


def test_output_table_fails_without_a_figure(tmp_path):
    write_logs(tmp_path, rows=results.OUTPUT_ROWS, columns=(("", ""),))
    log = tmp_path / "spec" / "clock" / "ff_cold" / "command.log"
    log.write_text(log.read_text().replace("min_pulse_pct =", "min_pulse =", 1))
    with pytest.raises(ValueError, match="ff_cold has no clock:min_pulse_pct"):
        results.output_table(tmp_path, "run")
