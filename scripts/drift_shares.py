"""Ilorel drift shares by block"""

import dataclasses
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice_run  # noqa: E402
import trim_bench  # noqa: E402
import trim_search  # noqa: E402

PROJECT = trim_bench.PROJECT
TRIM_VDD = 1.2
TRIM_TEMP = 27.0

# the two worst points of the drift grid
POINTS = {"hot_low": (1.08, 85.0), "cold_high": (1.32, 0.0)}

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd", "rhigh")
BIAS_LINES = ("pb", "nb")
BIAS_CELL = "ilorel_bias"
MACRO_PREFIX = "ilorel_"

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
INSTANCE = re.compile(r"^(x\S+)\s+(.*)$", re.IGNORECASE)


class ShareError(RuntimeError):
    pass


def device(line: str):
    """(model, nodes) of a kit device instance line, or None."""
    match = INSTANCE.match(line.strip())
    if not match:
        return None
    words = match.group(2).split()
    for index, word in enumerate(words):
        if "=" in word:
            break
        if word in MOS_MODELS + RESISTOR_MODELS:
            return word, words[:index]
    return None


def group_of(cell: str, model: str, nodes: list):
    """Drift group of one device: resistors, the bias and its mirrors, or its own cell; None
    outside the macro (the clock load)."""
    if not cell.startswith(MACRO_PREFIX):
        return None
    if model in RESISTOR_MODELS:
        return "resistors"
    if cell == BIAS_CELL or (len(nodes) >= 2 and nodes[1] in BIAS_LINES):
        return "mirrors"
    return cell.removeprefix("ilorel_")


def cell_devices(netlist: str):
    """(line, group) for every line of the netlist; group is None off a macro device."""
    cell = None
    for line in netlist.splitlines():
        start = SUBCKT.match(line.strip())
        if start:
            cell = start.group(1)
        elif ENDS.match(line.strip()):
            cell = None
        found = device(line) if cell else None
        yield line, group_of(cell, *found) if found else None


def heat(netlist: str, group: str, kelvin: float) -> str:
    """The netlist with every device of one group raised by kelvin above the circuit."""
    lines = []
    heated = 0
    for line, found in cell_devices(netlist):
        if found == group:
            if "trise=" in line:
                raise ShareError(f"device already carries trise: {line.strip()}")
            line = f"{line.rstrip()} trise={kelvin:g}"
            heated += 1
        lines.append(line)
    if heated == 0:
        raise ShareError(f"no device in group {group}")
    return "\n".join(lines) + "\n"


def groups(netlist: str) -> list:
    """Every drift group that the netlist holds, in order of first appearance."""
    found = [group for _, group in cell_devices(netlist) if group]
    return list(dict.fromkeys(found))


def split_supply(top: str, instance: str) -> str:
    """The top level with one block on a supply of its own, set by the parameter vdd_group.

    The PMOS bias line pb is referred to the supply, so the block sees pb moved with its own
    supply: every mirror keeps its current, and only what the supply itself moves is left."""
    lines = []
    split = 0
    inside = False
    for line in top.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "ilorel":
            inside = True
        elif words and words[0].lower() == ".ends":
            if inside and split:
                lines.append("vgroup VDD_GROUP VSS {vdd_group}")
                lines.append("vshift pb_group pb {vdd_group - vdd}")
            inside = False
        if inside and words and words[0] == instance:
            if "VDD" not in words[1:]:
                raise ShareError(f"{instance} has no VDD connection")
            words[words.index("VDD", 1)] = "VDD_GROUP"
            words = words[:1] + [("pb_group" if word == "pb" else word) for word in words[1:]]
            line = " ".join(words)
            split += 1
        lines.append(line)
    if split != 1:
        raise ShareError(f"instance {instance} found {split} times in the top level")
    return "\n".join(lines) + "\n"


def blocks(top: str) -> list:
    """Instance names inside the ilorel subcircuit."""
    names = []
    inside = False
    for line in top.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "ilorel"
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].lower().startswith("x"):
            names.append(words[0])
    return names


def share_pct(frequency: float, trimmed: float) -> float:
    return (frequency / trimmed - 1) * 100


def run(corner: trim_bench.Corner, template: Path, top: Path, preset: Path = PROJECT / trim_bench.RUNNING_START) -> list:
    netlist_text = corner.netlist.read_text()
    top_text = top.read_text()
    base = trim_bench.PointRunner(corner, template, top, preset)
    print(f"shares: corner {corner.name}, process {corner.process}", flush=True)

    # trim as the trim bench does
    result = trim_search.search(lambda code: base.frequency(code, TRIM_VDD, TRIM_TEMP))
    code = result.code
    trimmed = base.frequency(code, TRIM_VDD, TRIM_TEMP)
    lines = [f"code = {code}", spice_run.format_figure("f_trim_mhz", trimmed / 1e6)]
    print(f"shares: trimmed to code {code}, {trimmed / 1e6:.5f} MHz", flush=True)

    for point, (vdd, temp) in POINTS.items():
        total = share_pct(base.frequency(code, vdd, temp), trimmed)
        lines.append(spice_run.format_figure(f"{point}_total_pct", total))
        added = 0.0

        # heat one group alone
        for group in groups(netlist_text):
            folder = corner.folder / f"{point}_temp_{group}"
            folder.mkdir(exist_ok=True)
            netlist = folder / "cells.spice"
            netlist.write_text(heat(netlist_text, group, temp - TRIM_TEMP))
            heated = dataclasses.replace(corner, folder=folder, netlist=netlist)
            runner = trim_bench.PointRunner(heated, template, top, preset)
            share = share_pct(runner.frequency(code, TRIM_VDD, TRIM_TEMP), trimmed)
            added += share
            lines.append(spice_run.format_figure(f"{point}_temp_{group}_pct", share))
            print(f"shares: {point}: heating {group} by {temp - TRIM_TEMP:g} K gives {share:+.3f} %", flush=True)

        # one block on the point's supply
        for instance in blocks(top_text):
            folder = corner.folder / f"{point}_supply_{instance}"
            folder.mkdir(exist_ok=True)
            split = folder / "ilorel.spice"
            split.write_text(f".param vdd_group={vdd:g}\n" + split_supply(top_text, instance))
            runner = trim_bench.PointRunner(dataclasses.replace(corner, folder=folder), template, split, preset)
            share = share_pct(runner.frequency(code, TRIM_VDD, TRIM_TEMP), trimmed)
            added += share
            lines.append(spice_run.format_figure(f"{point}_supply_{instance}_pct", share))
            print(f"shares: {point}: {instance} at {vdd:g} V gives {share:+.3f} %", flush=True)

        lines.append(spice_run.format_figure(f"{point}_sum_pct", added))
    return lines


def main(argv=None) -> int:
    return trim_bench.command("shares", "Drift shares of each block at one signoff corner", run,
                              (ShareError,), argv)


if __name__ == "__main__":
    sys.exit(main())
