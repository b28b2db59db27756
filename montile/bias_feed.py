"""Bias splitter in the block benches"""

import re

# Splitter output that feeds each block, and the other output that the block's bench must load
OUTPUTS = {"chargepump": ("ibias_pump", "ibias_reg"), "regulator": ("ibias_reg", "ibias_pump")}

# Input stacks of the blocks that the splitter feeds, as (name, drain, gate, source, fins, fingers)
# with their schematic's sizes: the pump's Nbias_cascode over Nbias_sink, the regulator's N1 over N2
INPUT_STACKS = {
    "ibias_pump": (("cascode", "top", "top", "middle", 14, 4), ("sink", "middle", "top", "0", 6, 3)),
    "ibias_reg": (("cascode", "top", "top", "middle", 4, 2), ("sink", "middle", "top", "0", 4, 2)),
}

# Splitter's own input, the block's port that the bench drives with the reference's 10 uA
PORT = "ibias"
FED_NET = "ibias_split"
LOAD_NET = "ibias_other"


class BiasFeedError(ValueError):
    """A netlist that can't take the splitter"""


def device(name, drain, gate, source, fins, fingers):
    """One NMOS line with its junction areas, in the form of the project's device symbols."""
    return (f"{name} {drain} {gate} {source} vss nmos_lvt l=20n nfin={fins} nf={fingers} "
            f"asej={{{fins}*27n*34n*(floor({fingers}/2)+1)}} adej={{{fins}*27n*34n*floor(({fingers}+1)/2)}} "
            f"psej={{68n*(floor({fingers}/2)+1)+{fins}*27n*(2-{fingers}+2*floor({fingers}/2))}} "
            f"pdej={{68n*floor(({fingers}+1)/2)+{fins}*27n*({fingers}-2*floor({fingers}/2))}}")


def load_lines(output, net):
    """The input stack of the block that a splitter output feeds, hung on net."""
    if output not in INPUT_STACKS:
        raise BiasFeedError(f"no input stack for splitter output {output}")
    nodes = {"top": net, "middle": f"{net}_middle", "0": "vss"}
    return [device(f"Nload_{name}", nodes[drain], nodes[gate], nodes[source], fins, fingers)
            for name, drain, gate, source, fins, fingers in INPUT_STACKS[output]]


def rename_node(line, old, new):
    """An element line with every whole field equal to old replaced by new."""
    return " ".join(new if field == old else field for field in line.split())


def with_splitter(netlist_text, blocks=("chargepump", "regulator")):
    """The netlist with each block taking its bias current through its own bias splitter.

    The block's ibias port becomes the splitter's input, so a bench's 10 uA into that port stands
    for the tile's reference generator. The splitter's other output carries the other block's
    input stack, as in montile_core.
    """
    lines = netlist_text.splitlines()
    if sum(line.split()[:2] == [".subckt", "bias"] for line in lines) != 1:
        raise BiasFeedError("the netlist holds no single bias subcircuit")
    if any(re.search(rf"\b({FED_NET}|{LOAD_NET})\b", line) for line in lines):
        raise BiasFeedError(f"the netlist already uses {FED_NET} or {LOAD_NET}")

    for block in blocks:
        if block not in OUTPUTS:
            raise BiasFeedError(f"no splitter output for block {block}")
        starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", block]]
        if len(starts) != 1:
            raise BiasFeedError(f"the netlist holds {len(starts)} subcircuits named {block}")
        start = starts[0]
        if PORT not in lines[start].split()[2:]:
            raise BiasFeedError(f"subcircuit {block} has no {PORT} port")
        stop = next((k for k in range(start + 1, len(lines)) if lines[k].split()[:1] == [".ends"]), None)
        if stop is None:
            raise BiasFeedError(f"subcircuit {block} has no .ends")

        # Move the block's own devices from the port to the splitter's output
        body = []
        for line in lines[start + 1:stop]:
            stripped = line.strip()
            if stripped and stripped[0] not in "*.+":
                line = rename_node(line, PORT, FED_NET)
            body.append(line)

        # Splitter between the port and the block, with the other output loaded
        fed, other = OUTPUTS[block]
        outputs = {fed: FED_NET, other: LOAD_NET}
        splitter = [f"* Bias splitter feeding {block}, its {other} output loaded by that block's input stack",
                    f"xsplitter {PORT} {outputs['ibias_pump']} {outputs['ibias_reg']} vdd vss bias"]
        splitter += load_lines(other, LOAD_NET)
        lines = lines[:start + 1] + splitter + body + lines[stop:]
    return "\n".join(lines) + "\n"
