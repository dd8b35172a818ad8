"""DETFF_X1 energy bench arithmetic against ideal cells whose supply charge is known by hand.

The ideal cells in cases/energy load CLK and D with plain capacitors, draw a set leakage from their
own supply and take their bits through behavioural latches. The ideal INV_X1 switches its output to
its own rails and carries 2 fF itself, so an unloaded driver pair draws a known charge too.
"""

import re
from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "detff_energy.sp"
CASES = Path(__file__).resolve().parent / "cases" / "energy"
FIGURES = ("det_fj_per_bit", "dff_fj_per_bit", "energy_ratio", "det_wrong_bits", "dff_wrong_bits")

# Judged window
# Bits 4 to 51 over 480 ns. DETFF_X1's CLK makes 48 transitions in it and sg13g2_dfrbp_1's 96. D
# makes 12, rising 6 times (to bits 8, 11, 17, 28, 34 and 40).
VDD, BITS, WINDOW = 1.2, 48, 480e-9
DET_CLK_EDGES, DFF_CLK_EDGES, D_EDGES, D_RISES = 48, 96, 12, 6

# Tolerances
# Every edge of the ideal inverters spans several steps, so INTEG reads each charge within 0.5 %.
# At 1 % a factor of 2 or a reference left in falls far outside.
REL, WRONG_BITS = 0.01, 0.02

SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}

# Wiring on DETFF_X1's CLK and D for the hand sums, set after the deck's own estimate, which
# follows the column plan
WIRING = ".param c_clk=0.885f c_d=0.701f"


def bench(deck=None):
    """The deck with the hand sums' wiring; a later .param wins in ngspice."""
    body = (deck or DECK.read_text()).rstrip()
    if not body.endswith(".end"):
        raise ValueError("the energy deck does not close with .end")
    return body.removesuffix(".end") + WIRING + "\n.end\n"


def parameters(path):
    """Plain numbers given on the .param lines of a deck or case file, in SI units."""
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith(".param"):
            for name, number, suffix in re.findall(r"(\w+)=(\d+(?:\.\d*)?)([fpnu]?)(?=\s|$)", line):
                values[name] = float(number) * SCALE[suffix]
    return values


def hand_fj_per_bit(clk_load, d_load, leak, clk_edges):
    """C V^2 N / 2 on CLK, C V^2 at each rise of D and V I t of the leakage, per bit."""
    joules = (clk_load * clk_edges / 2 + d_load * D_RISES) * VDD**2 + VDD * leak * WINDOW
    return joules / BITS / 1e-15


