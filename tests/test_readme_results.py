import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import readme_results  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain | at least 60 | 70.3 | dB | tt temp=85 | 70.3 | 70.8 | met on the schematic |
"""


def configuration(folder, rows=(("gain", "ota1.gain_db", "Gain"), ("drawn", "ota1.gain_db", "Drawn gain"))):
    config = folder / "signoff" / "x.toml"
    config.parent.mkdir(exist_ok=True)
    config.write_text("".join(f'[[spec]]\nname = "{name}"\nfigure = "{figure}"\nabout = "{about}"\n'
                              for name, figure, about in rows))
    return ["--configs", str(config)]


def test_table_replaces_the_marked_block(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"intro\n{readme_results.START}\nold\n{readme_results.END}\nafter\n")
    table = tmp_path / "table.md"
    table.write_text(TABLE)
    assert readme_results.main([str(table), "--readme", str(readme), "--run", "the test run",
                                *configuration(tmp_path)]) == 0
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
    assert readme_results.main([str(first), str(second), "--readme", str(readme), "--run", "x",
                                *configuration(tmp_path)]) == 0
    text = readme.read_text()
    assert text.index("| Gain |") < text.index("| Drawn gain |")
    second.write_text(TABLE.replace("| Row |", "| Name |"))
    with pytest.raises(ValueError):
        readme_results.main([str(first), str(second), "--readme", str(readme), "--run", "x", *configuration(tmp_path)])


def test_status_names_the_extracted_block_only_where_the_bench_held_it(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"{readme_results.START}\n{readme_results.END}\n")
    table = tmp_path / "table.md"
    table.write_text(TABLE + "| Residue | at most 4 | 1.2 | % | tt | 0.8 | 1.2 | met on the schematic |\n"
                     "| Swing | at most 0.4 | 0.7 | V | ff | 0.6 | 0.7 | missed on the schematic |\n")
    rows = (("gain", "ota1.gain_db", "Gain"), ("residue", "mod.residue_error_pct", "Residue"),
            ("swing", "swing.excursion_v", "Swing"))
    assert readme_results.main([str(table), "--readme", str(readme), "--run", "x",
                                *configuration(tmp_path, rows)]) == 0
    text = readme.read_text()
    assert "| 70.8 | met on the schematic |" in text
    assert "| Residue | at most 4 | 1.2 | % | tt | 0.8 | 1.2 | met, integ1 extracted |" in text
    assert "| missed, integ1 extracted |" in text
    table.write_text(TABLE.replace("| Gain |", "| Unknown row |"))
    with pytest.raises(ValueError):
        readme_results.main([str(table), "--readme", str(readme), "--run", "x", *configuration(tmp_path, rows)])


def test_datasheet_table_names_each_source(tmp_path):
    config = tmp_path / "signoff" / "x.toml"
    config.parent.mkdir()
    config.write_text('include = "signoff/x.limits.toml"\n'
                      '[[spec]]\nname = "swing"\nfigure = "swing.excursion_v"\nabout = "Drawn swing"\n')
    (tmp_path / "signoff" / "x.limits.toml").write_text(
        '[[spec]]\nname = "gain"\nfigure = "ota1.gain_db"\nabout = "Gain"\n'
        '[[spec]]\nname = "sndr"\nfigure = "model.sndr_db"\nabout = "Model SNDR"\n')
    table = tmp_path / "table.md"
    table.write_text(TABLE + "| Model SNDR | at least 76 | 81 | dB | ss | 81 | 82 | met |\n"
                     "| Drawn swing | at most 0.4 | 0.7 | V | tt | 0.6 | 0.7 | missed |\n")
    readme, sheet = tmp_path / "README.md", tmp_path / "sheet.rst"
    readme.write_text(f"{readme_results.START}\n{readme_results.END}\n")
    sheet.write_text(f"top\n{readme_results.SHEET_START}\nold\n{readme_results.SHEET_END}\nend\n")
    assert readme_results.main([str(table), "--readme", str(readme), "--run", "the run",
                                "--datasheet", str(sheet), "--configs", str(config)]) == 0
    text = sheet.read_text()
    gain, model, swing = (text.index(f"   * - {name}\n") for name in ("Gain", "Model SNDR", "Drawn swing"))
    assert "transistors, schematic" in text[gain:model] and "     - model\n" in text[model:swing]
    assert "extracted integ1" in text[swing:] and "\nold\n" not in text and text.endswith("end\n")

    table.write_text(TABLE.replace("| Gain |", "| Unknown row |"))
    with pytest.raises(ValueError):
        readme_results.main([str(table), "--readme", str(readme), "--run", "x",
                             "--datasheet", str(sheet), "--configs", str(config)])
