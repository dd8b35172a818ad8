# Template test cell: geometry, the kit's DRC deck, and the result reader
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from cadmux import tech, template_drc
from cadmux.template_cell import (METAL2_WIDTH, VARIANTS, layer, nm, nm2, pin_height, pin_shapes,
                                  write_variant)
from cadmux.template_drc import (MUST_SHOW, DrcError, check_variant, judge, parse_results,
                                 read_run, run_drc)

CASES = Path(__file__).parent / "cases" / "template_drc"
SITES = 8
CLEAN = ["XX", "YX_even", "YX_odd"]
PAST_LIMIT = ["rail0p28", "YX_track1"]
AS_REQUIRED = {"XX": {}, "YX_even": {}, "YX_odd": {}, "rail0p28": {"M1.b": 2},
               "YX_track1": {"M1.b": 8}}


@pytest.fixture(scope="module")
def drc_runs(tmp_path_factory):
    out = tmp_path_factory.mktemp("template")
    with ThreadPoolExecutor(max_workers=len(VARIANTS)) as pool:
        runs = {variant: pool.submit(check_variant, variant, out) for variant in VARIANTS}
    return runs


def read_variant(tmp_path, variant):
    layout = db.Layout()
    layout.read(str(write_variant(variant, tmp_path / f"template_{variant}.gds", sites=SITES)))
    return layout, layout.cell(f"template_{variant}_cell")


def boxes(layout, cell, layer_name):
    return [shape.box for shape in cell.shapes(layer(layout, layer_name)).each()]


def cell_width():
    return nm(SITES * tech.template()["site"]["width"])


def pins(layout, cell):
    return [box for box in boxes(layout, cell, "Metal1") if box.width() != cell_width()]


# Kit's DRC deck

@pytest.mark.parametrize("variant", CLEAN)
def test_clean_variant_has_no_violation(drc_runs, variant):
    assert drc_runs[variant].result() == {}


@pytest.mark.parametrize("variant", PAST_LIMIT)
def test_copy_past_limit_fails_on_m1b(drc_runs, variant):
    assert "M1.b" in drc_runs[variant].result()


def test_missing_kit_fails(tmp_path, monkeypatch):
    gds = write_variant("XX", tmp_path / "template_XX.gds")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DrcError):
        run_drc(gds, tmp_path / "run_XX")


def test_unreadable_layout_fails(tmp_path):
    gds = tmp_path / "template_XX.gds"
    gds.write_bytes(b"not a layout")
    with pytest.raises(DrcError):
        run_drc(gds, tmp_path / "run_XX")


# Result reader

def test_counts_per_rule():
    assert parse_results(CASES / "two_rules.lyrdb") == {"M1.b": 2, "M1.d": 1}
    assert parse_results(CASES / "clean.lyrdb") == {}


@pytest.mark.parametrize("name", ["missing.lyrdb", "garbled.lyrdb"])
def test_unreadable_results_fail(name):
    with pytest.raises(DrcError):
        parse_results(CASES / name)


@pytest.mark.parametrize("name, returncode, output", [
    ("clean.lyrdb", 1, "Total DRC Run time"),
    ("two_rules.lyrdb", 0, "Total DRC Run time"),
    ("two_rules.lyrdb", 2, "Total DRC Run time"),
    ("two_rules.lyrdb", 1, "Traceback"),
])
def test_run_status_must_match_results(name, returncode, output):
    with pytest.raises(DrcError):
        read_run(CASES / name, returncode, output)


def test_run_status_matching_results():
    assert read_run(CASES / "clean.lyrdb", 0, "Total DRC Run time") == {}
    assert read_run(CASES / "two_rules.lyrdb", 1, "Total DRC Run time") == {"M1.b": 2, "M1.d": 1}


# Verdict and exit status

def test_every_variant_has_a_verdict():
    assert set(MUST_SHOW) == set(VARIANTS)


@pytest.mark.parametrize("variant, counts, passes", [
    ("XX", {}, True),
    ("YX_odd", {"M1.d": 1}, False),
    ("YX_even", {"M1.b": 1}, False),
    ("rail0p28", {"M1.b": 2, "M1.d": 1}, True),
    ("YX_track1", {"M1.b": 8}, True),
    ("rail0p28", {"M1.d": 1}, False),
    ("YX_track1", {"V1.c1": 8}, False),
    ("rail0p28", {}, False),
    ("YX_track1", {}, False),
])
def test_judge(variant, counts, passes):
    assert (judge(variant, counts) is None) == passes


def fake_runs(monkeypatch, results):
    def check(variant, out):
        if isinstance(results[variant], Exception):
            raise results[variant]
        return results[variant]
    monkeypatch.setattr(template_drc, "check_variant", check)


def test_exit_ok_when_every_variant_is_as_required(tmp_path, monkeypatch):
    fake_runs(monkeypatch, AS_REQUIRED)
    assert template_drc.main(["--out", str(tmp_path)]) == 0


@pytest.mark.parametrize("variant, result", [
    ("YX_even", {"V1.c1": 1}),
    ("rail0p28", {}),
    ("YX_track1", {}),
    ("YX_track1", {"M1.d": 8}),
    ("XX", DrcError("the DRC runner stopped early")),
])
def test_exit_fails(tmp_path, monkeypatch, variant, result):
    fake_runs(monkeypatch, dict(AS_REQUIRED, **{variant: result}))
    assert template_drc.main(["--out", str(tmp_path)]) == 1


# Geometry

