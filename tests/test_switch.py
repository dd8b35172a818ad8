"""Switch-level floating-node and contention check."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cadmux import tech
from cadmux.checks.switch import Circuit, SwitchError, check, main, read_netlist

CASES = tech.ROOT / "tests" / "cases" / "switch"
CELLS = tech.ROOT / "cells"
DETFF = CELLS / "DETFF_X1.cdl"
NO_TRANSISTORS = {"TAP", "FILL1", "FILL2"}
CELL_OPTIONS = {
    "EINV_X1": {"three_state": ["Y"]},
    "DETFF_X1": {"accept": tech.ROOT / "cadmux" / "checks" / "gaps.toml"},
    "MUX2_X1": {"accept": tech.ROOT / "cadmux" / "checks" / "gaps.toml"},
}


def states(findings, *nets):
    return {tuple(finding.value(net) for net in nets) for finding in findings}


def edges(findings):
    return {(finding.nets, finding.toggle) for finding in findings}


# Hand-made cases

def test_nand_passes_though_its_stack_net_floats():
    assert check(CASES / "nand2.cdl").status == 0
    circuit = Circuit(read_netlist(CASES / "nand2.cdl"))
    _, groups, _ = circuit.groups((0, 0))
    assert not groups.drive[groups.root["n1"]]


def test_latch_without_keeper_floats_while_holding():
    result = check(CASES / "latch_no_keeper.cdl")
    assert result.status == 1
    assert {finding.nets for finding in result.floating} == {("S",)}
    assert states(result.floating, "CLK", "D", "S") == {(0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1)}


def test_latch_with_keeper_passes():
    result = check(CASES / "latch_keeper.cdl")
    assert result.status == 0, result.lines()


@pytest.mark.parametrize("case", ["fight_ab.cdl", "fight_ba.cdl"])
def test_fight_where_the_inputs_differ(case):
    result = check(CASES / case)
    assert {(finding.kind, finding.nets) for finding in result.findings} == {("contention", ("Y",))}
    assert states(result.contention, "A", "B") == {(0, 1), (1, 0)}
    assert [finding.toggle for finding in result.contention] == [None, None]


def test_transitional_fight_is_found_in_the_steps_only():
    result = check(CASES / "transient_fight.cdl")
    assert result.status == 1 and not result.floating and not result.gaps
    assert edges(result.contention) == {(("Y",), "A fall")}
    assert sorted(finding.step for finding in result.contention) == [0, 1]


def accept_text(drop=None, extra=""):
    text = (CASES / "latch_keeper_split.toml").read_text()
    if drop:
        text = re.sub(rf"^{drop} = .*\n", "", text, count=1, flags=re.MULTILINE)
    return text + extra


STALE = '\n[[gap]]\ncell = "LATCH"\nnet = "Q"\nedge = "D rise"\nreason = "an entry for a gap that is not there"\nbound = "latch.gap_ps"\n'


def test_gap_fails_unless_accepted(tmp_path):
    bare = check(CASES / "latch_keeper_split.cdl")
    assert bare.status == 1 and not bare.floating and not bare.contention
    assert edges(bare.gaps) == {(("S",), "CLK rise"), (("S",), "CLK fall")}

    accepted = check(CASES / "latch_keeper_split.cdl", accept=CASES / "latch_keeper_split.toml")
    assert accepted.status == 0
    assert edges(finding for finding, _ in accepted.accepted) == edges(bare.gaps)
    assert all(line.startswith("accepted gap S at CLK") for line in accepted.lines()[:-1])

    path = tmp_path / "stale.toml"
    path.write_text(accept_text(extra=STALE))
    stale = check(CASES / "latch_keeper_split.cdl", accept=path)
    assert stale.status == 2 and [entry.net for entry in stale.stale] == ["Q"]


@pytest.mark.parametrize("drop, message", [("reason", "gap 1 has no reason"), ("bound", "gap 1 has no bound")])
def test_accept_entry_without_reason_or_bound_is_an_error(tmp_path, drop, message):
    path = tmp_path / "accept.toml"
    path.write_text(accept_text(drop))
    with pytest.raises(SwitchError, match=re.escape(f"{path}: {message}")):
        check(CASES / "latch_keeper_split.cdl", accept=path)


def test_extracted_netlist_with_named_inputs():
    with pytest.raises(SwitchError, match="no \\*.PININFO line; name its inputs with --inputs"):
        check(CASES / "nand2_extracted.spice")
    result = check(CASES / "nand2_extracted.spice", inputs=["A", "B"])
    assert result.status == 0 and result.reachable == ["A=0 B=0", "A=0 B=1", "A=1 B=0", "A=1 B=1"]


def test_rails_by_other_names(tmp_path):
    path = tmp_path / "nand2.cdl"
    path.write_text((CASES / "nand2.cdl").read_text().replace("VDD", "VPWR").replace("VSS", "VGND"))
    with pytest.raises(SwitchError, match="NAND2 has no port VDD for VDD"):
        check(path)
    assert check(path, vdd="VPWR", vss="VGND").status == 0


# Library and kit cells

@pytest.mark.parametrize("path", sorted(CELLS.glob("*.cdl")), ids=lambda path: path.stem)
def test_every_logic_cell_passes(path):
    if path.stem in NO_TRANSISTORS:
        assert not [line for line in path.read_text().splitlines() if line[:1].upper() in ("M", "X")]
        with pytest.raises(SwitchError, match="has no transistors"):
            check(path)
        return
    result = check(path, **CELL_OPTIONS.get(path.stem, {}))
    assert result.status == 0, result.lines()


def test_einv_output_floats_without_three_state():
    result = check(CELLS / "EINV_X1.cdl")
    assert {finding.nets for finding in result.floating} == {("Y",)}
    assert states(result.floating, "EN_N") == {(1,)}


def test_kit_nand2_passes():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    assert path.is_file(), f"{path} is missing"
    result = check(path, cell="sg13g2_nand2_1")
    assert result.status == 0, result.lines()


# DETFF_X1

def test_detff_has_no_float_or_fight_and_its_gaps_are_known():
    result = check(DETFF)
    print("\n".join(result.lines()))
    assert not result.floating and not result.contention and not result.undecided
    assert {(finding.nets[0], finding.toggle) for finding in result.gaps} == {
        ("QB", "CLK rise"), ("QB", "CLK fall"), ("DCN", "CLK rise"), ("DCP", "CLK fall")}


def test_detff_without_ctn_pullup_floats_at_scp():
    copy = CASES / "DETFF_X1_no_ctn_pullup.cdl"
    lines = copy.read_text().splitlines()
    assert lines[0].startswith("* Deliberate test copy") and "MP9" in lines[0]
    assert lines[1:] == [line for line in DETFF.read_text().splitlines() if not line.startswith("MP9 SCP CTN VDD VDD ")]

    result = check(copy)
    assert {finding.nets for finding in result.floating} == {("SCP",)}
    assert states(result.floating, "CLK", "D", "DCN", "CTN", "DCP") == {(1, 0, 1, 0, 1)}


# Undecided results and input errors

@pytest.mark.parametrize("case, detail", [
    ("ring3.cdl", "not settled after 8 steps"),
    ("charge_only.cdl", "no stable state in which every gate-driving net and output is driven"),
    ("gate_fight.cdl", "settles with X on Y after 1 step"),
])
def test_undecided_fails(case, detail):
    result = check(CASES / case)
    assert result.status == 2
    assert {finding.detail.split(",")[0] for finding in result.undecided} == {detail}


@pytest.mark.parametrize("case, cell, message", [
    ("missing.cdl", None, "missing.cdl: can't be read (No such file or directory)"),
    ("empty.cdl", None, "empty.cdl: holds no .SUBCKT"),
    ("nand2.cdl", "NAND9", "nand2.cdl: has no subcircuit NAND9"),
    ("garbled.cdl", None, "garbled.cdl:4: MN0 has 3 terminals before its model"),
    ("unknown_model.cdl", None, "unknown_model.cdl:6: XC0 has model sg13_hv_svaricap, which is neither"),
    ("unknown_element.cdl", None, "unknown_element.cdl:6: D0 is an element the check does not know"),
])
def test_input_error(capsys, case, cell, message):
    with pytest.raises(SwitchError, match=re.escape(f"{CASES}/{message}")):
        check(CASES / case, cell=cell)
    assert main([str(CASES / case)] + (["--cell", cell] if cell else [])) == 2
    assert f"{CASES}/{message}" in capsys.readouterr().err


def test_step_limit():
    """The limit is twice the gate-driving nets plus two. A chain of inverters settles in as many
    steps as it has gate-driving nets, so no chain reaches its limit, and the limit is shown on a
    ring that shortens a pulse by two steps each round. With its input inverter it has 21 nets and
    needs exactly its 44 steps. Without it, it needs 43 steps against a limit of 42."""
    chain = check(CASES / "chain6.cdl")
    assert (chain.status, chain.longest, chain.limit) == (0, 5, 12)

    at_limit = check(CASES / "shrink_at_limit.cdl")
    assert (at_limit.status, at_limit.longest, at_limit.limit) == (0, 44, 44)

    past_limit = check(CASES / "shrink_past_limit.cdl")
    assert past_limit.status == 2 and past_limit.limit == 42
    assert [finding.toggle for finding in past_limit.undecided] == ["A rise"]
    assert past_limit.undecided[0].detail.startswith("not settled after 42 steps")


# Command line

@pytest.mark.parametrize("args, status, last", [
    ("tests/cases/switch/nand2.cdl", 0, "switch NAND2: PASS"),
    ("cells/EINV_X1.cdl --three-state Y", 0, "switch EINV_X1: PASS"),
    ("cells/DETFF_X1.cdl --accept cadmux/checks/gaps.toml", 0, "switch DETFF_X1: PASS"),
    ("tests/cases/switch/fight_ab.cdl", 1, "switch FIGHT: FAIL (0 floating, 2 contention, 0 gaps)"),
    ("cells/DETFF_X1.cdl", 1, "switch DETFF_X1: FAIL (0 floating, 0 contention, 8 gaps)"),
    ("tests/cases/switch/ring3.cdl", 2, "switch RING3: FAIL (0 floating, 0 contention, 0 gaps, 1 undecided)"),
    ("tests/cases/switch/garbled.cdl", 2, "switch garbled: FAIL (input error)"),
])
def test_command_line(args, status, last):
    run = subprocess.run([sys.executable, "-m", "cadmux.checks.switch", *args.split()],
                         capture_output=True, text=True, cwd=tech.ROOT)
    assert run.returncode == status
    assert run.stdout.splitlines()[-1] == last


def test_every_accepted_gap_is_bounded_by_a_spec_row():
    with open(tech.ROOT / "signoff" / "cadmux.toml", "rb") as file:
        figures = {row["figure"] for row in tomllib.load(file)["spec"]}
    with open(tech.ROOT / "cadmux" / "checks" / "gaps.toml", "rb") as file:
        bounds = {gap["bound"] for gap in tomllib.load(file)["gap"]}
    assert bounds and bounds <= figures
