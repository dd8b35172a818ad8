"""Tie distance of a placed block: row pairing, exact maxima, orientations and refused input."""

import math

import klayout.db as db
import pytest

from cadmux import tech
from cadmux.build import build_cell
from cadmux.ties import (N_DEVICE, NWELL_TIE, P_DEVICE, SUBSTRATE_TIE, TieError, farthest, main,
                         measure, place, read_cell)

HEIGHT = 2.94

# Fake cells in nm, name: (width, {layer: boxes})
FAKE = {
    # NWell tie at x 0.48..0.96, y 1.90..2.60; substrate tie at x 0.48..0.96, y 0.30..1.00
    "FAKE_TAP": (1440, {
        "NWell": [(0, 1470, 1440, 2940)],
        "pSD": [(0, 150, 1440, 1160)],
        "Activ": [(480, 1900, 960, 2600), (480, 300, 960, 1000)],
    }),
    # Diffusions the full width and exactly the template's bands (N 0.27..1.04, P 1.90..2.64)
    "FAKE_DEV": (960, {
        "NWell": [(0, 1470, 960, 2940)],
        "pSD": [(0, 1470, 960, 2940)],
        "Activ": [(0, 270, 960, 1040), (0, 1900, 960, 2640)],
    }),
    "FAKE_FILL": (480, {"NWell": [(0, 1470, 480, 2940)], "pSD": [(0, 1470, 480, 2940)]}),
    # One N diffusion at x 0.10..0.50, y 0.30..0.60, off centre both ways
    "FAKE_ASYM": (1920, {
        "NWell": [(0, 1470, 1920, 2940)],
        "pSD": [(0, 1470, 1920, 2940)],
        "Activ": [(100, 300, 500, 600)],
    }),
    # Twenty sites wide with its ties at the left end
    "FAKE_LONGTAP": (9600, {
        "NWell": [(0, 1470, 9600, 2940)],
        "pSD": [(0, 150, 9600, 1160)],
        "Activ": [(480, 1900, 960, 2600), (480, 300, 960, 1000)],
    }),
    # Activ half in pSD
    "FAKE_BAD": (960, {"pSD": [(0, 0, 480, 2940)], "Activ": [(240, 300, 720, 1000)]}),
    # In the LEF, with no GDS
    "FAKE_GHOST": (480, None),
}


def lef_text():
    lines = ["VERSION 5.8 ;", "SITE CadmuxSite", "  SIZE 0.480 BY 2.940 ;", "END CadmuxSite"]
    for name, (width, _) in FAKE.items():
        lines += [f"MACRO {name}", "  ORIGIN 0 0 ;", f"  SIZE {width / 1000:.3f} BY 2.940 ;",
                  "  PIN VDD", "  END VDD", f"END {name}"]
    return "\n".join(lines + ["END LIBRARY", ""])


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ties")
    gds = folder / "gds"
    gds.mkdir()
    for name, (width, layers) in FAKE.items():
        if layers is None:
            continue
        layout = db.Layout()
        layout.dbu = tech.DBU
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*tech.LAYERS["prBoundary"])).insert(db.Box(0, 0, width, 2940))
        for layer, boxes in layers.items():
            for box in boxes:
                cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.Box(*box))
        layout.write(str(gds / f"{name}.gds"))
    lef = folder / "fake.lef"
    lef.write_text(lef_text())
    return lef, gds


