"""Template test cells through the kit's KLayout DRC deck.

Each variant of the template test cell is written to its own GDS and checked by the kit's own
runner in a run folder of its own. The verdict comes from the result database alone, counted per
rule: the clean variants must show no violation, and the two copies just past the template's
limits (0.28 um rails, Via1_YX on track 1) must each show M1.b.
"""

import argparse
import collections
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cadmux import tech
from cadmux.template_cell import VARIANTS, write_variant

# Rule each variant must show; None means it must be clean
MUST_SHOW = {"XX": None, "YX_even": None, "YX_odd": None,
             "rail0p28": "M1.b", "YX_track1": "M1.b"}

RUNNER = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
RUNNER_END = "Total DRC Run time"


class DrcError(Exception):
    pass


def parse_results(path):
    """Violation count per rule category in a KLayout result database."""
    path = Path(path)
    if not path.is_file():
        raise DrcError(f"result database {path} is missing")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise DrcError(f"result database {path} can't be parsed: {error}") from error
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise DrcError(f"{path} is not a KLayout result database")

    names = {category.findtext("name") for category in categories.iter("category")}
    counts = collections.Counter()
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in names:
            raise DrcError(f"{path}: item in unknown category {name!r}")
        counts[name] += 1
    return dict(counts)


def read_run(result_path, returncode, output):
    """Counts of one finished run, checked against the runner's exit status and closing line."""
    if RUNNER_END not in output:
        raise DrcError(f"the DRC runner stopped early (exit status {returncode})")
    counts = parse_results(result_path)
    if returncode not in (0, 1) or (returncode == 1) != bool(counts):
        raise DrcError(f"exit status {returncode} does not match {sum(counts.values())} violations "
                       f"in {result_path}")
    return counts


def run_drc(gds, run_dir):
    runner = tech.pdk_root() / RUNNER
    if not runner.is_file():
        raise DrcError(f"the kit's DRC runner {runner} is missing")
    if shutil.which("klayout") is None:
        raise DrcError("klayout is not on PATH")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    # Density rules need a whole chip, so they are left out. The extra rule set stays in because
    # it holds the Via1 enclosure and Metal1 area rules (V1.c1, M2.c, M2.c1, M1.d). One part only
    # (--mp 1), because in parallel mode the runner logs a crashed part and goes on without it.
    command = [sys.executable, str(runner), f"--path={gds}", f"--run_dir={run_dir}",
               f"--topcell={gds.stem}", "--no_density", "--mp=1"]
    environment = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(command, env=environment, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (run_dir / "runner.out").write_text(output)

    # The runner merges the main and extra decks' results into one database at the very end
    result_path = run_dir / f"{gds.stem}_{gds.stem}_full.lyrdb"
    return read_run(result_path, run.returncode, output)


def judge(variant, counts):
    """Problem with one variant's counts, or None when it is as it must be."""
    rule = MUST_SHOW[variant]
    if rule is None and counts:
        return "a clean variant must have no violation"
    if rule is not None and not counts:
        return f"passed, but must fail on {rule}"
    if rule is not None and rule not in counts:
        return f"fails, but not on {rule}"
    return None


def check_variant(variant, out):
    gds = write_variant(variant, out / f"template_{variant}.gds")
    return run_drc(gds, out / f"run_{variant}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--variant", nargs="+", choices=list(VARIANTS), default=list(VARIANTS))
    args = parser.parse_args(argv)
    out = args.out.resolve()

    with ThreadPoolExecutor(max_workers=len(args.variant)) as pool:
        runs = {variant: pool.submit(check_variant, variant, out) for variant in args.variant}

    failed = False
    for variant, run in runs.items():
        try:
            counts = run.result()
        except (DrcError, tech.TechError) as error:
            problem, found = str(error), "no result"
        else:
            problem = judge(variant, counts)
            found = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items()))
            found = found or "clean"
        failed |= problem is not None
        verdict = "ok" if problem is None else f"FAIL ({problem})"
        print(f"{variant:<10} {found:<30} {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