@pytest.mark.parametrize("variant", list(VARIANTS))
def test_via_cuts(tmp_path, variant):
    _, tracks, _ = VARIANTS[variant]
    layout, cell = read_variant(tmp_path, variant)
    cut = nm(tech.rule("V1.a"))
    vias = boxes(layout, cell, "Via1")
    assert len(vias) == SITES * len(tracks)
    assert {(via.width(), via.height()) for via in vias} == {(cut, cut)}


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_rails(tmp_path, variant):
    _, _, rail_width = VARIANTS[variant]
    layout, cell = read_variant(tmp_path, variant)
    template = tech.template()
    height = nm(template["site"]["height"])
    rail = nm(rail_width or template["rails"]["width"])
    rails = sorted((box for box in boxes(layout, cell, "Metal1") if box.width() == cell_width()),
                   key=lambda box: box.bottom)
    assert [(box.left, box.bottom, box.top) for box in rails] == [
        (0, -rail // 2, rail // 2), (0, height - rail // 2, height + rail // 2)]


@pytest.mark.parametrize("variant", [name for name in VARIANTS if VARIANTS[name][0] == "XX"])
def test_xx_pins_are_bars(tmp_path, variant):
    _, tracks, _ = VARIANTS[variant]
    layout, cell = read_variant(tmp_path, variant)
    long = tech.rule("V1.a") + 2 * tech.rule("V1.c1")
    short = nm(tech.rule("V1.a") + 2 * tech.rule("V1.c"))
    pitch = nm(tech.template()["metal1"]["pitch"])
    bars = sorted(pins(layout, cell), key=lambda box: box.bottom)
    assert {(bar.width(), bar.height()) for bar in bars} == {
        (nm((SITES - 1) * tech.template()["metal2"]["pitch"] + long), short)}
    assert [bar.center().y for bar in bars] == [pitch * track for track in tracks]
    assert all(upper.bottom - lower.top >= nm(tech.rule("M1.b"))
               for lower, upper in zip(bars, bars[1:]))


@pytest.mark.parametrize("variant", [name for name in VARIANTS if VARIANTS[name][0] == "YX"])
def test_yx_pins_are_stretched_pads(tmp_path, variant):
    _, tracks, _ = VARIANTS[variant]
    layout, cell = read_variant(tmp_path, variant)
    short = nm(tech.rule("V1.a") + 2 * tech.rule("V1.c"))
    pitch = nm(tech.template()["metal1"]["pitch"])
    pads = pins(layout, cell)
    assert len(pads) == SITES * len(tracks)
    assert {(pad.width(), pad.height()) for pad in pads} == {(short, 430)}
    assert {pad.center().y for pad in pads} == {pitch * track for track in tracks}


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_every_pin_meets_m1d(tmp_path, variant):
    layout, cell = read_variant(tmp_path, variant)
    merged = db.Region(pins(layout, cell)).merged()
    assert merged.count() == len(pins(layout, cell))
    assert all(polygon.area() >= nm2(tech.rule("M1.d")) for polygon in merged.each())


# A 0.29 um pin would meet M1.d at 0.315 um, but a centred pin's edges would then be off the grid
@pytest.mark.parametrize("width, height", [(0.21, 0.43), (0.29, 0.32)])
def test_pin_height_is_the_least_on_the_grid(width, height):
    assert pin_height(width) == height
    assert nm(height) // 2 % 5 == 0
    assert nm(width) * nm(height) >= nm2(tech.rule("M1.d"))
    assert nm(width) * (nm(height) - 10) < nm2(tech.rule("M1.d"))


def test_lone_xx_pad_is_under_m1d():
    with pytest.raises(ValueError, match="M1.d"):
        pin_shapes("XX", (3,), sites=1)


@pytest.mark.parametrize("pad, tracks", [("XY", (3,)), ("XX", (0,)), ("YX", (7,))])
def test_bad_pin_request_fails(pad, tracks):
    with pytest.raises(ValueError):
        pin_shapes(pad, tracks, SITES)


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_via_enclosures(tmp_path, variant):
    layout, cell = read_variant(tmp_path, variant)
    metal1 = pins(layout, cell)
    metal2 = boxes(layout, cell, "Metal2")
    assert {stripe.width() for stripe in metal2} == {nm(METAL2_WIDTH)}
    assert nm(METAL2_WIDTH) >= nm(tech.rule("M2.a"))

    def enclosures(via, shapes):
        outer = next(shape for shape in shapes if shape.contains(via.p1) and shape.contains(via.p2))
        return (via.left - outer.left, outer.right - via.right,
                via.bottom - outer.bottom, outer.top - via.top)

    for via in boxes(layout, cell, "Via1"):
        for shapes, side, end in [(metal1, "V1.c", "V1.c1"), (metal2, "M2.c", "M2.c1")]:
            left, right, bottom, top = enclosures(via, shapes)
            assert min(left, right, bottom, top) >= nm(tech.rule(side))
            assert min(left, right) >= nm(tech.rule(end)) or min(bottom, top) >= nm(tech.rule(end))


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_metal1_space_in_rows(tmp_path, variant):
    layout, _ = read_variant(tmp_path, variant)
    top = layout.cell(f"template_{variant}")
    metal1 = db.Region(top.begin_shapes_rec(layer(layout, "Metal1"))).merged()
    too_close = metal1.space_check(nm(tech.rule("M1.b")))
    assert too_close.is_empty() == (variant in CLEAN)


def test_rows(tmp_path):
    layout, _ = read_variant(tmp_path, "XX")
    top = layout.cell("template_XX")
    height = nm(tech.template()["site"]["height"])
    placements = sorted((inst.trans.disp.y, inst.trans.is_mirror()) for inst in top.each_inst())
    assert placements == [(0, False)] * 3 + [(2 * height, False)] * 3 + [(2 * height, True)] * 3
    metal1 = db.Region(top.begin_shapes_rec(layer(layout, "Metal1")))
    assert metal1.bbox().height() == 3 * height + nm(tech.template()["rails"]["width"])