def def_text(rows, components, count=None):
    """A DEF as OpenROAD writes it; rows are (y, orientation, sites), components (name, macro, x, y, orient)."""
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN block ;",
             "UNITS DISTANCE MICRONS 1000 ;", "PROPERTYDEFINITIONS", "    DESIGN flow STRING ;",
             "END PROPERTYDEFINITIONS", "DIEAREA ( 0 0 ) ( 40000 20000 ) ;"]
    for index, (y, orient, sites) in enumerate(rows):
        lines.append(f"ROW ROW_{index} CadmuxSite 0 {round(y * 1000)} {orient} DO {sites} BY 1 STEP 480 0 ;")
    lines += ["TRACKS X 240 DO 83 STEP 480 LAYER Metal2 ;", "VIAS 1 ;",
              "    - via1_2 + VIARULE Via1Array-0 + CUTSIZE 190 190 + LAYERS Metal1 Via1 Metal2",
              "      + CUTSPACING 220 220 + ENCLOSURE 10 50 50 10 ;", "END VIAS"]
    lines.append(f"COMPONENTS {len(components) if count is None else count} ;")
    for entry in components:
        if isinstance(entry, str):
            lines.append(f"    {entry}")
            continue
        name, macro, x, y, orient = entry
        status = "+ SOURCE DIST + FIXED" if "TAP" in macro else "+ PLACED"
        lines.append(f"    - {name} {macro} {status} ( {round(x * 1000)} {round(y * 1000)} ) {orient} ;")
    lines += ["END COMPONENTS", "PINS 1 ;", "    - a + NET a + DIRECTION INPUT + USE SIGNAL",
              "      + PORT", "        + LAYER Metal2 ( -100 -360 ) ( 100 360 )",
              "        + PLACED ( 20640 360 ) N ;", "END PINS", "SPECIALNETS 1 ;", "    - VDD ( * VDD ) + USE POWER",
              "      + ROUTED Metal1 260 + SHAPE FOLLOWPIN ( 0 2940 ) ( 19200 2940 ) ;", "END SPECIALNETS",
              "NETS 1 ;", "    - a ( PIN a ) + USE SIGNAL ;", "END NETS", "END DESIGN", ""]
    return "\n".join(lines)


def run(library, tmp_path, text, *options):
    lef, gds = library
    path = tmp_path / "block.def"
    path.write_text(text)
    return main([str(path), "--lef", str(lef), "--gds-dir", str(gds), *options])


def result_of(library, tmp_path, text, empty=False):
    lef, gds = library
    path = tmp_path / "block.def"
    path.write_text(text)
    return measure(path, [lef], gds, empty)


def row_of(result, name):
    return next(row for row in result.rows if row.name == name)


def test_fake_cells_classified_by_layers(library):
    _, gds = library
    tap = read_cell(gds / "FAKE_TAP.gds", "FAKE_TAP", (0.0, 0.0))
    assert tap[NWELL_TIE] == [pytest.approx((0.48, 1.90, 0.96, 2.60))]
    assert tap[SUBSTRATE_TIE] == [pytest.approx((0.48, 0.30, 0.96, 1.00))]
    assert not tap[P_DEVICE] and not tap[N_DEVICE]
    device = read_cell(gds / "FAKE_DEV.gds", "FAKE_DEV", (0.0, 0.0))
    assert device[P_DEVICE] == [pytest.approx((0.0, 1.90, 0.96, 2.64))]
    assert device[N_DEVICE] == [pytest.approx((0.0, 0.27, 0.96, 1.04))]


def test_paired_row_worked_value(library, tmp_path):
    # ROW_0 (N, y = 0) and ROW_1 (FS, y = 2.94) share the NWell at y = 2.94; ROW_2 (N, y = 5.88)
    # has its NWell at the top, 7.35 to 8.82, and shares nothing with ROW_1.
    # dev is FAKE_DEV at x = 15.36 in ROW_1 (FS): P diffusion x 15.36..16.32, y 3.24..3.98,
    # N diffusion y 4.84..5.61.
    # P: only tap0's NWell tie (0.48..0.96, 1.90..2.60) counts. The far corner (16.32, 3.98) is
    # dx = 15.36, dy = 1.38 from it, sqrt(15.36^2 + 1.38^2) = 15.4219 um.
    # decoy's NWell tie (15.84..16.32, 7.78..8.48) would give at most 4.57 um, and must not count.
    # N: decoy's substrate tie (15.84..16.32, 6.18..6.88) counts; the far corner (15.36, 4.84) is
    # dx = 0.48, dy = 1.34 from it, 1.4234 um.
    text = def_text(
        [(0, "N", 40), (HEIGHT, "FS", 40), (2 * HEIGHT, "N", 40)],
        [("tap0", "FAKE_TAP", 0, 0, "N"), ("dev", "FAKE_DEV", 15.36, HEIGHT, "FS"),
         ("decoy", "FAKE_TAP", 15.36, 2 * HEIGHT, "N")])
    result = result_of(library, tmp_path, text)
    worst = result.devices
    assert worst.distance == pytest.approx(math.hypot(15.36, 1.38), abs=0.01)
    assert (worst.instance, worst.kind) == ("dev", P_DEVICE)
    assert worst.point == pytest.approx((16.32, 3.98))
    assert row_of(result, "ROW_1").devices is worst
    assert row_of(result, "ROW_0").devices is None


