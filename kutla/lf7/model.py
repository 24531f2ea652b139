import math

import numpy as np
from scipy import linalg

from kutla.lf7.structure import INPUT_NODE, NODES, SPARE, TABLE, drivers, summation


def loads(table=TABLE):
    """Output pairs on each filter node, each adding one output conductance."""
    return np.array([len(drivers(table)[node]) for node in NODES], dtype=float)


def solve(omega, taus, weights=None, gain=None, pole=None, tune=1.0, loss=None, table=TABLE, source=INPUT_NODE,
          lead=None, series=None):
    """lp and out of the filter's nodal equations at normalised frequencies omega (fc = 1).

    Differential node equations with unit gm scaled by tune, capacitors tau_k,
    an output conductance 1/gain for every output pair on a node, and an OTA
    pole at pole times fc. lead, in radians at fc, gives gm the linear phase
    exp(lead s) instead of a pole. loss, a conductance per node in unit gm,
    replaces the one that gain gives. weights maps a node to its weight into out (the table's
    unit-output counts when None). A unit current enters the node named by
    source, n1 for the filter's input. series, (mim, theta) per node, puts the
    part mim of tau_k behind a resistance whose time constant with it is theta
    (both normalised, theta = 2 pi fc R C). Returns (lp, out) as complex arrays.
    """
    (lp, _), (out, _) = _solve(omega, taus, weights, gain, pole, tune, loss, table, source, lead, series)
    return lp, out


def group_delays(omega, taus, weights=None, gain=None, pole=None, tune=1.0, loss=None, table=TABLE, lead=None,
                 series=None):
    """Normalised group delay of lp and out, -Re(H'/H) at s = j omega, from dV/ds = -A^-1 (dA/ds) V."""
    (lp, lp_slope), (out, out_slope) = _solve(omega, taus, weights, gain, pole, tune, loss, table, INPUT_NODE, lead,
                                              series)
    return -np.real(lp_slope / lp), -np.real(out_slope / out)


def check_series(taus, series):
    """(mim, theta) as two arrays of the node count, each mim within its tau; (0, 0) for none."""
    size = len(NODES)
    if series is None:
        return np.zeros(size), np.zeros(size)
    try:
        mim, theta = (np.broadcast_to(np.asarray(part, dtype=float), (size,)) for part in series)
    except (TypeError, ValueError):
        raise ValueError(f"model: series {series!r} is not (mim, theta) per node") from None
    if not (np.all(np.isfinite(mim)) and np.all(np.isfinite(theta)) and np.all(mim >= 0) and np.all(theta >= 0)):
        raise ValueError(f"model: series mim {mim.tolist()} and theta {theta.tolist()} are not finite and >= 0")
    if np.any((mim > 0) & (mim > np.asarray(taus, dtype=float))):
        raise ValueError(f"model: series mim {mim.tolist()} exceeds taus {list(taus)}")
    return mim, theta


def coupling_matrix(table=TABLE):
    """M of the nodal equations, the signed count of unit outputs onto node k from the OTAs reading node j.

    g1's loss pair lands on n1, so the filter's own loss is in M.
    """
    index = {node: k for k, node in enumerate(NODES)}
    found = np.zeros((len(NODES), len(NODES)))
    for ota in table:
        for item in ota.outputs:
            if item.node in index:
                found[index[item.node], index[ota.reads]] += item.sign
    return found


def stand_in(lead=None, pole=None, tune=1.0):
    """gm of the pole check as (k, a, b), for g(s) = k (1 + a s) / (1 + b s).

    A linear phase exp(lead s) has no finite state space, so a causal first-order gm with its
    magnitude and phase at fc stands in for it: a pole, b = tan(-lead), for a lag and a zero,
    a = tan(lead), for a lead. An OTA pole gives b = 1 / pole exactly.
    """
    if pole is not None:
        return tune, 0.0, 1 / pole
    if not lead:
        return tune, 0.0, 0.0
    if lead < 0:
        b = math.tan(-lead)
        return tune * math.hypot(1, b), 0.0, b
    a = math.tan(lead)
    return tune / math.hypot(1, a), a, 0.0


