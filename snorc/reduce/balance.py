# Gramians and balanced truncation

from dataclasses import dataclass

import numpy as np
import scipy.linalg
from scipy.linalg import lapack

from snorc.reduce.statespace import ReduceError, StateSpace

DENSE_LIMIT = 1000


def gramians(system, method=None):
    """Controllability and observability gramians P and Q."""
    if method is None:
        method = "dense" if system.order <= DENSE_LIMIT else "eigenbasis"
    if method == "dense":
        P = scipy.linalg.solve_continuous_lyapunov(system.A, -system.B @ system.B.T)
        Q = scipy.linalg.solve_continuous_lyapunov(system.A.T, -system.C.T @ system.C)
    elif method == "eigenbasis":
        P, Q = gramians_eigenbasis(system)
    else:
        raise ReduceError(f"gramian method {method}: unknown, use dense or eigenbasis")
    return (P + P.T) / 2, (Q + Q.T) / 2


def gramians_eigenbasis(system):
    """Both gramians of a system with symmetric A, solved elementwise in the eigenbasis of A."""
    A = system.A
    if not np.allclose(A, A.T, rtol=0, atol=1e-12 * np.abs(A).max()):
        raise ReduceError("eigenbasis gramians need a symmetric state matrix")
    poles, vectors = scipy.linalg.eigh(A)
    inputs = vectors.T @ system.B
    outputs = system.C @ vectors
    sums = poles[:, None] + poles[None, :]
    P = -(inputs @ inputs.T) / sums
    Q = -(outputs.T @ outputs) / sums
    return vectors @ P @ vectors.T, vectors @ Q @ vectors.T


def pivoted_cholesky(matrix):
    """R with matrix = R^T R, R of numerical rank rows, from LAPACK's pivoted Cholesky (?pstrf)."""
    matrix = np.asarray(matrix, dtype=float)
    if matrix.shape == (1, 1):
        if matrix[0, 0] <= 0:
            return np.zeros((0, 1))
        return np.sqrt(matrix)
    factor, pivots, rank, info = lapack.dpstrf(matrix, tol=-1.0, lower=0)
    if info < 0:
        raise ReduceError(f"pivoted Cholesky: argument {-info} is illegal")
    upper = np.triu(factor)[:rank]
    R = np.empty_like(upper)
    R[:, pivots - 1] = upper
    return R


@dataclass
class Balancing:
    """Square-root balancing: R^T R = Q, F F^T = P, R F = U S V^T."""

    hsv: np.ndarray
    rank: int
    left: np.ndarray
    right: np.ndarray

    def tail(self, order):
        """Sum of the Hankel singular values beyond the first `order`."""
        return float(self.hsv[order:].sum())

    def bound(self, order):
        """H-infinity error bound of truncation at `order`: twice the tail."""
        return 2.0 * self.tail(order)

    def transform(self, order):
        """T_k (k x n) and its right inverse Ti_k (n x k), with T_k Ti_k = I."""
        if not 1 <= order <= self.rank:
            raise ReduceError(f"order {order}: must lie between 1 and the numerical rank {self.rank}")
        return self.left[:order], self.right[:, :order]


def balance(system, method=None):
    """Hankel singular values to the numerical rank and the kept parts of the balancing transform."""
    P, Q = gramians(system, method)
    R = pivoted_cholesky(Q)
    F = pivoted_cholesky(P).T
    if R.shape[0] == 0 or F.shape[1] == 0:
        raise ReduceError("the net is neither controllable nor observable from its port and sinks")
    U, values, Vt = scipy.linalg.svd(R @ F, full_matrices=False)
    rank = int(np.count_nonzero(values > system.order * np.finfo(float).eps * values[0]))
    scale = 1.0 / np.sqrt(values[:rank])
    left = scale[:, None] * (U[:, :rank].T @ R)
    right = (F @ Vt[:rank].T) * scale[None, :]
    return Balancing(values, rank, left, right)


def truncate(system, balancing, order):
    """Balanced truncation to `order` states."""
    T, Ti = balancing.transform(order)
    return StateSpace(T @ system.A @ Ti, T @ system.B, system.C @ Ti, system.D)
