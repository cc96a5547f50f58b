import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import readme_table  # noqa: E402

SPECS = {spec["name"]: spec for spec in readme_table.rows()}


def write_run(folder, words, value=1.0):
    """A spec folder as signoff leaves it, every row at tt and ss_hot with the given status words."""
    folder.mkdir(parents=True)
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    records = ["row,where,value,unit,netlist"]
    for name, spec in SPECS.items():
        about = (spec.get("about") or name).replace("|", r"\|")
        lines.append(f"| {about} | at least 1 | {value} | {spec.get('unit', '')} | tt | {value} | {value} | {words.get(name, 'met on the schematic')} |")
        records += [f"{name},tt,{value},,schematic", f"{name},ss_hot,{value + 1},,schematic"]
    (folder / "table.md").write_text("\n".join(lines) + "\n")
    (folder / "values.csv").write_text("\n".join(records) + "\n")
    return folder


@pytest.mark.parametrize("word, name, extracted, expected", [
    ("met on the schematic", "gain", True, "met on the extracted layout (signoff: met on the schematic)"),
    ("met on the schematic", "gain", False, "met on the schematic"),
    ("missed on the schematic", "im3", False, "missed on the model (signoff: missed on the schematic)"),
    ("missed on the schematic (stretch)", "ampm_split", True,
     "missed on the extracted layout (stretch, signoff: missed on the schematic)"),
    ("met on the schematic (stretch)", "pae", False, "met on the schematic (stretch)"),
    ("met", "ampm", True, "met on the extracted layout (signoff: met)"),
    ("not measured", "ampm", True, "not measured"),
])
def test_status_names_the_figure_source(word, name, extracted, expected):
    assert readme_table.status(word, SPECS[name], extracted) == expected


def test_status_comes_from_the_extracted_run_in_either_order(tmp_path):
    schematic = write_run(tmp_path / "schematic", {"ampm": "missed on the schematic"}, value=2.0)
    extracted = write_run(tmp_path / "extracted", {"ampm": "met on the schematic"}, value=3.0)
    lines = readme_table.table(schematic, extracted)
    assert len(lines) == 2 + len(SPECS)
    ampm = next(line for line in lines if line.startswith("| ampm |"))
    assert "| 2 | 3 (ss_hot) | 3 | 4 (ss_hot) |" in ampm
    assert ampm.endswith("| met on the extracted layout (signoff: met on the schematic) |")
    alone = next(line for line in readme_table.table(schematic=schematic) if line.startswith("| ampm |"))
    assert alone.endswith("| missed on the schematic |")


def test_row_of_another_configuration_fails(tmp_path):
    run = write_run(tmp_path / "run", {})
    with (run / "table.md").open("a") as handle:
        handle.write("| a row nobody wrote | at least 1 | 1 | | tt | 1 | 1 | met |\n")
    with pytest.raises(readme_table.TableError, match="in no configuration"):
        readme_table.table(extracted=run)


def test_missing_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/readme_table.py"), "--extracted", str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "no such file" in result.stderr
