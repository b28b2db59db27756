"""Pump bench transient start tests"""

from script_module import load_script

VDD = 0.7


def pump_bench():
    return load_script("benches/pump.py", "pump_bench")


def control_lines(deck):
    """Lines between .control and .endc."""
    lines = deck.splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def test_transient_start_keeps_the_deck_gmin_choice():
    print("pump bench: the optran line skips gmin stepping only where the options do")
    pump = pump_bench()
    assert pump.transient_start(pump.DC_OPTIONS) == "optran 1 0 1 100p 1u 0"
    assert pump.transient_start("") == "optran 1 1 1 100p 1u 0"


def test_dc_decks_set_the_transient_start_before_the_first_op():
    print("pump bench: preset and code decks set optran once, ahead of their first op")
    pump = pump_bench()
    for options, expected in ((pump.DC_OPTIONS, "optran 1 0 1 100p 1u 0"), ("", "optran 1 1 1 100p 1u 0")):
        decks = (pump.preset_deck("* header", "cells.spice", VDD, options),
                 pump.code_deck("* header", "cells.spice", VDD, 0.35, options))
        for deck in decks:
            control = control_lines(deck)
            assert sum(line.startswith("optran") for line in control) == 1
            assert control.index(expected) < control.index("op")


def test_transient_start_stays_out_of_the_cycle_decks():
    print("pump bench: the transient decks keep their own start and carry no optran line")
    pump = pump_bench()
    deck = pump.transient_deck("* header", "cells.spice", VDD, 0.47, [0.0, 8e-12])
    assert "optran" not in deck