def test_limit_just_inside_and_just_past(library, tmp_path, capsys):
    # One N row 39 sites (18.72 um) long, dev (FAKE_DEV) at x = 17.76 up to the row's end, the tap
    # at x = T. Both figures are at the row's right end: dx = 18.72 - (T + 0.96), dy = 0.04
    # (band top 2.64 against the tie's 2.60), so T = 0.27 gives 17.49 um and T = 0.25 gives 17.51 um.
    for tap_x, expected, status in ((0.27, 17.49, 0), (0.25, 17.51, 1)):
        text = def_text([(0, "N", 39)], [("tap", "FAKE_TAP", tap_x, 0, "N"), ("dev", "FAKE_DEV", 17.76, 0, "N")])
        result = result_of(library, tmp_path, text)
        assert result.devices.distance == pytest.approx(math.hypot(expected, 0.04), abs=0.005)
        assert result.sites.distance == pytest.approx(math.hypot(expected, 0.04), abs=0.005)
        assert run(library, tmp_path, text) == status
        lines = capsys.readouterr().out.splitlines()
        assert lines[-2] == f"largest: devices {expected:.2f} um, sites {expected:.2f} um, limit 17.50 um"
        assert lines[-1] == ("TIES PASS" if status == 0 else "TIES FAIL")


@pytest.mark.parametrize("first, second", [(9.6, 14.4), (14.4, 9.6)])
def test_larger_row_wins_in_either_order(library, tmp_path, first, second):
    # Two N rows (y = 0 and 5.88), each with its tap at x = 0 and dev at x = X ending the row;
    # each row's figure is sqrt(X^2 + 0.04^2).
    text = def_text(
        [(0, "N", round(first / 0.48) + 2), (2 * HEIGHT, "N", round(second / 0.48) + 2)],
        [("tap_a", "FAKE_TAP", 0, 0, "N"), ("dev_a", "FAKE_DEV", first, 0, "N"),
         ("tap_b", "FAKE_TAP", 0, 2 * HEIGHT, "N"), ("dev_b", "FAKE_DEV", second, 2 * HEIGHT, "N")])
    result = result_of(library, tmp_path, text)
    assert row_of(result, "ROW_0").devices.distance == pytest.approx(math.hypot(first, 0.04), abs=0.005)
    assert row_of(result, "ROW_1").devices.distance == pytest.approx(math.hypot(second, 0.04), abs=0.005)
    assert result.devices.distance == pytest.approx(math.hypot(14.4, 0.04), abs=0.005)
    assert result.devices.instance == ("dev_a" if first > second else "dev_b")
    assert result.sites.distance == pytest.approx(math.hypot(14.4, 0.04), abs=0.005)


def test_place_asymmetric_box():
    box, size, origin = (0.10, 0.30, 0.50, 0.60), (1.92, HEIGHT), (9.60, 2.94)
    assert place(box, "N", origin, size) == pytest.approx((9.70, 3.24, 10.10, 3.54))
    assert place(box, "FS", origin, size) == pytest.approx((9.70, 5.28, 10.10, 5.58))
    assert place(box, "S", origin, size) == pytest.approx((11.02, 5.28, 11.42, 5.58))
    assert place(box, "FN", origin, size) == pytest.approx((11.02, 3.24, 11.42, 3.54))


