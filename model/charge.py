"""Charge redistribution on the floating nodes of a capacitor network."""
import numpy as np


def node_steps(capacitors, floating, driven):
    """Voltage step of each floating node when the driven nodes step.

    capacitors: (node_a, node_b, farads) triples; floating: nodes that hold their charge;
    driven: {node: step in volts}. Every other node holds still.
    """
    floating = list(floating)
    index = {node: position for position, node in enumerate(floating)}
    if len(index) != len(floating):
        raise ValueError("a floating node is listed twice")
    overlap = set(index) & set(driven)
    if overlap:
        raise ValueError(f"nodes both floating and driven: {sorted(overlap)}")

    # charge on node k: sum over its capacitors of c * (dv_k - dv_other) = 0
    matrix = np.zeros((len(floating), len(floating)))
    forcing = np.zeros(len(floating))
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
            else:
                forcing[row] += value * driven.get(there, 0.0)

    empty = [node for node, row in index.items() if matrix[row, row] <= 0]
    if empty:
        raise ValueError(f"floating nodes with no capacitance: {empty}")
    return dict(zip(floating, np.linalg.solve(matrix, forcing)))
