# ==============================================================================
# graphs.py   stages, diffusion graphs and feedback loops of a cell
# ==============================================================================

import dataclasses
import itertools

import networkx

RAIL_NETS = {"VPWR", "VGND"}


@dataclasses.dataclass(frozen=True)
class Loop:
    """Two stages that gate each other: the devices that close the loop and the nets they hold."""
    devices: tuple
    nodes: tuple


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

def stages(fingers):
    """Channel-connected groups of fingers: joined through source and drain, never through a rail."""
    graph = networkx.Graph()
    for finger in fingers:
        graph.add_node(finger.label)
        for net in (finger.drain, finger.source):
            if net not in RAIL_NETS:
                graph.add_edge(finger.label, ("net", net))
    by_label = {finger.label: finger for finger in fingers}
    groups = []
    for component in networkx.connected_components(graph):
        members = sorted((by_label[node] for node in component if not isinstance(node, tuple)), key=lambda finger: finger.label)
        if members:
            groups.append(members)
    return sorted(groups, key=lambda group: [finger.label for finger in group])


def channel_nets(fingers):
    """The signal nets at the sources and drains of the fingers."""
    return {net for finger in fingers for net in (finger.drain, finger.source)} - RAIL_NETS


# ------------------------------------------------------------------------------
# Diffusion graphs
# ------------------------------------------------------------------------------

def diffusion_graph(fingers, kind):
    """The fingers of one kind as a MultiGraph: nets are vertices, fingers are edges labelled with their gate."""
    graph = networkx.MultiGraph()
    for finger in sorted(fingers, key=lambda finger: finger.label):
        if finger.kind == kind:
            graph.add_edge(finger.source, finger.drain, key=finger.label, gate=finger.gate)
    return graph


def trails_needed(graph):
    """The fewest trails that cover every edge, and the vertices that have an edge.

    A component with 2k odd vertices needs k trails, and one with none needs one.
    """
    total = 0
    for component in networkx.connected_components(graph):
        odd = sum(1 for node in component if graph.degree(node) % 2)
        total += max(1, odd // 2)
    return total, frozenset(graph.nodes)


# ------------------------------------------------------------------------------
# Feedback loops
# ------------------------------------------------------------------------------

def feedback_loops(fingers):
    """Each pair of stages whose fingers are gated by the other stage's channel nets."""
    groups = stages(fingers)
    nets = [channel_nets(group) for group in groups]
    loops = []
    for first, second in itertools.combinations(range(len(groups)), 2):
        forward = [finger for finger in groups[second] if finger.gate in nets[first]]
        backward = [finger for finger in groups[first] if finger.gate in nets[second]]
        if forward and backward:
            closing = forward + backward
            loops.append(Loop(tuple(sorted({finger.device for finger in closing})),
                              tuple(sorted({finger.gate for finger in closing}))))
    return loops


def storage_nodes(netlist, fingers):
    """Nets named by *.storage and nets held in a feedback loop."""
    held = {node for loop in feedback_loops(fingers) for node in loop.nodes}
    return (set(netlist.storage) | held) - RAIL_NETS


def output_nodes(netlist, fingers):
    """Ports that a finger drives."""
    return channel_nets(fingers) & set(netlist.ports)