@pytest.mark.parametrize("row, orient, expected", [
    # FAKE_ASYM at x = 9.60 against tap's substrate tie (0.48..0.96, 0.30..1.00).
    # N: diffusion x 9.70..10.10, y 0.30..0.60, so dx = 9.14, dy = 0.
    (0, "N", 9.14),
    # FN: x 11.02..11.42, so dx = 10.46.
    (0, "FN", 10.46),
    # FS in ROW_1 (y = 2.94): x 9.70..10.10, y 5.28..5.58; corner (10.10, 5.58), dx = 9.14, dy = 4.58.
    (1, "FS", math.hypot(9.14, 4.58)),
    # S in ROW_1: x 11.02..11.42; corner (11.42, 5.58), dx = 10.46, dy = 4.58.
    (1, "S", math.hypot(10.46, 4.58)),
])
def test_orientations_on_asymmetric_cell(library, tmp_path, row, orient, expected):
    text = def_text([(0, "N", 40), (HEIGHT, "FS", 40)],
                    [("tap", "FAKE_TAP", 0, 0, "N"), ("asym", "FAKE_ASYM", 9.60, row * HEIGHT, orient)])
    result = result_of(library, tmp_path, text)
    assert result.devices.distance == pytest.approx(expected, abs=0.01)
    assert (result.devices.instance, result.devices.kind) == ("asym", N_DEVICE)


def test_maximum_on_a_boundary_between_ties_is_exact():
    # Point ties at x = 0 and x = 10: the farthest point of the segment y = 1 is (5, 1), sqrt(26) um,
    # where neither tie is nearest to every corner of the box.
    distance, point = farthest((0.0, 1.0, 10.0, 1.0), [(0.0, 0.0, 0.0, 0.0), (10.0, 0.0, 10.0, 0.0)])
    assert distance == pytest.approx(math.sqrt(26), abs=0.001)
    assert point == pytest.approx((5.0, 1.0), abs=0.002)


def test_empty_core_worked_value(library, tmp_path, capsys):
    # One N row of 20 sites (9.6 um) with taps at x = 0 and 8.16 and fill between. Their ties'
    # inner edges are at 0.96 and 8.64, so the middle x = 4.8 is 3.84 from both, plus dy = 0.04.
    fill = [(f"fill{index}", "FAKE_FILL", 1.44 + index * 0.48, 0, "N") for index in range(14)]
    text = def_text([(0, "N", 20)], [("tap0", "FAKE_TAP", 0, 0, "N"), ("tap1", "FAKE_TAP", 8.16, 0, "N"), *fill])
    result = result_of(library, tmp_path, text, empty=True)
    assert result.devices is None
    assert result.sites.distance == pytest.approx(math.hypot(3.84, 0.04), abs=0.01)
    assert result.sites.point[0] == pytest.approx(4.8, abs=0.01)
    assert run(library, tmp_path, text, "--empty") == 0
    assert "largest: devices none, sites 3.84 um, limit 17.50 um" in capsys.readouterr().out


@pytest.mark.parametrize("tap_x, status", [(0.27, 0), (0.25, 1)])
def test_empty_core_limit(library, tmp_path, tap_x, status):
    # One N row 18.72 um long with one tap at x = T: dx = 18.72 - (T + 0.96), 17.49 or 17.51 um.
    text = def_text([(0, "N", 39)], [("tap", "FAKE_TAP", tap_x, 0, "N")])
    assert run(library, tmp_path, text, "--empty") == status


def test_bands_are_mirrored_in_fs_rows(library, tmp_path):
    # ROW_1 (FS, y = 2.94) has no tap of its own, and its N band is at y 4.84..5.61, away from the
    # shared NWell. Against tap's substrate tie (0.48..0.96, 0.30..1.00) its corner (9.60, 5.61) is
    # dx = 8.64, dy = 4.61 away, 9.7929 um. Unmirrored bands would give sqrt(8.64^2 + 2.98^2) = 9.14 um.
    text = def_text([(0, "N", 20), (HEIGHT, "FS", 20)], [("tap", "FAKE_TAP", 0, 0, "N")])
    result = result_of(library, tmp_path, text, empty=True)
    worst = row_of(result, "ROW_1").sites
    assert worst.distance == pytest.approx(math.hypot(8.64, 4.61), abs=0.01)
    assert worst.kind == N_DEVICE and worst.point == pytest.approx((9.60, 5.61))
    assert row_of(result, "ROW_0").sites.distance == pytest.approx(math.hypot(8.64, 0.04), abs=0.01)


