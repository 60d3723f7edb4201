"""Tests of the feed table's parser and writer."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import feed_table  # noqa: E402

LOG = """Circuit: feed
FEED 0.6 4.7362e-06
note: something else
FEED 1.0 4.3439e-06
FEED 1.3 4.0191e-06
FEED 1.6 3.615e-06
"""


def test_known_answer():
    points = feed_table.parse_feed(LOG)
    assert points == [(0.6, 4.7362e-06), (1.0, 4.3439e-06), (1.3, 4.0191e-06), (1.6, 3.615e-06)]


def test_missing_level_fails():
    with pytest.raises(feed_table.FeedError):
        feed_table.parse_feed(LOG.replace("FEED 1.3 4.0191e-06\n", ""))


def test_swapped_levels_fail():
    swapped = LOG.replace("FEED 1.0 4.3439e-06\nFEED 1.3 4.0191e-06", "FEED 1.3 4.0191e-06\nFEED 1.0 4.3439e-06")
    with pytest.raises(feed_table.FeedError):
        feed_table.parse_feed(swapped)


def test_garbled_value_fails():
    with pytest.raises(feed_table.FeedError):
        feed_table.parse_feed(LOG.replace("4.3439e-06", "4.34x9e-06"))


def test_current_out_of_range_fails():
    with pytest.raises(feed_table.FeedError):
        feed_table.parse_feed(LOG.replace("4.3439e-06", "-4.3439e-06"))
    with pytest.raises(feed_table.FeedError):
        feed_table.parse_feed(LOG.replace("4.3439e-06", "4.3439e-03"))


def test_table_in_microamps_and_params():
    lines = feed_table.table_lines({"tt": feed_table.parse_feed(LOG)})
    assert "* tt (27 C): 0.6 V 4.7362 uA  1.0 V 4.3439 uA  1.3 V 4.0191 uA  1.6 V 3.6150 uA" in lines
    assert ".param feed_tt_1=4.343900e-06" in lines
