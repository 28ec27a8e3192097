"""Sequencer flow figures"""

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

import seq_flow  # noqa: E402

FIGURES = """endpoints 36
setup_slack_ns_slow 34.91
hold_slack_ns_slow 0.604
setup_slack_ns_fast 36.557
hold_slack_ns_fast 0.157
max_slew 0
max_capacitance 0
max_fanout 0
antenna 0
"""

DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <items>
  <item>
   <category>'m3.6'</category>
   <cell>snogmc_seq</cell>
  </item>
  <item>
   <category>'npc.2'</category>
   <cell>snogmc_seq</cell>
  </item>
 </items>
</report-database>
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


# Timing figures
def test_figures_are_read(tmp_path):
    figures = seq_flow.read_figures(write(tmp_path, "figures.txt", FIGURES))
    assert figures["hold_slack_ns_fast"] == pytest.approx(0.157)
    assert figures["endpoints"] == 36


@pytest.mark.parametrize("old, new, message", [
    ("hold_slack_ns_fast 0.157", "hold_slack_ns_fast INF ns", "cannot parse"),
    ("setup_slack_ns_slow 34.91", "setup_slack_ns_slow 1e+30", "nothing was timed"),
    ("antenna 0\n", "", "lacks antenna"),
    ("endpoints 36", "endpoints 0", "no timing endpoints"),
])
def test_bad_figures_fail(tmp_path, old, new, message):
    text = FIGURES.replace(old, new)
    assert text != FIGURES
    with pytest.raises(seq_flow.FlowError, match=message):
        seq_flow.read_figures(write(tmp_path, "figures.txt", text))


# Routing and DRC reports
def test_routing_count_is_read(tmp_path):
    text = json.dumps({"detailedroute__route__drc_errors": 3})
    assert seq_flow.read_routing(write(tmp_path, "route.json", text)) == 3


def test_routing_without_count_fails(tmp_path):
    text = json.dumps({"detailedroute__route__drc_errors__iter:0": 7})
    with pytest.raises(seq_flow.FlowError, match="no final DRC count"):
        seq_flow.read_routing(write(tmp_path, "route.json", text))


def test_drc_rules_are_counted(tmp_path):
    assert seq_flow.read_drc(write(tmp_path, "drc.xml", DRC)) == ["m3.6", "npc.2"]


def test_cut_drc_report_fails(tmp_path):
    with pytest.raises(seq_flow.FlowError, match="incomplete"):
        seq_flow.read_drc(write(tmp_path, "drc.xml", DRC[:-20]))


# Whole run
def test_missing_flow_fails(tmp_path, capsys):
    assert seq_flow.main(["--work", str(tmp_path)]) == 1
    assert "6_final.odb" in capsys.readouterr().err