def test_sites_under_any_macro_with_ties_are_left_out(library, tmp_path):
    # FAKE_LONGTAP at x = 1.92 fills the row (24 sites) to 11.52 with its ties at 2.40..2.88. Only
    # sites 0 to 3 are free, and their far end x = 0 is dx = 2.40 from the ties, with dy = 0.04.
    # Its own sites out to 11.52 would give 8.64 um.
    text = def_text([(0, "N", 24)], [("tap", "FAKE_LONGTAP", 1.92, 0, "N")])
    result = result_of(library, tmp_path, text, empty=True)
    assert result.sites.distance == pytest.approx(math.hypot(2.40, 0.04), abs=0.01)


def test_core_without_devices_needs_empty(library, tmp_path, capsys):
    text = def_text([(0, "N", 20)], [("tap", "FAKE_TAP", 0, 0, "N"), ("fill", "FAKE_FILL", 1.44, 0, "N")])
    assert run(library, tmp_path, text) == 2
    assert "no device diffusion" in capsys.readouterr().err


def test_empty_with_a_device_is_refused(library, tmp_path, capsys):
    text = def_text([(0, "N", 20)], [("tap", "FAKE_TAP", 0, 0, "N"), ("dev", "FAKE_DEV", 4.8, 0, "N")])
    assert run(library, tmp_path, text, "--empty") == 2
    assert "--empty, but dev (FAKE_DEV) has device diffusion" in capsys.readouterr().err


def test_row_without_its_nwell_tie_fails(library, tmp_path, capsys):
    # The tap is in ROW_0; ROW_2 (N, y = 5.88) shares no NWell with it, so dev's P diffusion has no tie
    text = def_text([(0, "N", 20), (HEIGHT, "FS", 20), (2 * HEIGHT, "N", 20)],
                    [("tap", "FAKE_TAP", 0, 0, "N"), ("dev", "FAKE_DEV", 1.92, 2 * HEIGHT, "N")])
    assert run(library, tmp_path, text) == 1
    out = capsys.readouterr().out
    assert "ROW_2 N devices inf um (P+ of dev at 1.920 7.780, no tie counts)" in out
    assert out.splitlines()[0].startswith("rule: a P+ diffusion counts the NWell ties of its own row")


GOOD = [("tap", "FAKE_TAP", 0, 0, "N"), ("dev", "FAKE_DEV", 4.8, 0, "N")]


@pytest.mark.parametrize("components, count, words", [
    (["- tap FAKE_TAP + FIXED ( 0 0 ) N ;", "- dev FAKE_DEV + PLACED ( 4800 ) N ;"], None,
     "can't read COMPONENTS entry: - dev FAKE_DEV + PLACED ( 4800 ) N"),
    (GOOD, 3, "COMPONENTS says 3 but lists 2"),
    (["- tap FAKE_TAP + FIXED ( 0 0 ) N ;", "- dev FAKE_DEV ;"], None, "component dev (FAKE_DEV) is not placed"),
    (["- tap FAKE_TAP + FIXED ( 0 0 ) N ;", "- dev FAKE_DEV + UNPLACED ;"], None,
     "component dev (FAKE_DEV) is not placed"),
    (["- tap FAKE_TAP + FIXED ( 0 0 ) N ;", "- dev FAKE_DEV + PLACED ( 4800 0 ) E ;"], None,
     "component dev has orientation E, not N, FS, S or FN"),
    ([("tap", "FAKE_TAP", 0, 0, "N"), ("dev", "NO_SUCH", 4.8, 0, "N")], None,
     "macro NO_SUCH of dev has no SIZE in the LEF"),
    ([("tap", "FAKE_TAP", 0, 0, "N"), ("dev", "FAKE_GHOST", 4.8, 0, "N")], None, "FAKE_GHOST.gds is missing"),
    ([("tap", "FAKE_TAP", 0, 0, "N"), ("dev", "FAKE_BAD", 4.8, 0, "N")], None, "is partly inside pSD"),
    ([("tap", "FAKE_TAP", 0, 0, "N"), ("dev", "FAKE_DEV", 4.8, 0, "FS")], None,
     "dev has orientation FS in row ROW_0 (N)"),
    ([("tap", "FAKE_TAP", 0, 0, "N"), ("dev", "FAKE_DEV", 4.8, HEIGHT, "N")], None, "is on no ROW"),
])
def test_bad_components_are_input_errors(library, tmp_path, capsys, components, count, words):
    assert run(library, tmp_path, def_text([(0, "N", 20)], components, count)) == 2
    err = capsys.readouterr().err
    assert err.startswith("error: ") and words in err


