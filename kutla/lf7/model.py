import numpy as np

from kutla.lf7.structure import INPUT_NODE, NODES, SPARE, TABLE, drivers, summation


def loads(table=TABLE):
    """Output pairs on each filter node, each adding one output conductance."""
    return np.array([len(drivers(table)[node]) for node in NODES], dtype=float)


def solve(omega, taus, weights=None, gain=None, pole=None, tune=1.0, loss=None, table=TABLE, source=INPUT_NODE,
          lead=None):
    """lp and out of the filter's nodal equations at normalised frequencies omega (fc = 1).

    Differential node equations with unit gm scaled by tune, capacitors tau_k,
    an output conductance 1/gain for every output pair on a node, and an OTA
    pole at pole times fc. lead, in radians at fc, gives gm the linear phase
    exp(lead s) instead of a pole. loss, a conductance per node in unit gm,
    replaces the one that gain gives. weights maps a node to its weight into out (the table's
    unit-output counts when None). A unit current enters the node named by
    source, n1 for the filter's input. Returns (lp, out) as complex arrays.
    """
    (lp, _), (out, _) = _solve(omega, taus, weights, gain, pole, tune, loss, table, source, lead)
    return lp, out


def group_delays(omega, taus, weights=None, gain=None, pole=None, tune=1.0, loss=None, table=TABLE, lead=None):
    """Normalised group delay of lp and out, -Re(H'/H) at s = j omega, from dV/ds = -A^-1 (dA/ds) V."""
    (lp, lp_slope), (out, out_slope) = _solve(omega, taus, weights, gain, pole, tune, loss, table, INPUT_NODE, lead)
    return -np.real(lp_slope / lp), -np.real(out_slope / out)


def _solve(omega, taus, weights, gain, pole, tune, loss, table, source=INPUT_NODE, lead=None):
    omega = np.atleast_1d(np.asarray(omega, dtype=float))
    s = 1j * omega
    if pole and lead:
        raise ValueError("model: an OTA has a pole or a lead, not both")
    if lead:
        gm = tune * np.exp(lead * s)
        gm_slope = lead * gm
    elif pole:
        gm = tune / (1 + s / pole)
        gm_slope = -tune / pole / (1 + s / pole) ** 2
    else:
        gm = np.full_like(s, tune)
        gm_slope = np.zeros_like(s)
    index = {node: k for k, node in enumerate(NODES)}
    size = len(NODES)

    # A V = source, with A = diag(tau s + loss) - gm M
    coupling = np.zeros((size, size))
    for ota in table:
        for item in ota.outputs:
            if item.node in index:
                coupling[index[item.node], index[ota.reads]] += item.sign
    if loss is None:
        loss = loads(table) / gain if gain else np.zeros(size)
    matrix = (np.diag(loss)[None] + s[:, None, None] * np.diag(taus)[None]
              - gm[:, None, None] * coupling[None])
    slope = np.diag(taus)[None] - gm_slope[:, None, None] * coupling[None]

    if source not in index:
        raise ValueError(f"model: no filter node {source!r} for the source")
    current = np.zeros(size, dtype=complex)
    current[index[source]] = 1
    voltage = np.linalg.solve(matrix, np.broadcast_to(current, (len(s), size))[..., None])
    voltage_slope = -np.linalg.solve(matrix, slope @ voltage)[..., 0]
    voltage = voltage[..., 0]

    def output(weights):
        value = sum(w * gm * voltage[:, index[node]] for node, w in weights.items() if node != SPARE)
        value_slope = sum(w * (gm_slope * voltage[:, index[node]] + gm * voltage_slope[:, index[node]])
                          for node, w in weights.items() if node != SPARE)
        return value, value_slope

    weights = summation(table, "out") if weights is None else weights
    return output(summation(table, "lp")), output(weights)


def group_delay(omega, values_at):
    """Normalised group delay by a central difference of the phase, 1e-6 relative step."""
    step = 1e-6
    upper = values_at(omega * (1 + step))
    lower = values_at(omega * (1 - step))
    return -np.angle(upper / lower) / (2 * step * omega)
