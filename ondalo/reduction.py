"""Loaded-coupler reduction: a four-port coupler closed by two terminations.

Ports are ordered I, II, III, IV. Port I is the element's port 1, port IV
its port 2, and ports II and III carry the terminations A and B. With an
ideal coupler and equal terminations this is equations (9) and (10) of the
Through-Load element paper; here the coupler keeps its own leak, loss and
mismatch, and the two terminations may differ.
"""

import numpy as np

EXTERNAL = [0, 3]
INTERNAL = [1, 2]


def coupled_line(theta, coupling_db=10 * np.log10(2)):
    """A lossless, matched backward coupled-line coupler of electrical length theta.

    The usual TEM result with Z0 the geometric mean of the mode impedances.
    At a quarter-wave (theta = pi/2) the coupled wave has the full coupling
    and the direct wave lags it by 90 degrees.
    """
    coupling = 10 ** (-coupling_db / 20)
    straight = np.sqrt(1 - coupling**2)
    denominator = straight * np.cos(theta) + 1j * np.sin(theta)
    coupled = 1j * coupling * np.sin(theta) / denominator
    direct = straight / denominator
    s = np.zeros((4, 4), complex)
    for a, b, value in ((0, 1, coupled), (0, 2, direct), (1, 3, direct), (2, 3, coupled)):
        s[a, b] = s[b, a] = value
    return s


def ideal_coupler(coupling_db=10 * np.log10(2)):
    """The coupled-line coupler at its quarter-wave frequency."""
    return coupled_line(np.pi / 2, coupling_db)


def reflection(impedance, reference=50.0):
    impedance = np.asarray(impedance, complex)
    return (impedance - reference) / (impedance + reference)


def terminate(coupler, gamma_a, gamma_b):
    """Two-port S-matrix of the coupler with port II closed by gamma_a and port III by gamma_b.

    coupler is (4, 4) or (n, 4, 4); gammas are scalars or length-n arrays.
    Returns (2, 2) or (n, 2, 2).
    """
    s = np.asarray(coupler, complex)
    single = s.ndim == 2
    s = np.atleast_3d(s) if not single else s[None, :, :]
    count = s.shape[0]
    gamma = np.zeros((count, 2, 2), complex)
    gamma[:, 0, 0] = np.broadcast_to(gamma_a, count)
    gamma[:, 1, 1] = np.broadcast_to(gamma_b, count)

    s_ee = s[:, EXTERNAL][:, :, EXTERNAL]
    s_ei = s[:, EXTERNAL][:, :, INTERNAL]
    s_ie = s[:, INTERNAL][:, :, EXTERNAL]
    s_ii = s[:, INTERNAL][:, :, INTERNAL]
    loop = np.linalg.inv(np.eye(2) - s_ii @ gamma)
    result = s_ee + s_ei @ gamma @ loop @ s_ie
    return result[0] if single else result