@pytest.mark.parametrize("old, new, words", [
    ("ROW ROW_0 CadmuxSite 0 0 N DO 20 BY 1 STEP 480 0 ;", "ROW ROW_0 CadmuxSite 0 0 N DO 20 STEP 480 0 ;",
     "can't read ROW"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "has no UNITS DISTANCE MICRONS"),
    ("END DESIGN", "", "has no END DESIGN"),
    ("END COMPONENTS", "", "COMPONENTS has no END COMPONENTS before END DESIGN"),
    ("CadmuxSite 0 0", "OtherSite 0 0", "site OtherSite of row ROW_0 has no SIZE in the LEF"),
])
def test_garbled_def_is_an_input_error(library, tmp_path, capsys, old, new, words):
    text = def_text([(0, "N", 20)], GOOD)
    assert old in text
    assert run(library, tmp_path, text.replace(old, new)) == 2
    assert words in capsys.readouterr().err


def test_truncated_def_is_an_input_error(library, tmp_path, capsys):
    text = def_text([(0, "N", 20)], GOOD)
    assert run(library, tmp_path, text[:text.index("END COMPONENTS")]) == 2
    assert "ends inside COMPONENTS" in capsys.readouterr().err
    cut = text.index("FAKE_DEV + PLACED") + len("FAKE_DEV + PLACED")
    assert run(library, tmp_path, text[:cut]) == 2
    assert "can't read COMPONENTS entry: - dev FAKE_DEV + PLACED <end of file>" in capsys.readouterr().err


def test_missing_files_are_input_errors(library, tmp_path, capsys):
    lef, gds = library
    path = tmp_path / "block.def"
    assert main([str(path), "--lef", str(lef), "--gds-dir", str(gds)]) == 2
    assert f"{path} is missing" in capsys.readouterr().err
    path.write_text(def_text([(0, "N", 20)], GOOD))
    assert main([str(path), "--lef", str(tmp_path / "none.lef"), "--gds-dir", str(gds)]) == 2
    assert "none.lef is missing" in capsys.readouterr().err
    assert main([str(path), "--lef", str(lef), "--gds-dir", str(tmp_path / "nogds")]) == 2
    assert "nogds is missing" in capsys.readouterr().err
    with pytest.raises(TieError, match="is missing"):
        measure(tmp_path / "none.def", [lef], gds)


def test_library_cells(tmp_path):
    # TAP's NWell tie is x 0.49..0.95, y 1.71..2.60 and its substrate tie y 0.27..1.13; INV_X1's
    # P diffusion is x 0.45..1.26, y 1.90..2.64 and its N diffusion y 0.27..0.69.
    # INV_X1 at x = 9.60 ends the row: both far corners are at x = 10.86, dx = 9.91, and the P
    # corner (10.86, 2.64) is dy = 0.04 above the NWell tie, so the figure is 9.9101 um.
    for name in ("TAP", "INV_X1", "FILL1"):
        build_cell(name, tmp_path)
    tap = read_cell(tmp_path / "TAP.gds", "TAP", (0.0, 0.0))
    inverter = read_cell(tmp_path / "INV_X1.gds", "INV_X1", (0.0, 0.0))
    assert [len(tap[kind]) for kind in (P_DEVICE, N_DEVICE, NWELL_TIE, SUBSTRATE_TIE)] == [0, 0, 1, 1]
    assert [len(inverter[kind]) for kind in (P_DEVICE, N_DEVICE, NWELL_TIE, SUBSTRATE_TIE)] == [1, 1, 0, 0]
    text = def_text([(0, "N", 23)], [("tap", "TAP", 0, 0, "N"), ("fill", "FILL1", 1.44, 0, "N"),
                                     ("inv", "INV_X1", 9.60, 0, "N")])
    path = tmp_path / "block.def"
    path.write_text(text)
    result = measure(path, [tech.ROOT / "views" / "lef" / "cadmux7t.lef"], tmp_path)
    assert result.devices.distance == pytest.approx(math.hypot(9.91, 0.04), abs=0.01)
    assert result.devices.kind == P_DEVICE and result.passed
