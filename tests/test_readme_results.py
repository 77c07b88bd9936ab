import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import readme_results  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain | at least 60 | 70.3 | dB | tt temp=85 | 70.3 | 70.8 | met on the schematic |
"""


def test_table_replaces_the_marked_block(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"intro\n{readme_results.START}\nold\n{readme_results.END}\nafter\n")
    table = tmp_path / "table.md"
    table.write_text(TABLE)
    assert readme_results.main([str(table), "--readme", str(readme), "--run", "the test run"]) == 0
    text = readme.read_text()
    assert "\nold\n" not in text and "| Gain | at least 60 | 70.3 |" in text and text.endswith("after\n")
    assert "the test run" in text and "schematic" in text


def test_missing_table_or_markers_fail(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    table = tmp_path / "table.md"
    table.write_text(TABLE)
    assert readme_results.main([str(table), "--readme", str(readme), "--run", "x"]) == 1
    readme.write_text(f"{readme_results.START}\n{readme_results.END}\n")
    table.write_text("not a table\n")
    with pytest.raises(ValueError):
        readme_results.main([str(table), "--readme", str(readme), "--run", "x"])


def test_tables_of_several_runs_are_merged_and_headers_checked(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"{readme_results.START}\n{readme_results.END}\n")
    first, second = tmp_path / "first.md", tmp_path / "second.md"
    first.write_text(TABLE)
    second.write_text(TABLE.replace("| Gain |", "| Drawn gain |"))
    assert readme_results.main([str(first), str(second), "--readme", str(readme), "--run", "x"]) == 0
    text = readme.read_text()
    assert text.index("| Gain |") < text.index("| Drawn gain |")
    second.write_text(TABLE.replace("| Row |", "| Name |"))
    with pytest.raises(ValueError):
        readme_results.main([str(first), str(second), "--readme", str(readme), "--run", "x"])
