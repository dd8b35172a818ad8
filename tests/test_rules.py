import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cadmux import rules, tech

TABLE = tech.RULES_FILE
CASES = Path(__file__).resolve().parent / "cases" / "rules"
KIT = "ihp-sg13g2"


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "cadmux.rules", *map(str, args)],
                          capture_output=True, text=True, cwd=tech.ROOT, env=env)


@pytest.fixture(scope="module")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root)


@pytest.fixture(scope="module")
def fresh(pdk_root):
    return rules.build_table(pdk_root, KIT)


def recorded_rows():
    with open(TABLE, "rb") as handle:
        return tomllib.load(handle)["rule"]


def entry(name, raw, section="5.14"):
    return rules.Entry(name, raw, section, "Min. Cont on Activ space to GatPoly", name)


def kit_with_layout_rules(pdk_root, tmp_path, pdf_bytes):
    kit = tmp_path / KIT
    for path, data in ((rules.LAYOUT_RULES, pdf_bytes),
                       (rules.DRC_SUMMARY, (pdk_root / KIT / rules.DRC_SUMMARY).read_bytes())):
        (kit / path).parent.mkdir(parents=True, exist_ok=True)
        (kit / path).write_bytes(data)
    return tmp_path


def umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask


# Committed table

def test_committed_table_matches_kit(fresh):
    assert TABLE.read_text(encoding="utf-8").splitlines()[0] == rules.HEADER
    assert recorded_rows() == fresh
    assert [row["name"] for row in fresh] == rules.WANTED
    assert rules.differences(fresh, TABLE) == []


def test_check_passes_on_committed_table(pdk_root):
    result = run("--check", TABLE, "--pdk-root", pdk_root)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"{len(rules.WANTED)} rules match the kit" in result.stdout


def test_check_names_changed_and_missing_rules(pdk_root, tmp_path):
    rows = [row for row in recorded_rows() if row["name"] != "Gat.c"]
    for row in rows:
        if row["name"] == "Cnt.f":
            row["value"] = 0.12
    copy = tmp_path / "rules.toml"
    copy.write_text(rules.table_text(rows), encoding="utf-8")

    result = run("--check", copy, "--pdk-root", pdk_root)
    assert result.returncode == 1
    assert "Cnt.f: recorded value 0.12, kit value 0.11" in result.stdout
    assert "Gat.c: missing" in result.stdout
    assert "Cnt.e" not in result.stdout


@pytest.mark.parametrize("field, changed, message", [
    ("value", 0.12, "Cnt.f: recorded value 0.12, kit value 0.11"),
    ("value", 0.10, "Cnt.f: recorded value 0.1, kit value 0.11"),
    ("unit", "um2", 'Cnt.f: recorded unit "um2", kit unit "um"'),
    ("section", "5.15", 'Cnt.f: recorded section "5.15", kit section "5.14"'),
    ("text", "Min. Cont on Activ space to Activ",
     'Cnt.f: recorded text "Min. Cont on Activ space to Activ", '
     'kit text "Min. Cont on Activ space to GatPoly"'),
    ("source", "both", 'Cnt.f: recorded source "both", kit source "layout rules"'),
])
def test_check_names_changed_field(pdk_root, tmp_path, field, changed, message):
    rows = recorded_rows()
    for row in rows:
        if row["name"] == "Cnt.f":
            row[field] = changed
    copy = tmp_path / "rules.toml"
    copy.write_text(rules.table_text(rows), encoding="utf-8")

    result = run("--check", copy, "--pdk-root", pdk_root)
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.splitlines() == [message, f"{copy}: 1 rules differ from the kit"]


def test_each_changed_field_is_one_message(fresh, tmp_path):
    rows = recorded_rows()
    for row in rows:
        if row["name"] == "Cnt.f":
            row.update(unit="um2", text="Min. Cont space")
        if row["name"] == "Gat.a":
            row["value"] = "0.13"
    copy = tmp_path / "rules.toml"
    copy.write_text(rules.table_text(rows), encoding="utf-8")

    assert sorted(rules.differences(fresh, copy)) == [
        'Cnt.f: recorded text "Min. Cont space", kit text "Min. Cont on Activ space to GatPoly"',
        'Cnt.f: recorded unit "um2", kit unit "um"',
        'Gat.a: recorded value "0.13", kit value 0.13',
    ]


def test_repeated_extra_and_missing_fields_are_named(fresh, tmp_path):
    text = TABLE.read_text(encoding="utf-8")
    text = text.replace('name = "Cnt.e"\n', 'name = "Cnt.e"\nnote = "hand edit"\n')
    text = re.sub(r'(name = "Cnt.d"\nvalue = 0.07\n)unit = "um"\n', r"\1", text)
    text += '\n[[rule]]\nname = "Cnt.f"\nvalue = 0.12\n'
    copy = tmp_path / "rules.toml"
    copy.write_text(text, encoding="utf-8")

    assert sorted(rules.differences(fresh, copy)) == [
        'Cnt.d: no unit recorded, kit unit "um"',
        "Cnt.e: note is not a field of the rule table",
        f"Cnt.f: recorded twice in {copy}",
    ]


