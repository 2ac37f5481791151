# DC-gain matched truncation

import numpy as np

from snorc.reduce.balance import truncate
from snorc.reduce.statespace import ReduceError, StateSpace


def reciprocal(system):
    """Realization of G(1/s): A^-1, A^-1 B, -C A^-1, D - C A^-1 B."""
    try:
        inverse = np.linalg.inv(system.A)
    except np.linalg.LinAlgError:
        raise ReduceError(f"state matrix of order {system.order} is singular, G(1/s) has no realization") from None
    return StateSpace(inverse, inverse @ system.B, -system.C @ inverse, system.D - system.C @ inverse @ system.B)


def truncate_matched(system, balancing, order):
    """Map to G(1/s), truncate with the balancing of G, map back."""
    return reciprocal(truncate(reciprocal(system), balancing, order))


def singular_perturbation(system, balancing, order):
    """Residualise the balanced states beyond `order`, a second route to the same model."""
    T, Ti = balancing.transform(balancing.rank)
    A = T @ system.A @ Ti
    B = T @ system.B
    C = system.C @ Ti
    k = order
    A22 = A[k:, k:]
    solved = np.linalg.solve(A22, np.column_stack([A[k:, :k], B[k:]])) if k < A.shape[0] else np.zeros((0, k + 1))
    return StateSpace(
        A[:k, :k] - A[:k, k:] @ solved[:, :k],
        B[:k] - A[:k, k:] @ solved[:, k:],
        C[:, :k] - C[:, k:] @ solved[:, :k],
        system.D - C[:, k:] @ solved[:, k:],
    )


def reduce_system(system, balancing, order, method="dbtr"):
    if method == "dbtr":
        return truncate_matched(system, balancing, order)
    if method == "btr":
        return truncate(system, balancing, order)
    raise ReduceError(f"method {method}: unknown, use dbtr or btr")
