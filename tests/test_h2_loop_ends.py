# ============================================================================
# test_h2_loop_ends.py   End followers of the loop bench against plain followers
# ============================================================================
import re
from pathlib import Path

import pytest

from segnest import corners
from segnest.spice import batch

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlists" / "amp3.spice"
BENCH   = ROOT / "benches" / "loop.sp"
TT      = corners.parse("tt")
LOW     = ("a0_lo_db", "ugf_lo_mhz", "pm_lo_deg", "gm_lo_db")


# ----------------------------------------------------------------------------
# Decks derived from the bench
# ----------------------------------------------------------------------------
def changed(text, first_word, change):
    """The deck with change applied to the one line that starts with first_word."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [first_word]]
    assert len(found) == 1, first_word
    lines[found[0]] = change(lines[found[0]])
    return "\n".join(lines) + "\n"


def one_change(pattern, replacement, line):
    line, count = re.subn(pattern, replacement, line, count=1)
    assert count == 1, pattern
    return line


def plain_low(text):
    """The lo follower as a plain follower: INP at VCM, probe at 0 V, and a 0.25 V source from FB to INN.

    The probe is set to 0 V whatever the bench gives it, so this follower has OUT at VCM - 0.25 V by its own
    source alone."""
    def through_shift(line):
        words = line.split()
        assert words[4] == "fb_lo"
        words[4] = "inn_lo"
        return " ".join(words) + "\nvshift_lo  inn_lo    fb_lo     dc 0.25"

    text = changed(text, "xlo", through_shift)
    return changed(text, "vprobe_lo", lambda line: one_change(r"\bdc\s+\S+", "dc 0", line))


def swapped_low(text):
    return changed(text, "vprobe_lo", lambda line: one_change(r"\bdc 0\.25\b", "dc -0.25", line))


def middle_only(text):
    """The deck less both end followers and every line that reads them."""
    ends = re.compile(r"\b\w+_(?:lo|hi)\b|^x(?:lo|hi)\b")
    kept = [line for line in text.splitlines() if not ends.search(line.strip().lower())]
    return "\n".join(kept) + "\n"


def job(folder, name, text, post=True):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    bench = batch.Bench(name, ("idd_ua",), *(("benches/loop_post.py", batch.LOOP.post_figures) if post else ()),
                        deck=deck)
    return batch.Job(bench, NETLIST, "amp3", TT, (batch.Candidate("current"),), folder / name)


# ----------------------------------------------------------------------------
# Runs at tt
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_ends")
    text = BENCH.read_text()
    jobs = [batch.Job(batch.LOOP, NETLIST, "amp3", TT, (batch.Candidate("current"),), folder / "bench"),
            job(folder, "plain_low", plain_low(text)),
            job(folder, "middle_only", middle_only(text), post=False)]
    results = batch.run_all(jobs, 2)
    return {name: result.figures["current"] for name, result in zip(("bench", "plain", "middle"), results)}


def test_derived_decks_differ_where_meant():
    text = BENCH.read_text()
    plain = plain_low(text).splitlines()
    assert "vshift_lo  inn_lo    fb_lo     dc 0.25" in plain
    assert [line.split()[4] for line in plain if line.startswith("xlo ")] == ["inn_lo"]
    assert [line.split()[3:5] for line in plain if line.startswith("vprobe_lo ")] == [["dc", "0"]]

    middle = middle_only(text).splitlines()
    assert not any("_lo" in line or "_hi" in line or line.startswith(("xlo", "xhi")) for line in middle)
    assert sum(line.startswith("xdut ") for line in middle) == 1


# The lo follower by the probe's DC value and the plain follower are the same circuit.
def test_low_end_matches_plain_follower(runs):
    bench, plain = runs["bench"], runs["plain"]
    assert abs(bench["pm_lo_deg"] - plain["pm_lo_deg"]) <= 1
    for name in LOW:
        assert bench[name] == pytest.approx(plain[name], rel=1e-4), name


# At tt pm_lo_deg lies within 1 deg of pm_hi_deg and of pm_deg, inside the 1 deg hold
# above. A swapped sign or follower is caught by the 1e-4 holds on a0 and UGF instead, so
# the followers must lie at least ten times that apart (at 5a8f171 the UGF of the two
# ends differ by 0.5 %).
def test_ends_are_apart_at_tt(runs):
    bench = runs["bench"]
    assert abs(bench["a0_lo_db"] - bench["a0_hi_db"]) > 0.2
    assert abs(bench["ugf_lo_mhz"] / bench["ugf_hi_mhz"] - 1) > 1e-3
    assert abs(bench["a0_lo_db"] - bench["a0_db"]) > 0.2
    assert abs(bench["ugf_lo_mhz"] / bench["ugf_mhz"] - 1) > 1e-3


def test_other_figures_unchanged_by_the_plain_follower(runs):
    bench, plain = runs["bench"], runs["plain"]
    for name in bench:
        if name not in LOW:
            assert bench[name] == pytest.approx(plain[name], rel=1e-6), name


def test_supply_current_is_the_middle_follower_alone(runs):
    assert runs["bench"]["idd_ua"] == pytest.approx(runs["middle"]["idd_ua"], rel=1e-6)
    assert 150 < runs["bench"]["idd_ua"] < 250


def test_probe_of_wrong_sign_fails(tmp_path):
    with pytest.raises(batch.BatchError, match=r"lo follower \(OUT at VCM - 0\.25 V\): OUT sits at 0\.85"):
        batch.run(job(tmp_path, "swapped_low", swapped_low(BENCH.read_text())))