def test_written_table_has_plain_file_mode(tmp_path):
    out = tmp_path / "rules.toml"
    rules.write_table(rules.merge({"Cnt.f": entry("Cnt.f", "0.11")}, {}, ["Cnt.f"]), out)
    assert out.stat().st_mode & 0o777 == 0o666 & ~umask()
    assert list(tmp_path.iterdir()) == [out]
    assert tech.rule_table(out)["Cnt.f"].value == 0.11


# Missing or garbled kit documents

def test_missing_layout_rules_writes_nothing(pdk_root, tmp_path):
    summary = tmp_path / KIT / rules.DRC_SUMMARY
    summary.parent.mkdir(parents=True)
    summary.write_bytes((pdk_root / KIT / rules.DRC_SUMMARY).read_bytes())
    out_dir = tmp_path / "out"
    out_dir.mkdir()

    result = run("--out", out_dir / "rules.toml", "--pdk-root", tmp_path)
    assert result.returncode == 2
    assert "SG13G2 Layout Rules is missing" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert list(out_dir.iterdir()) == []


def test_missing_drc_summary_fails(pdk_root, tmp_path):
    pdf = tmp_path / KIT / rules.LAYOUT_RULES
    pdf.parent.mkdir(parents=True)
    pdf.symlink_to(pdk_root / KIT / rules.LAYOUT_RULES)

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
    result = run("--out", tmp_path / "rules.toml", "--pdk-root", pdk_root,
                 env={**os.environ, "PATH": str(tmp_path)})
    assert result.returncode == 2
    assert "pdftotext is not installed" in result.stderr
    assert not (tmp_path / "rules.toml").exists()


def test_garbled_pdf_fails():
    with pytest.raises(rules.RuleError, match="pdftotext failed on the SG13G2 Layout Rules") as error:
        rules.pdf_text(CASES / "garbled.pdf")
    # pdftotext warns before it fails, and the failure is the line to quote
    quoted = str(error.value).split(": ", 1)[1]
    assert "Error" in quoted
    assert "Warning" not in quoted


def test_garbled_pdf_writes_nothing(pdk_root, tmp_path):
    root = kit_with_layout_rules(pdk_root, tmp_path / "pdk", (CASES / "garbled.pdf").read_bytes())
    out_dir = tmp_path / "out"
    out_dir.mkdir()

    result = run("--out", out_dir / "rules.toml", "--pdk-root", root)
    assert result.returncode == 2
    assert "pdftotext failed on the SG13G2 Layout Rules" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert list(out_dir.iterdir()) == []


# Parsing

def test_garbled_layout_row_fails():
    layout = rules.parse_layout_rules((CASES / "garbled_row.txt").read_text())
    assert layout["Cnt.e"].value == 0.14
    with pytest.raises(rules.RuleError, match=r"Cnt\.f: can't read the row"):
        rules.merge(layout, {}, ["Cnt.e", "Cnt.f"])


def test_garbled_summary_row_fails():
    summary = rules.parse_drc_summary((CASES / "garbled_summary.md").read_text())
    assert summary["Cnt.d"].value == 0.07
    with pytest.raises(rules.RuleError, match=r"Cnt\.e: can't read the row"):
        rules.merge({}, summary, ["Cnt.d", "Cnt.e"])


def test_rule_in_neither_document_fails():
    with pytest.raises(rules.RuleError, match=r"Cnt\.f is in neither"):
        rules.merge({"Cnt.e": entry("Cnt.e", "0.14")}, {}, ["Cnt.e", "Cnt.f"])


def test_wrapped_description_is_joined():
    layout = rules.parse_layout_rules((CASES / "wrapped_row.txt").read_text())
    assert layout["NW.e"].text.endswith("surrounded entirely by NWell in N+Activ not inside ThickGateOx")
    assert layout["NW.f"].value == 0.24


def test_value_on_wrapped_line_is_read():
    layout = rules.parse_layout_rules((CASES / "wrapped_value.txt").read_text(encoding="utf-8"))
    rows = rules.merge(layout, {}, ["M1.c1", "M1.d"])
    assert rows[0]["value"] == 0.05
    assert rows[0]["text"] == ("Min. Metal1 endcap enclosure of Cont on a line end that is "
                               "shorter than the line width")
    assert (rows[1]["value"], rows[1]["unit"]) == (0.09, "um2")


