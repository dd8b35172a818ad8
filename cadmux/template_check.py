"""Rebuild the row template's clearances from the rule table.

Every value in tech/template.toml that rests on a layout rule is worked out again here from
the rule values and compared within half a nanometre, so a value exactly at its limit passes.
Each violation is one line naming the rule. A missing or non-numeric template entry or rule is
an error (TemplateError), never a violation and never a pass.
"""

import argparse
import sys
from pathlib import Path

from cadmux import tech

TOLERANCE = 0.0005


class TemplateError(tech.TechError):
    pass


def _um(value):
    return f"{round(value, 4):g} um"


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


class _Inputs:
    def __init__(self, template, rules):
        self.template = template
        self.rules = rules

    def _value(self, section, key):
        table = self.template.get(section)
        if not isinstance(table, dict):
            raise TemplateError(f"template has no [{section}] table")
        if key not in table:
            raise TemplateError(f"template [{section}] has no {key}")
        return table[key]

    def number(self, section, key):
        value = self._value(section, key)
        if not _is_number(value):
            raise TemplateError(f"template [{section}] {key} = {value!r} is not a number")
        return float(value)

    def tracks(self, section, key):
        value = self._value(section, key)
        if not isinstance(value, list) or not value or not all(
                isinstance(item, int) and not isinstance(item, bool) for item in value):
            raise TemplateError(f"template [{section}] {key} = {value!r} is not a list of track numbers")
        return value

    def rule(self, name):
        if name not in self.rules:
            raise TemplateError(f"rule {name} is not in the rule table")
        value = self.rules[name]
        if not _is_number(value):
            raise TemplateError(f"rule {name} = {value!r} is not a number")
        return float(value)


class _Report:
    def __init__(self):
        self.messages = []

    def at_least(self, what, value, bound, basis):
        if value < bound - TOLERANCE:
            self.messages.append(f"{what} is {_um(value)}, under {basis} ({_um(bound)})")

    def at_most(self, what, value, bound, basis):
        if value > bound + TOLERANCE:
            self.messages.append(f"{what} is {_um(value)}, over {basis} ({_um(bound)})")

    def equal(self, what, value, expected, basis):
        if abs(value - expected) > TOLERANCE:
            self.messages.append(f"{what} is {_um(value)}, but {basis} gives {_um(expected)}")


