import pytest

from leash import spice

DECK = "figures of a divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\n{}\n.endc\n.end\n"


def test_a_figure_named_error_is_not_a_failure(tmp_path):
    deck = DECK.format("let error_40ns_pct = v(b)\nprint error_40ns_pct")
    assert spice.run_printed(deck, tmp_path) == {"error_40ns_pct": 0.5}


def test_an_error_line_fails_the_run(tmp_path):
    # ngspice reports the missing vector on a line that starts with Error and goes on
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        spice.run_printed(DECK.format("let x = v(nowhere)\nprint v(b)"), tmp_path)


def test_an_unparsed_figure_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="unparsed figure"):
        spice.run_printed(DECK.format("echo error_pct = none"), tmp_path)
