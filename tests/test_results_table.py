import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

import results_table  # noqa: E402
from results_table import range_text, result_text  # noqa: E402


def test_range_of_several_values():
    item = {"text": "0.254935 % (at most 2) at ss_cold; 3 values from 0.25494 to 0.93375"}
    assert range_text(item) == "0.25494 to 0.93375 over 3"
    assert result_text(item) == ("0.254935 %", "ss_cold")


def test_range_keeps_the_order_signoff_gives():
    item = {"text": "-8.62 mV (at least -10, at most 10) at ff_hot; 3 values from -8.6239 to 8.5199"}
    assert range_text(item) == "-8.6239 to 8.5199 over 3"


def test_no_range_for_one_value_or_no_item():
    assert range_text({"text": "92.9147 deg (at least 55) at ss_cold"}) == ""
    assert range_text(None) == ""
    assert range_text({"text": "there is no [[bench]] named model"}) == ""


def test_range_of_a_missed_row_names_the_values_outside():
    item = {"text": "-33.7272 dB (at most -50) at ff_hot temp=70 vdd=1.62; 12 values from -74.222 to -33.727, 4 outside"}
    assert range_text(item) == "-74.222 to -33.727 over 12, 4 outside"


def test_garbled_range_gives_nothing():
    assert range_text({"text": "1 dB (at most 2) at tt; 3 values from 1 and 2"}) == ""


def test_each_row_names_where_its_figure_comes_from():
    assert results_table.source_text({"figure": "decimator.failures"}, "pass") == "RTL in Icarus"
    assert results_table.source_text({"figure": "flow.hold_slack_ns"}, "pass") == "routed decimator, stock flow"
    assert results_table.source_text({"figure": "model.sndr_db"}, "pass") == "model, from the schematic modulator"
    assert results_table.source_text({"figure": "model_agreement.density_error_pct"}, "pass") == "model against the schematic modulator"
    assert results_table.source_text({"figure": "model_fidelity.inband_ratio"}, "pass") == "model against the schematic modulator"
    assert results_table.source_text({"figure": "modulator_density.error_pct"}, "pass") == "schematic"
    assert results_table.source_text({"figure": "frontend_gain.gain_db"}, "pass").startswith("extracted front end")


def test_stretch_rows_are_read_from_the_notes():
    notes = ["chain_typical: the specification asks for one row",
             "stretch row sndr_stretch, met on the schematic: 67.58 dB (at least 66) at ff_hot; 3 values from 67.58 to 68",
             "stretch row other, missed on the schematic: 60.1 dB (at least 66) at tt"]
    items = results_table.stretch_items(notes)
    assert set(items) == {"sndr_stretch", "other"}
    assert items["sndr_stretch"]["status"] == "met" and items["other"]["status"] == "missed"
    assert results_table.result_text(items["sndr_stretch"]) == ("67.58 dB", "ff_hot")
    assert results_table.range_text(items["sndr_stretch"]) == "67.58 to 68 over 3"
    assert results_table.stretch_items(["stretch row garbled"]) == {}