def check_template(template: dict, rules: dict[str, float]) -> list[str]:
    """One message per violated clearance; an empty list when the template is clean."""
    given = _Inputs(template, rules)
    report = _Report()
    rule = given.rule

    # Site and tracks
    height = given.number("site", "height")
    site_width = given.number("site", "width")
    pitch = given.number("metal1", "pitch")
    track_count = given.number("metal1", "tracks")
    signal_tracks = given.tracks("metal1", "signal_tracks")
    metal2_pitch = given.number("metal2", "pitch")
    metal2_offset = given.number("metal2", "offset")
    report.equal("site height", height, track_count * pitch, "metal1 tracks x pitch")
    report.equal("site width", site_width, metal2_pitch, "the Metal2 pitch")
    report.equal("Metal2 offset", metal2_offset, metal2_pitch / 2, "half the Metal2 pitch")
    for track in signal_tracks:
        if not 0 < track < track_count:
            report.messages.append(
                f"signal track {track} is not between the rail tracks 0 and {track_count:g}")

    # Via1 pad
    cut = given.number("via_pad", "cut")
    pad_long = given.number("via_pad", "long")
    pad_short = given.number("via_pad", "short")
    report.equal("Via1 cut", cut, rule("V1.a"), "V1.a")
    report.at_least("Via1 pad short side", pad_short, rule("V1.a") + 2 * rule("V1.c"), "V1.a + 2 V1.c")
    report.at_least("Via1 pad long side", pad_long, rule("V1.a") + 2 * rule("V1.c1"), "V1.a + 2 V1.c1")
    report.at_least("Via1 pad short side", pad_short, rule("M1.a"), "M1.a")
    report.at_least("space between Via1 pads on neighbouring Metal1 tracks", pitch - pad_short,
                    rule("M1.b"), "M1.b")
    report.at_least("space between Via1 pads on neighbouring Metal2 tracks", metal2_pitch - pad_long,
                    rule("M1.b"), "M1.b")
    report.at_least("space between Via1 cuts on neighbouring Metal1 tracks", pitch - cut,
                    rule("V1.b"), "V1.b")
    report.at_least("space between Via1 cuts on neighbouring Metal2 tracks", metal2_pitch - cut,
                    rule("V1.b"), "V1.b")

    # Rails
    rail_width = given.number("rails", "width")
    rail_max = given.number("rails", "max_width")
    report.at_least("rail width", rail_width, rule("M1.a"), "M1.a")
    report.equal("rails max_width", rail_max, 2 * (pitch - pad_short / 2 - rule("M1.b")),
                 "2 x (pitch - short/2 - M1.b)")
    report.at_most("rail width", rail_width, rail_max, "rails max_width")

    def pads_clear_rails(name, tracks, pad_height):
        for track in tracks:
            y = track * pitch
            report.at_least(f"space from a {name} pad on track {track} to the VSS rail",
                            (y - pad_height / 2) - rail_width / 2, rule("M1.b"), "M1.b")
            report.at_least(f"space from a {name} pad on track {track} to the VDD rail",
                            (height - rail_width / 2) - (y + pad_height / 2), rule("M1.b"), "M1.b")

    # Via1_XX along the track, Via1_YX across it
    xx_tracks = given.tracks("via_pad", "xx_tracks")
    yx_tracks = given.tracks("via_pad", "yx_tracks")
    for track in xx_tracks + yx_tracks:
        if track not in signal_tracks:
            report.messages.append(f"via pad track {track} is not a signal track")
    pads_clear_rails("Via1", xx_tracks, pad_short)
    pads_clear_rails("Via1_YX", yx_tracks, pad_long)

    # Devices
    n_bottom = given.number("devices", "n_bottom")
    n_top = given.number("devices", "n_top")
    p_bottom = given.number("devices", "p_bottom")
    p_top = given.number("devices", "p_top")
    edge_x = given.number("devices", "edge_x")
    end_room = rule("Gat.c") + rule("Gat.b") / 2
    report.at_least("N diffusion bottom", n_bottom, end_room, "Gat.c + Gat.b/2")
    report.at_least("N diffusion bottom", n_bottom, rule("Act.b") / 2, "Act.b/2")
    report.at_least("space from the P diffusion to the top edge", height - p_top, end_room,
                    "Gat.c + Gat.b/2")
    report.at_least("space from the P diffusion to the top edge", height - p_top, rule("Act.b") / 2,
                    "Act.b/2")
    report.equal("devices n_max_width", given.number("devices", "n_max_width"), n_top - n_bottom,
                 "n_top - n_bottom")
    report.equal("devices p_max_width", given.number("devices", "p_max_width"), p_top - p_bottom,
                 "p_top - p_bottom")
    report.at_least("devices min_width", given.number("devices", "min_width"), rule("Act.a"), "Act.a")
    report.at_least("devices length", given.number("devices", "length"), rule("Gat.a"), "Gat.a")

    # Gate contacts between the diffusions
    half_cont = rule("Cnt.a") / 2
    gate_pad = half_cont + rule("Cnt.d")
    for track in given.tracks("gate_contacts", "tracks"):
        if track not in signal_tracks:
            report.messages.append(f"gate contact track {track} is not a signal track")
        y = track * pitch
        report.at_least(f"space from the N diffusion to the gate Cont on track {track}",
                        (y - half_cont) - n_top, rule("Cnt.e"), "Cnt.e")
        report.at_least(f"space from the gate Cont on track {track} to the P diffusion",
                        p_bottom - (y + half_cont), rule("Cnt.e"), "Cnt.e")
        report.at_least(f"space from the N diffusion to the GatPoly around the Cont on track {track}",
                        (y - gate_pad) - n_top, rule("Gat.d"), "Gat.d")
        report.at_least(f"space from the GatPoly around the Cont on track {track} to the P diffusion",
                        p_bottom - (y + gate_pad), rule("Gat.d"), "Gat.d")

    # NWell
    nwell_bottom = given.number("nwell", "bottom")
    overhang = given.number("nwell", "overhang")
    report.at_least("NWell enclosure of the P diffusion at the top edge", height + overhang - p_top,
                    rule("NW.c"), "NW.c")
    report.at_least("NWell enclosure of the P diffusion at a side edge", edge_x + overhang,
                    rule("NW.c"), "NW.c")
    report.at_least("space from the N diffusion to the NWell", nwell_bottom - n_top, rule("NW.d"), "NW.d")
    report.at_least("NWell enclosure of the P diffusion", p_bottom - nwell_bottom, rule("NW.c"), "NW.c")
    report.at_least("NWell height in a cell", height - nwell_bottom, rule("NW.a"), "NW.a")
    report.at_least("NWell space across a shared VSS rail", 2 * nwell_bottom, rule("NW.b"), "NW.b")

    # pSD
    psd_bottom = given.number("psd", "bottom")
    psd_top = given.number("psd", "top")
    report.equal("psd bottom", psd_bottom, nwell_bottom, "the NWell edge")
    report.equal("psd top", psd_top, height, "the top edge")
    report.at_least("pSD height in a cell", psd_top - psd_bottom, rule("pSD.a"), "pSD.a")
    report.at_least("pSD enclosure of the P diffusion", p_bottom - psd_bottom, rule("pSD.c"), "pSD.c")
    report.at_least("pSD enclosure of the PFET gate", p_bottom - psd_bottom, rule("pSD.i"), "pSD.i")
    report.at_least("space from the N diffusion to the pSD", psd_bottom - n_top, rule("pSD.d"), "pSD.d")
    report.at_least("space from the NFET gate to the pSD", psd_bottom - n_top, rule("pSD.j"), "pSD.j")

    # A cell's own pSD stops at its top edge, so a cell checked alone must enclose its P devices there.
    top_enclosure = psd_top - p_top
    report.at_least("pSD enclosure of the P diffusion at the top edge", top_enclosure, rule("pSD.c"), "pSD.c")
    report.at_least("pSD enclosure of the PFET gate at the top edge", top_enclosure, rule("pSD.i"), "pSD.i")

    # Cell side edges. A cell checked alone ends its pSD at its side edges, where its P diffusion
    # must still be enclosed, and TAP carries its substrate tie's pSD out to its side edges, next to
    # a neighbour's N diffusion.
    report.at_least("devices edge_x", edge_x, rule("Act.b") / 2, "Act.b/2")
    report.at_least("devices edge_x (P diffusion to the cell's side edge)", edge_x, rule("pSD.c"), "pSD.c")
    report.at_least("devices edge_x (N diffusion to TAP's substrate pSD)", edge_x, rule("pSD.d"), "pSD.d")
    gate_x = edge_x + rule("Act.c")
    report.at_least("PFET gate to the cell edge (edge_x + Act.c)", gate_x, rule("pSD.i"), "pSD.i")
    report.at_least("NFET gate to the cell edge (edge_x + Act.c)", gate_x, rule("pSD.j"), "pSD.j")

    # Taps
    tie_limit = min(rule("LU.a"), rule("LU.b"))
    report.equal("tap rule_distance", given.number("tap", "rule_distance"), tie_limit, "min(LU.a, LU.b)")
    report.at_most("tap max_distance", given.number("tap", "max_distance"), tie_limit, "min(LU.a, LU.b)")

    return report.messages


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rebuild the row template's clearances from the rule table.")
    parser.add_argument("--template", type=Path, default=tech.TEMPLATE_FILE)
    parser.add_argument("--rules", type=Path, default=tech.RULES_FILE)
    args = parser.parse_args(argv)

    try:
        template = tech.template(args.template)
        rules = {name: row.value for name, row in tech.rule_table(args.rules).items()}
        messages = check_template(template, rules)
    except tech.TechError as error:
        print(f"template check: {error}", file=sys.stderr)
        return 2

    for message in messages:
        print(message)
    if messages:
        print(f"template check: {len(messages)} violations in {args.template.name}")
        return 1
    print(f"template check: {args.template.name} holds every clearance against {args.rules.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
