import numpy as np

from kutla.lf7.structure import INPUT_NODE, NODES, SPARE, TABLE, drivers, summation


def loads(table=TABLE):
    """Output pairs on each filter node, each adding one output conductance."""
    return np.array([len(drivers(table)[node]) for node in NODES], dtype=float)


def solve(omega, taus, weights=None, gain=None, pole=None, tune=1.0, loss=None, table=TABLE):
    """lp and out of the filter's nodal equations at normalised frequencies omega (fc = 1).

    Differential node equations with unit gm scaled by tune, capacitors tau_k,
    an output conductance 1/gain for every output pair on a node, and an OTA
    pole at pole times fc. loss, a conductance per node in unit gm, replaces the
    one that gain gives. weights maps a node to its weight into out (the table's
    unit-output counts when None). Returns (lp, out) as complex arrays.
    """
    omega = np.atleast_1d(np.asarray(omega, dtype=float))
    s = 1j * omega
    gm = tune / (1 + s / pole) if pole else np.full_like(s, tune)
    index = {node: k for k, node in enumerate(NODES)}
    size = len(NODES)

    matrix = np.zeros((len(s), size, size), dtype=complex)
    if loss is None:
        loss = loads(table) / gain if gain else np.zeros(size)
    for k, tau in enumerate(taus):
        matrix[:, k, k] += tau * s + loss[k]
    for ota in table:
        for item in ota.outputs:
            if item.node in index:
                matrix[:, index[item.node], index[ota.reads]] -= item.sign * gm

    source = np.zeros(size, dtype=complex)
    source[index[INPUT_NODE]] = 1
    voltage = np.linalg.solve(matrix, np.broadcast_to(source, (len(s), size))[..., None])[..., 0]

    lp = sum(count * gm * voltage[:, index[node]] for node, count in summation(table, "lp").items())
    weights = summation(table, "out") if weights is None else weights
    out = sum(weight * gm * voltage[:, index[node]] for node, weight in weights.items() if node != SPARE)
    return lp, out


def group_delay(omega, values_at):
    """Normalised group delay by a central difference of the phase, 1e-6 relative step."""
    step = 1e-6
    upper = values_at(omega * (1 + step))
    lower = values_at(omega * (1 - step))
    return -np.angle(upper / lower) / (2 * step * omega)
