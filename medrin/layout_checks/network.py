import numpy as np

from ..cells.netlist import netlist_text


class ReportError(RuntimeError):
    pass


def extracted_text(path):
    """The text of an extracted netlist, or ReportError naming the file when it cannot be read as UTF-8 text."""
    return netlist_text(path, "extracted netlist", ReportError)


def solve(resistors, injections):
    """Node voltages with the port at 0 V and the given currents drawn out of the network at nodes."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} - {("port",)}, key=repr)
    index = {node: n for n, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        if ohm <= 0:
            raise ReportError(f"resistor {a} to {b} of {ohm} ohm")
        g = 1.0 / ohm
        for node, other in ((a, b), (b, a)):
            if node in index:
                conductance[index[node], index[node]] += g
                if other in index:
                    conductance[index[node], index[other]] -= g
    current = np.zeros(len(nodes))
    for node, amperes in injections.items():
        current[index[node]] += amperes
    return dict(zip(nodes, np.linalg.solve(conductance, current)))


def device_leads(resistors, units, tail):
    """Per device of one emitter net, the mean drop from the port to its units over its own current, with
    the tail shared equally by every unit on the net."""
    share = tail / sum(len(nodes) for nodes in units.values())
    voltages = solve(resistors, {node: share for nodes in units.values() for node in nodes})
    return {letter: float(sum(voltages[node] for node in nodes) / len(nodes) / (share * len(nodes)))
            for letter, nodes in units.items()}
