"""Bias splitter feed tests"""

import re
from pathlib import Path

import pytest

from montile import bias_feed
from montile.bias_feed import BiasFeedError

ROOT = Path(__file__).resolve().parent.parent


# Bias splitter in the benches

NETLIST = """* cells
.subckt bias ibias ibias_pump ibias_reg vdd vss
N1 ibias ibias vss vss nmos_lvt l=20n nfin=4 nf=1
.ends
.subckt regulator vctrl vreg ibias vdd vss
N1 ibias ibias bias_stack vss nmos_lvt l=20n nfin=4 nf=2
N2 bias_stack ibias vss vss nmos_lvt l=20n nfin=4 nf=2
C1 ibias vss 1f
.ends
.subckt chargepump vctrl ibias vdd vss
Nbias_cascode ibias ibias bias_mid vss nmos_lvt l=20n nfin=14 nf=4
Rnbias ibias nbias 8k
.ends
"""


def subcircuit_lines(text, name):
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    stop = next(k for k in range(start, len(lines)) if lines[k].startswith(".ends"))
    return lines[start:stop + 1]


def test_splitter_feeds_each_block():
    print("bias feed: each block's devices move to the splitter's output")
    text = bias_feed.with_splitter(NETLIST)
    regulator = subcircuit_lines(text, "regulator")
    assert regulator[0] == ".subckt regulator vctrl vreg ibias vdd vss"
    assert "xsplitter ibias ibias_other ibias_split vdd vss bias" in regulator
    assert "N1 ibias_split ibias_split bias_stack vss nmos_lvt l=20n nfin=4 nf=2" in regulator
    assert "C1 ibias_split vss 1f" in regulator
    pump = subcircuit_lines(text, "chargepump")
    assert "xsplitter ibias ibias_split ibias_other vdd vss bias" in pump
    assert "Rnbias ibias_split nbias 8k" in pump

    # Only the splitter's input stays on the port
    for lines in (regulator, pump):
        body = [line for line in lines[1:] if not line.startswith(("*", "xsplitter"))]
        assert not any(" ibias " in f" {line} " for line in body)


def test_splitter_loads_the_other_output():
    print("bias feed: the regulator's splitter carries the pump's stack, and the other way round")
    text = bias_feed.with_splitter(NETLIST)
    regulator = "\n".join(subcircuit_lines(text, "regulator"))
    pump = "\n".join(subcircuit_lines(text, "chargepump"))
    assert re.search(r"Nload_cascode ibias_other ibias_other \S+ vss nmos_lvt l=20n nfin=14 nf=4", regulator)
    assert re.search(r"Nload_sink \S+ ibias_other vss vss nmos_lvt l=20n nfin=6 nf=3", regulator)
    assert re.search(r"Nload_cascode ibias_other ibias_other \S+ vss nmos_lvt l=20n nfin=4 nf=2", pump)
    assert "asej=" in regulator and "pdej=" in pump


def test_splitter_fails_without_its_cells():
    print("bias feed: a netlist without the splitter or the block fails")
    with pytest.raises(BiasFeedError):
        bias_feed.with_splitter(NETLIST.replace(".subckt bias", ".subckt other"))
    with pytest.raises(BiasFeedError):
        bias_feed.with_splitter(NETLIST, blocks=("ring",))
    with pytest.raises(BiasFeedError):
        bias_feed.with_splitter(NETLIST.replace("vctrl vreg ibias vdd", "vctrl vreg iref vdd"))
    with pytest.raises(BiasFeedError):
        bias_feed.with_splitter(NETLIST + "Nx ibias_split 0 0 0 nmos_lvt\n")


def input_sizes(netlist_text, first, second):
    """nfin and nf of two named devices of a netlist."""
    sizes = []
    for name in (first, second):
        line = next(line for line in netlist_text.splitlines() if line.split()[:1] == [name])
        sizes.append((int(re.search(r"nfin=(\d+)", line).group(1)), int(re.search(r"nf=(\d+)", line).group(1))))
    return sizes


def test_loads_match_the_schematics():
    print("bias feed: the load stacks have the sizes of the pump's and the regulator's input devices")
    pump = (ROOT / "build" / "netlist" / "chargepump.spice").read_text()
    regulator = (ROOT / "build" / "netlist" / "regulator.spice").read_text()
    stacks = {output: [(fins, fingers) for *_, fins, fingers in stack]
              for output, stack in bias_feed.INPUT_STACKS.items()}
    assert stacks["ibias_pump"] == input_sizes(pump, "Nbias_cascode", "Nbias_sink")
    assert stacks["ibias_reg"] == input_sizes(regulator, "N1", "N2")

    # The bias bench's deck loads the splitter with the same stacks
    deck = (ROOT / "benches" / "bias.sp").read_text()
    assert input_sizes(deck, "Npump_cascode", "Npump_sink") == stacks["ibias_pump"]
    assert input_sizes(deck, "Nregulator_top", "Nregulator_bottom") == stacks["ibias_reg"]
