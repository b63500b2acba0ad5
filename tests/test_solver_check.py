import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import solver_check  # noqa: E402
from runs import RunError  # noqa: E402

DECK = """title
.control
option klu
option bypass=1
tran 80p 2u 0 80p
let v = v(a)
.endc
"""


def test_reference_deck_drops_bypass_and_restores_the_step():
    ref = solver_check.reference_deck(DECK)
    assert "bypass" not in ref
    assert "tran 40p 2u 0 40p\n" in ref
    assert "option klu\n" in ref


def test_reference_deck_can_cut_the_record():
    ref = solver_check.reference_deck(DECK, "2.4u")
    assert "tran 40p 2.4u 0 40p\n" in ref


def test_a_deck_without_one_tran_line_is_refused():
    with pytest.raises(RunError, match="exactly one tran"):
        solver_check.reference_deck("title\nop\n")
    with pytest.raises(RunError, match="exactly one tran"):
        solver_check.reference_deck(DECK + "tran 40p 1u 0 40p\n")


def test_levers_names_the_step_and_bypass():
    assert solver_check.levers(DECK) == "step 80p, bypass"
    assert solver_check.levers(DECK.replace("option bypass=1\n", "")) == "step 80p"


def test_verdict_in_both_orders_and_for_missing_values():
    assert solver_check.verdict("rel", 1.0, 100.9, 100.0) == "agrees"
    assert solver_check.verdict("rel", 1.0, 100.0, 102.0) == "differs"
    assert solver_check.verdict("rel", 1.0, 102.0, 100.0) == "differs"
    assert solver_check.verdict("abs", 0.05, 0.76, 0.79) == "agrees"
    assert solver_check.verdict("abs", 0.05, 0.79, 0.70) == "differs"
    assert solver_check.verdict("abs", 0.0, 1.0, 0.0) == "differs"
    assert solver_check.verdict("abs", 0.0, 0.0, 0.0) == "agrees"
    assert solver_check.verdict("abs", 0.1, None, 1.0) == "missing"
    assert solver_check.verdict("listed", None, 374.1, 375.1) == "listed"


def test_every_compared_bench_deck_holds_one_tran_line():
    for name in solver_check.CASES:
        _, text = solver_check.deck_text(name)
        assert len(solver_check.TRAN.findall(text)) == 1, name


def test_tolerance_text_of_every_kind():
    assert solver_check.tolerance("rel", 1.0) == "1 %"
    assert solver_check.tolerance("abs", 0.05) == "0.05"
    assert solver_check.tolerance("listed", None) == "not judged"
