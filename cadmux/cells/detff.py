"""DETFF_X1 column plan on the placer, for the width estimate of the topology study.

Every device of cells/DETFF_X1.cdl sits on one gate column, N over P where the two share a
gate net. Series devices whose middle nets are both uncontacted sit at the uncontacted gate
pitch, and neighbouring stages share a diffusion contact where both bands agree. The one place
where they cannot (between the CTP gate and the output inverter) takes an empty column, which
breaks both diffusions at Act.b. Routing is not planned, so the estimate is a floor.
"""

import argparse

import klayout.db as db

from cadmux import tech
from cadmux.cells.draw import Canvas, LayoutError, dims, nm, um
from cadmux.cells.placer import Contact, Gate, Row

# Device widths of the study's schematic, in um
WN, WP = 0.42, 0.60


def _stage(name, *columns):
    """Prefix a stage's column names, so that two stages can repeat a label."""
    named = []
    for column in columns:
        if isinstance(column, Contact):
            named.append(Contact(f"{name}_{column.name}", n=column.n, p=column.p))
        else:
            named.append(Gate(f"{name}_{column.name}", net=column.net, n=column.n, p=column.p))
    return named


def columns():
    """Left to right: lower latch, the two output stages about QB, upper latch, output inverter."""
    plan = []

    # CTN = NAND(CLK, DCN), mirrored so that its VSS and VDD contacts meet the lower input stage
    plan += _stage("ctn", Contact("c0", n="CTN", p="VDD"), Gate("g0", net="DCN"),
                   Contact("c1", n="tn", p="CTN"), Gate("g1", net="CLK"))
    # Lower input stage with the DCN keepers
    plan += _stage("lin", Contact("c0", n="VSS", p="VDD"), Gate("g0", n="CTN", p="CLK"), Gate("g1", net="D"),
                   Contact("c2", n="DCN", p="DCN"), Gate("g2", n="SCN", p="CTN"),
                   Contact("c3", n="l3", p="VDD"), Gate("g3", n="CLK"))
    # SCN = NOR(DCN, CTP), mirrored
    plan += _stage("scn", Contact("c0", n="VSS", p="SCN"), Gate("g0", net="DCN"),
                   Contact("c1", n="SCN", p="l4"), Gate("g1", net="CTP"))
    # Lower output stage, QB, upper output stage
    plan += _stage("out", Contact("c0", n="VSS", p="VDD"), Gate("g0", n="CLK", p="CTN"), Gate("g1", net="SCN"),
                   Contact("c2", n="QB", p="QB"), Gate("g2", net="SCP"), Gate("g3", n="CTP", p="CLK"))
    # SCP = NAND(DCP, CTN)
    plan += _stage("scp", Contact("c0", n="VSS", p="VDD"), Gate("g0", net="CTN"),
                   Contact("c1", n="u4", p="SCP"), Gate("g1", net="DCP"))
    # Upper input stage with the DCP keepers, mirrored
    plan += _stage("uin", Contact("c0", n="SCP", p="VDD"), Gate("g0", p="CTP"),
                   Contact("c1", n="VSS", p="u1"), Gate("g1", n="CTP", p="D"),
                   Contact("c2", n="DCP", p="DCP"), Gate("g2", n="D", p="SCP"), Gate("g3", net="CLK"))
    # CTP = NOR(CLK, DCP)
    plan += _stage("ctp", Contact("c0", n="VSS", p="VDD"), Gate("g0", net="CLK"),
                   Contact("c1", n="CTP", p="tp"), Gate("g1", net="DCP"),
                   Contact("c2", n="VSS", p="CTP"), Gate("break"))
    # Output inverter
    plan += _stage("q", Contact("c0", n="VSS", p="VDD"), Gate("g0", net="QB"), Contact("c1", n="Q", p="Q"))
    return plan


def devices(plan):
    """Each gate half as (gate net, band), for the count against the schematic."""
    halves = []
    for column in plan:
        if isinstance(column, Gate):
            halves += [(column.band_net(band), band) for band in ("n", "p") if column.band_net(band)]
    return sorted(halves)


def least_sites(plan, wn=WN, wp=WP, most=60):
    """The fewest sites in which the placer places the plan, tried upward from one."""
    d = dims()
    for sites in range(1, most + 1):
        layout = db.Layout()
        layout.dbu = tech.DBU
        canvas = Canvas(layout, layout.create_cell("DETFF_X1_plan"), d)
        row = Row(canvas, d, sites, wn=nm(wn), wp=nm(wp))
        try:
            row.place(plan, align="left")
        except LayoutError as error:
            if "columns need" in str(error):
                continue
            raise
        return sites
    raise LayoutError(f"the plan does not fit in {most} sites")


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    d = dims()
    plan = columns()
    sites = least_sites(plan)
    width = um(sites * d.site)
    print(f"columns {len(plan)}, gate halves {len(devices(plan))}")
    print(f"sites {sites}, width {width:.2f} um, area {width * um(d.height):.2f} um2")


if __name__ == "__main__":
    main()
