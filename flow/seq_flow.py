#!/usr/bin/env python3
"""Sequencer figures from the routed OpenROAD flow."""

import argparse
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_DRC = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "drc", "sky130A_mr.drc")
CORNERS = ("slow", "fast")
FIGURES = ["endpoints", "max_slew", "max_capacitance", "max_fanout", "antenna"] + [
    f"{kind}_slack_ns_{corner}" for kind in ("setup", "hold") for corner in CORNERS]


class FlowError(Exception):
    pass


class Flow:
    def __init__(self, work):
        self.work = os.path.abspath(work)
        self.results = os.path.join(self.work, "results", "sky130hd", "snogmc_seq", "base")
        self.logs = os.path.join(self.work, "logs", "sky130hd", "snogmc_seq", "base")

    def result(self, name):
        return need(os.path.join(self.results, name))


def need(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise FlowError(f"missing or empty: {path}")
    return path


def run(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")


# Routing
def read_routing(path):
    with open(need(path)) as stream:
        try:
            metrics = json.load(stream)
        except json.JSONDecodeError as error:
            raise FlowError(f"cannot parse {path}: {error}")
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"no final DRC count in {path}")
    return count


# Timing, electrical rules and antennas
def read_figures(path):
    figures = {}
    with open(need(path)) as stream:
        for line in stream:
            match = re.fullmatch(r"(\w+) (\S+)", line.strip())
            try:
                value = float(match.group(2)) if match else math.nan
            except ValueError:
                value = math.nan
            if math.isnan(value):
                raise FlowError(f"cannot parse {line.strip()!r} in {path}")
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowError(f"{match.group(1)} is {match.group(2)}, so nothing was timed")
            figures[match.group(1)] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    if figures["endpoints"] < 1:
        raise FlowError("no timing endpoints in the routed block")
    return figures


def time_flow(flow):
    path = os.path.join(flow.work, "figures.txt")
    if os.path.exists(path):
        os.remove(path)
    environment = dict(os.environ, SEQ_RESULTS=flow.results, SEQ_FIGURES=path, PDK_ROOT=PDK_ROOT)
    run(["openroad", "-no_init", "-threads", "2", "-exit", "flow/figures.tcl"],
        os.path.join(flow.work, "figures.log"), environment)
    return read_figures(path)


# Kit DRC, front and back end
def read_drc(path):
    with open(need(path)) as stream:
        text = stream.read()
    if "</report-database>" not in text:
        raise FlowError(f"{path} is incomplete")
    items = re.findall(r"<item>(.*?)</item>", text, re.DOTALL)
    rules = []
    for item in items:
        match = re.search(r"<category>'?([^<']*)'?</category>", item)
        if not match:
            raise FlowError(f"an item without a rule in {path}")
        rules.append(match.group(1))
    return rules


def check_drc(flow):
    path = os.path.join(flow.work, "kit_drc.xml")
    if os.path.exists(path):
        os.remove(path)
    run(["klayout", "-b", "-rd", f"input={flow.result('6_final.gds')}",
         "-rd", "top_cell=snogmc_seq", "-rd", f"report={path}", "-rd", "feol=1",
         "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1", "-r", need(KIT_DRC)],
        os.path.join(flow.work, "kit_drc.log"))
    return read_drc(path)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "flow"),
                        help="the flow's work folder")
    options = parser.parse_args(arguments)
    flow = Flow(options.work)

    try:
        flow.result("6_final.odb")
        flow.result("6_final.spef")

        print("seq_flow: routing violations from the detailed router")
        routing = read_routing(os.path.join(flow.logs, "5_2_route.json"))

        print("seq_flow: timing, electrical rules and antennas at the slow and fast corners")
        figures = time_flow(flow)

        print("seq_flow: kit DRC on the final GDS")
        drc = check_drc(flow)
    except (FlowError, OSError) as error:
        print(f"seq_flow: error: {error}", file=sys.stderr)
        return 1

    for rule in sorted(set(drc)):
        print(f"seq_flow: kit DRC {rule}: {drc.count(rule)}")
    electrical = int(figures["max_slew"] + figures["max_capacitance"] + figures["max_fanout"])
    antenna = int(figures["antenna"])
    setup = {corner: figures[f"setup_slack_ns_{corner}"] for corner in CORNERS}
    hold = {corner: figures[f"hold_slack_ns_{corner}"] for corner in CORNERS}
    print(f"seq_flow: worst setup at {min(setup, key=setup.get)}, "
          f"worst hold at {min(hold, key=hold.get)}")

    # Violations: detailed-route DRC, antennas, slew, capacitance and fanout at
    # both corners, and the kit's DRC rules on the GDS
    print(f"routing_violations = {routing}")
    print(f"antenna_violations = {antenna}")
    print(f"electrical_violations = {electrical}")
    print(f"drc_violations = {len(drc)}")
    print(f"violations = {routing + antenna + electrical + len(drc)}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.3f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.3f}")
    print(f"setup_slack_ns = {min(setup.values()):.3f}")
    print(f"hold_slack_ns = {min(hold.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