def hand(case):
    """DETFF_X1's and sg13g2_dfrbp_1's energy per bit in fJ, the deck's wiring on DETFF_X1 counted."""
    cells = parameters(CASES / case)
    wiring = {name: float(value[:-1]) * 1e-15 for name, value in re.findall(r"(c_\w+)=(\S+)", WIRING)}
    det = hand_fj_per_bit(cells["det_clk_pin"] + wiring["c_clk"], cells["det_d_pin"] + wiring["c_d"],
                          cells["det_leak"], DET_CLK_EDGES)
    dff = hand_fj_per_bit(cells["dff_clk_pin"], cells["dff_d_pin"], cells["dff_leak"], DFF_CLK_EDGES)
    return det, dff


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The deck on a case file, run once per case and shared between the tests."""
    runs = {}

    def simulate(case, deck=None):
        key = (case, deck)
        if key not in runs:
            folder = tmp_path_factory.mktemp(case.removesuffix(".sp"))
            runs[key] = decks.simulate(folder, bench(deck), CASES / case)
        return runs[key]

    return simulate


def figures(code, log):
    return decks.figures(code, log, FIGURES)


def test_ideal_cells_give_their_hand_energy(run):
    """ideal.sp, in fJ over the window. DETFF_X1's CLK carries its 2 fF pin and the deck's 0.885 fF
    of wiring through 48 transitions, 2.885 fF x 1.44 V2 x 48 / 2 = 99.71. Its D carries 1 fF and
    0.701 fF, rising 6 times, 1.701 fF x 1.44 V2 x 6 = 14.70. Its own supply leaks 0.1 uA, so
    1.2 V x 0.1 uA x 480 ns = 57.60. The sum of 172.00 over 48 bits is 3.583 per bit.
    sg13g2_dfrbp_1 has 2 fF x 1.44 x 96 / 2 = 138.24 on CLK, 1 fF x 1.44 x 6 = 8.64 on D and the
    same 57.60, so 204.48 or 4.260 per bit.

    At each edge of its input one output of an unloaded pair rises with 2 fF, 2.4 fC. The 50 MHz
    pair draws 48 x 2.4 = 115.2 fC, the 100 MHz pair 230.4 fC and the D pair 12 x 2.4 = 28.8 fC.
    Left in, these would add 138.24 + 34.56 fJ to DETFF_X1's 172.00 and 276.48 + 34.56 fJ to
    sg13g2_dfrbp_1's 204.48, giving 7.18 and 10.74 per bit.
    """
    code, log = run("ideal.sp")
    values = figures(code, log)
    charge = {name: -float(value) for name, value in decks.printed(log).items() if name.startswith("q_")}

    # Unloaded pairs
    assert charge["q_ref50"] / 1e-15 == pytest.approx(2 * VDD * DET_CLK_EDGES, rel=REL)
    assert charge["q_ref100"] / 1e-15 == pytest.approx(2 * VDD * DFF_CLK_EDGES, rel=REL)
    assert charge["q_refd"] / 1e-15 == pytest.approx(2 * VDD * D_EDGES, rel=REL)

    # Parts in fJ
    parts = {
        "det_clk": VDD * (charge["q_detclk"] - charge["q_ref50"]),
        "det_d": VDD * (charge["q_detd"] - charge["q_refd"]),
        "det_own": VDD * charge["q_det"],
        "dff_clk": VDD * (charge["q_dffclk"] - charge["q_ref100"]),
        "dff_d": VDD * (charge["q_dffd"] - charge["q_refd"]),
        "dff_own": VDD * charge["q_dff"],
    }
    expected = {"det_clk": 99.71, "det_d": 14.70, "det_own": 57.60,
                "dff_clk": 138.24, "dff_d": 8.64, "dff_own": 57.60}
    for name, fj in expected.items():
        assert parts[name] / 1e-15 == pytest.approx(fj, rel=REL), name

    assert values["det_fj_per_bit"] == pytest.approx(3.583, rel=REL)
    assert values["dff_fj_per_bit"] == pytest.approx(4.260, rel=REL)
    assert (values["det_fj_per_bit"], values["dff_fj_per_bit"]) == pytest.approx(hand("ideal.sp"), rel=REL)
    assert values["det_wrong_bits"] == pytest.approx(0, abs=WRONG_BITS)
    assert values["dff_wrong_bits"] == pytest.approx(0, abs=WRONG_BITS)


@pytest.mark.parametrize("case, ratio", [
    # 3.583 / 4.260, as in the hand sum above
    ("ideal.sp", 0.8411),
    # DETFF_X1: (4 + 0.885) fF x 1.44 V2 x 24 = 168.83 fJ on CLK, (2 + 0.701) fF x 1.44 x 6 = 23.34
    # on D and 1.2 V x 0.2 uA x 480 ns = 115.20 leaking, 6.403 fJ per bit. sg13g2_dfrbp_1:
    # 1 fF x 1.44 x 48 = 69.12, 1 fF x 1.44 x 6 = 8.64 and 1.2 V x 0.05 uA x 480 ns = 28.80, 2.220.
    ("det_heavier.sp", 2.884),
])
def test_energy_ratio_follows_the_cells_in_either_order(run, case, ratio):
    """The ratio inverted (1.189 and 0.347) falls far outside."""
    values = figures(*run(case))
    det, dff = hand(case)

    assert values["det_fj_per_bit"] == pytest.approx(det, rel=REL)
    assert values["dff_fj_per_bit"] == pytest.approx(dff, rel=REL)
    assert det / dff == pytest.approx(ratio, rel=0.001)
    assert values["energy_ratio"] == pytest.approx(ratio, rel=REL)
    assert (values["energy_ratio"] > 1) == (ratio > 1)


@pytest.mark.parametrize("case, det_wrong, dff_wrong", [
    ("det_wrong_bit.sp", 1, 0),
    ("dff_wrong_bit.sp", 0, 1),
    ("first_and_last_bits.sp", 1, 1),
])
def test_wrong_bit_is_counted_once(run, case, det_wrong, dff_wrong):
    """A faulty cell reads D inverted for a while. From 81 to 89 ns it takes bit 8 (edge at 85 ns)
    as 0, and Q is wrong until the next edge at 95 ns, so over the one window at 93 ns.

    In first_and_last_bits.sp DETFF_X1 reads D inverted from 31 to 49 ns and takes bits 3 and 4
    wrong. Bit 3 only settles the cells and must not count, while bit 4 is judged in the first
    window at 53 ns. sg13g2_dfrbp_1 takes bit 51 wrong, judged in the last window at 523 ns, 2 ns
    before the run ends.
    """
    values = figures(*run(case))

    assert values["det_wrong_bits"] == pytest.approx(det_wrong, abs=WRONG_BITS)
    assert values["dff_wrong_bits"] == pytest.approx(dff_wrong, abs=WRONG_BITS)


# A failed integral leaves its figures printed as failed, and the first of them rejects the run
@pytest.mark.parametrize("old, new, reason", [
    ("integ i(VREFD)", "integ i(VREFX)", "det_fj_per_bit"),
    ("integ v(wdet)", "integ v(wdex)", "det_wrong_bits"),
    (".meas tran energy_ratio ", "* .meas tran energy_ratio ", "energy_ratio was not printed"),
    (".meas tran dff_wrong_bits ", "* .meas tran dff_wrong_bits ", "dff_wrong_bits was not printed"),
])
def test_garbled_or_missing_measure_fails(run, old, new, reason):
    deck = DECK.read_text()
    assert deck.count(old) == 1

    with pytest.raises(ValueError, match=reason):
        figures(*run("ideal.sp", deck.replace(old, new)))