def test_value_on_both_lines_fails():
    layout = rules.parse_layout_rules((CASES / "wrapped_two_values.txt").read_text(encoding="utf-8"))
    assert layout["M1.c1"].value is None
    assert layout["M1.d"].value == 0.09
    with pytest.raises(rules.RuleError, match=r"M1\.c1: can't read the row"):
        rules.merge(layout, {}, ["M1.c1", "M1.d"])


# A wrapped line may sit up to two characters off the first line's description
@pytest.mark.parametrize("shift, value", [(-2, 0.05), (2, 0.05), (-3, None), (3, None)])
def test_wrapped_line_indent_limit(shift, value):
    lines = (CASES / "wrapped_value.txt").read_text(encoding="utf-8").splitlines()
    wrapped = next(index for index, line in enumerate(lines) if line.lstrip().startswith("shorter"))
    lines[wrapped] = lines[wrapped][-shift:] if shift < 0 else " " * shift + lines[wrapped]
    layout = rules.parse_layout_rules("\n".join(lines))
    assert layout["M1.c1"].value == value
    assert layout["M1.d"].value == 0.09


@pytest.mark.parametrize("case", ["digibnd_after.txt", "digibnd_before.txt"])
def test_digibnd_repeat_is_ignored(case):
    layout = rules.parse_layout_rules((CASES / case).read_text())
    assert layout["Cnt.c"].value == 0.07
    assert layout["Cnt.c"].section == "5.14"


def test_kit_table_keeps_main_cont_enclosure(fresh):
    cont = next(row for row in fresh if row["name"] == "Cnt.c")
    assert (cont["value"], cont["section"]) == (0.07, "5.14")


# Rows repeated within one document

@pytest.mark.parametrize("case, message", [
    ("repeat_layout_011_012.txt",
     "Cnt.f appears twice in the SG13G2 Layout Rules, section 5.14 (0.11) and section 5.16 (0.12)"),
    ("repeat_layout_012_011.txt",
     "Cnt.f appears twice in the SG13G2 Layout Rules, section 5.14 (0.12) and section 5.16 (0.11)"),
    ("repeat_summary_011_012.md", "Cnt.f appears twice in the DRC rule summary (0.11 and 0.12)"),
    ("repeat_summary_012_011.md", "Cnt.f appears twice in the DRC rule summary (0.12 and 0.11)"),
])
def test_repeat_with_other_value_fails(case, message):
    parse = rules.parse_layout_rules if case.endswith(".txt") else rules.parse_drc_summary
    with pytest.raises(rules.RuleError, match=re.escape(message)):
        parse((CASES / case).read_text(encoding="utf-8"))


@pytest.mark.parametrize("case", ["repeat_layout_011_011.txt", "repeat_layout_011_0110.txt",
                                  "repeat_summary_011_011.md", "repeat_summary_011_0110.md"])
def test_repeat_with_same_value_is_accepted(case):
    parse = rules.parse_layout_rules if case.endswith(".txt") else rules.parse_drc_summary
    found = parse((CASES / case).read_text(encoding="utf-8"))
    assert (found["Cnt.f"].value, found["Cnt.f"].section) == (0.11, "5.14")
    assert (found["Cnt.e"].value, found["M1.a"].value) == (0.14, 0.16)


# Agreement between the documents

@pytest.mark.parametrize("layout_value, summary_value", [("0.11", "0.12"), ("0.12", "0.11")])
def test_disagreement_fails(layout_value, summary_value):
    layout = {"Cnt.f": entry("Cnt.f", layout_value)}
    summary = {"Cnt.f": entry("Cnt.f", summary_value)}
    message = f"Cnt.f is {float(layout_value):g} in the SG13G2 Layout Rules and {float(summary_value):g}"
    with pytest.raises(rules.RuleError, match=message):
        rules.merge(layout, summary, ["Cnt.f"])


# 5.1 and 5.14 share a prefix as strings but are different sections
@pytest.mark.parametrize("layout_section, summary_section",
                         [("5.14", "5.16"), ("5.16", "5.14"), ("5.1", "5.14"), ("5.14", "5.1")])
def test_section_disagreement_fails(layout_section, summary_section):
    layout = {"Cnt.f": entry("Cnt.f", "0.11", layout_section)}
    summary = {"Cnt.f": entry("Cnt.f", "0.11", summary_section)}
    message = (f"Cnt.f is in section {layout_section} of the SG13G2 Layout Rules and "
               f"section {summary_section} of the DRC rule summary")
    with pytest.raises(rules.RuleError, match=re.escape(message)):
        rules.merge(layout, summary, ["Cnt.f"])


def test_agreement_is_recorded_as_both():
    rows = rules.merge({"Cnt.f": entry("Cnt.f", "0.11")}, {"Cnt.f": entry("Cnt.f", "0.110")},
                       ["Cnt.f"])
    assert (rows[0]["value"], rows[0]["source"]) == (0.11, "both")
