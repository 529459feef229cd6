import pytest

from whetgear import convergence

DECK = "* title\nr1 a 0 1k\n" + convergence.options_block() + "\n.tran 1p 1n\n.end\n"


def test_every_option_set_in_turn():
    seen = list(convergence.variants(DECK))
    assert [options for options, _ in seen] == list(convergence.OPTIONS)
    for options, text in seen:
        assert f"{convergence.OPTIONS_MARK}\n.options {options}\n.tran" in text
        assert text.count(".options") == 1
        assert text.startswith("* title\nr1 a 0 1k\n")


def test_deck_without_the_mark_fails():
    with pytest.raises(ValueError):
        list(convergence.variants("* title\n.options gshunt=1e-12\n.end\n"))


def test_failed_operating_point_is_read_from_the_log():
    assert convergence.failed_operating_point(
        "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xbias.xq1")
    assert convergence.failed_operating_point("Error: Transient op failed, timestep too small")
    assert not convergence.failed_operating_point("Note: Dynamic gmin stepping completed\nTotal analysis time = 3")
    assert not convergence.failed_operating_point("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08")


def test_a_stuck_transient_is_worth_another_option_set():
    assert convergence.failed_to_converge("doAnalyses: TRAN:  Timestep too small; time = 5.96776e-09")
    assert convergence.failed_to_converge("Error: Transient op failed, timestep too small")
    assert not convergence.failed_to_converge("Total analysis time (seconds) = 18.0")