def poles(taus, loss=None, lead=None, pole=None, tune=1.0, gain=None, table=TABLE, series=None):
    """Natural frequencies of the nodal equations of solve, normalised to 2 pi fc, least damped first.

    The roots of det(diag(loss + s tau) - g(s) M) = 0, with M as solve builds it and the gm of
    stand_in, and with a series branch where series gives one. loss, per node in unit gm, is the
    conductance beyond g1's loss pair, which M holds (loads / gain when None and gain is given,
    none otherwise). They are the finite eigenvalues of E x' = A x, whose state holds the node
    voltages, the voltage across each series branch's capacitance, and one gm state per node
    read when the gm has a pole.
    """
    taus = np.asarray(taus, dtype=float)
    size = len(NODES)
    if taus.shape != (size,) or not np.all(np.isfinite(taus)) or np.any(taus <= 0):
        raise ValueError(f"model: taus {taus.tolist()} are not {size} finite positive time constants")
    if pole is not None and lead:
        raise ValueError("model: an OTA has a pole or a lead, not both")
    if pole is not None and not (math.isfinite(pole) and pole > 0):
        raise ValueError(f"model: the OTA pole {pole!r} is not a finite positive multiple of fc")
    if lead is not None and not (math.isfinite(lead) and abs(lead) < math.pi / 2):
        raise ValueError(f"model: the gm phase {lead!r} is not within +-pi/2 at fc")
    if not (math.isfinite(tune) and tune > 0):
        raise ValueError(f"model: the gm scale {tune!r} is not finite and positive")
    if loss is None:
        loss = loads(table) / gain if gain else np.zeros(size)
    loss = np.broadcast_to(np.asarray(loss, dtype=float), (size,))
    if not np.all(np.isfinite(loss)):
        raise ValueError(f"model: loss {loss.tolist()} is not finite")
    mim, theta = check_series(taus, series)

    coupling = coupling_matrix(table)
    scale, zero, lag = stand_in(lead, pole, tune)
    branches = np.flatnonzero((mim > 0) & (theta > 0))
    read = np.flatnonzero(np.any(coupling != 0, axis=0)) if lag else np.array([], dtype=int)
    inner = len(branches)
    states = size + inner + len(read)
    span = slice(size, size + inner)
    extra = slice(size + inner, states)
    lhs, rhs = np.zeros((states, states)), np.zeros((states, states))

    # NODES
    # tau_par V' + (V - U) / rho = -loss V + k M (x or V + a V'), rho = theta / mim
    plain = np.asarray(taus) - np.where((mim > 0) & (theta > 0), mim, 0.0)
    lhs[:size, :size] = np.diag(plain)
    rhs[:size, :size] = -np.diag(loss)
    conductance = mim[branches] / theta[branches]
    rhs[branches, branches] -= conductance
    rhs[branches, size + np.arange(inner)] += conductance
    if lag:
        rhs[:size, extra] = scale * coupling[:, read]
    else:
        rhs[:size, :size] += scale * coupling
        lhs[:size, :size] -= scale * zero * coupling

    # SERIES BRANCHES, mim U' = (V - U) / rho
    lhs[span, span] = np.diag(mim[branches])
    rhs[span, branches] = np.diag(conductance)
    rhs[span, span] = -np.diag(conductance)

    # GM STATES, b x' = V - x
    if lag:
        lhs[extra, extra] = lag * np.eye(len(read))
        rhs[extra, read] = np.eye(len(read))
        rhs[extra, extra] = -np.eye(len(read))

    values = linalg.eigvals(rhs, lhs)
    values = values[np.isfinite(values)]
    return np.array(sorted(values, key=lambda value: -value.real))


def least_damped(values):
    """The pole of greatest real part, with the imaginary part of a complex pair taken positive."""
    value = max(values, key=lambda value: (value.real, abs(value.imag)))
    return complex(value.real, abs(value.imag))


def _solve(omega, taus, weights, gain, pole, tune, loss, table, source=INPUT_NODE, lead=None, series=None):
    omega = np.atleast_1d(np.asarray(omega, dtype=float))
    s = 1j * omega
    mim, theta = check_series(taus, series)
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

    # A V = source, with A = diag(loss + s (tau - mim) + s mim / (1 + s theta)) - gm M
    coupling = coupling_matrix(table)
    if loss is None:
        loss = loads(table) / gain if gain else np.zeros(size)
    branch = 1 + s[:, None] * theta[None]
    admittance = loss[None] + s[:, None] * (np.asarray(taus) - mim)[None] + s[:, None] * mim[None] / branch
    admittance_slope = (np.asarray(taus) - mim)[None] + mim[None] / branch ** 2
    eye = np.eye(size)[None]
    matrix = admittance[:, :, None] * eye - gm[:, None, None] * coupling[None]
    slope = admittance_slope[:, :, None] * eye - gm_slope[:, None, None] * coupling[None]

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
