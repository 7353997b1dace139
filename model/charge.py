"""Charge redistribution on the floating nodes of a capacitor network."""
import numpy as np


def step_matrix(capacitors, floating, sources):
    """Step of each floating node for a unit step of each source node, one column a source.

    capacitors: (node_a, node_b, farads) triples; floating: nodes that hold their charge;
    sources: the nodes that may step. Every other node holds still.
    """
    floating, sources = list(floating), list(sources)
    index = {node: position for position, node in enumerate(floating)}
    column = {node: position for position, node in enumerate(sources)}
    if len(index) != len(floating) or len(column) != len(sources):
        raise ValueError("a node is listed twice")
    overlap = set(index) & set(column)
    if overlap:
        raise ValueError(f"nodes both floating and driven: {sorted(overlap)}")

    # charge on node k: sum over its capacitors of c * (dv_k - dv_other) = 0
    matrix = np.zeros((len(floating), len(floating)))
    forcing = np.zeros((len(floating), len(sources)))
    for node_a, node_b, value in capacitors:
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"capacitor {node_a}-{node_b} has value {value}")
        for here, there in ((node_a, node_b), (node_b, node_a)):
            if here not in index or here == there:
                continue
            row = index[here]
            matrix[row, row] += value
            if there in index:
                matrix[row, index[there]] -= value
            elif there in column:
                forcing[row, column[there]] += value

    empty = [node for node, row in index.items() if matrix[row, row] <= 0]
    if empty:
        raise ValueError(f"floating nodes with no capacitance: {empty}")
    return np.linalg.solve(matrix, forcing)


def node_steps(capacitors, floating, driven):
    """Voltage step of each floating node when the driven nodes step ({node: volts})."""
    floating, sources = list(floating), list(driven)
    steps = step_matrix(capacitors, floating, sources) @ np.array([driven[node] for node in sources], dtype=float)
    return dict(zip(floating, steps))
