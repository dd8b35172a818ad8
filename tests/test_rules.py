import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tech" / "read_rules.py"
TABLE = ROOT / "tech" / "sg13g2_rules.toml"
CASES = Path(__file__).resolve().parent / "cases" / "rules"
KIT = "ihp-sg13g2"

spec = importlib.util.spec_from_file_location("read_rules", SCRIPT)
read_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(read_rules)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root)


@pytest.fixture(scope="module")
def fresh(pdk_root):
    return read_rules.build_table(pdk_root, KIT)


def recorded_rows():
    with open(TABLE, "rb") as handle:
        return tomllib.load(handle)["rule"]


def entry(name, raw, section="5.14"):
    return read_rules.Entry(name, raw, section, "Min. Cont on Activ space to GatPoly", name)


# Committed table

def test_committed_table_matches_kit(fresh):
    assert TABLE.read_text(encoding="utf-8").splitlines()[0] == read_rules.HEADER
    recorded = {row["name"]: row["value"] for row in recorded_rows()}
    assert recorded == {row["name"]: row["value"] for row in fresh}
    assert sorted(recorded) == sorted(read_rules.WANTED)


def test_check_passes_on_committed_table(pdk_root):
    result = run("--check", TABLE, "--pdk-root", pdk_root)
    assert result.returncode == 0, result.stdout + result.stderr


def test_check_names_changed_and_missing_rules(pdk_root, tmp_path):
    rows = [row for row in recorded_rows() if row["name"] != "Gat.c"]
    for row in rows:
        if row["name"] == "Cnt.f":
            row["value"] = 0.12
    copy = tmp_path / "rules.toml"
    copy.write_text(read_rules.table_text(rows), encoding="utf-8")

    result = run("--check", copy, "--pdk-root", pdk_root)
    assert result.returncode == 1
    assert "Cnt.f: recorded 0.12, kit value 0.11" in result.stdout
    assert "Gat.c: missing" in result.stdout
    assert "Cnt.e" not in result.stdout


# Missing kit or documents

def test_missing_layout_rules_writes_nothing(pdk_root, tmp_path):
    summary = tmp_path / KIT / read_rules.DRC_SUMMARY
    summary.parent.mkdir(parents=True)
    summary.write_bytes((pdk_root / KIT / read_rules.DRC_SUMMARY).read_bytes())
    out_dir = tmp_path / "out"
    out_dir.mkdir()

    result = run("--out", out_dir / "rules.toml", "--pdk-root", tmp_path)
    assert result.returncode == 2
    assert "SG13G2 Layout Rules is missing" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert list(out_dir.iterdir()) == []


def test_missing_drc_summary_fails(pdk_root, tmp_path):
    pdf = tmp_path / KIT / read_rules.LAYOUT_RULES
    pdf.parent.mkdir(parents=True)
    pdf.symlink_to(pdk_root / KIT / read_rules.LAYOUT_RULES)

    result = run("--out", tmp_path / "rules.toml", "--pdk-root", tmp_path)
    assert result.returncode == 2
    assert "DRC rule summary is missing" in result.stderr
    assert not (tmp_path / "rules.toml").exists()


def test_unknown_kit_fails(pdk_root, tmp_path):
    result = run("--out", tmp_path / "rules.toml", "--pdk-root", pdk_root, "--kit", "nokit")
    assert result.returncode == 2
    assert "kit nokit is not a folder" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_missing_pdftotext_fails(pdk_root, tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", tmp_path / "rules.toml",
                             "--pdk-root", pdk_root],
                            capture_output=True, text=True, env={**os.environ, "PATH": str(tmp_path)})
    assert result.returncode == 2
    assert "pdftotext is not installed" in result.stderr
    assert not (tmp_path / "rules.toml").exists()


# Parsing

def test_garbled_layout_row_fails():
    layout = read_rules.parse_layout_rules((CASES / "garbled_row.txt").read_text())
    assert layout["Cnt.e"].value == 0.14
    with pytest.raises(read_rules.RuleError, match=r"Cnt\.f: can't read the row"):
        read_rules.merge(layout, {}, ["Cnt.e", "Cnt.f"])


def test_garbled_summary_row_fails():
    summary = read_rules.parse_drc_summary((CASES / "garbled_summary.md").read_text())
    assert summary["Cnt.d"].value == 0.07
    with pytest.raises(read_rules.RuleError, match=r"Cnt\.e: can't read the row"):
        read_rules.merge({}, summary, ["Cnt.d", "Cnt.e"])


def test_rule_in_neither_document_fails():
    with pytest.raises(read_rules.RuleError, match=r"Cnt\.f is in neither"):
        read_rules.merge({"Cnt.e": entry("Cnt.e", "0.14")}, {}, ["Cnt.e", "Cnt.f"])


def test_wrapped_description_is_joined():
    layout = read_rules.parse_layout_rules((CASES / "wrapped_row.txt").read_text())
    assert layout["NW.e"].text.endswith("surrounded entirely by NWell in N+Activ not inside ThickGateOx")
    assert layout["NW.f"].value == 0.24


@pytest.mark.parametrize("case", ["digibnd_after.txt", "digibnd_before.txt"])
def test_digibnd_repeat_is_ignored(case):
    layout = read_rules.parse_layout_rules((CASES / case).read_text())
    assert layout["Cnt.c"].value == 0.07
    assert layout["Cnt.c"].section == "5.14"


def test_kit_table_keeps_main_cont_enclosure(fresh):
    cont = next(row for row in fresh if row["name"] == "Cnt.c")
    assert (cont["value"], cont["section"]) == (0.07, "5.14")


# Agreement between the documents

@pytest.mark.parametrize("layout_value, summary_value", [("0.11", "0.12"), ("0.12", "0.11")])
def test_disagreement_fails(layout_value, summary_value):
    layout = {"Cnt.f": entry("Cnt.f", layout_value)}
    summary = {"Cnt.f": entry("Cnt.f", summary_value)}
    message = f"Cnt.f is {float(layout_value):g} in the SG13G2 Layout Rules and {float(summary_value):g}"
    with pytest.raises(read_rules.RuleError, match=message):
        read_rules.merge(layout, summary, ["Cnt.f"])


def test_agreement_is_recorded_as_both():
    rows = read_rules.merge({"Cnt.f": entry("Cnt.f", "0.11")}, {"Cnt.f": entry("Cnt.f", "0.110")},
                            ["Cnt.f"])
    assert (rows[0]["value"], rows[0]["source"]) == (0.11, "both")

