"""Loaded-coupler reduction: a four-port coupler closed by two terminations.

Ports are ordered I, II, III, IV. Port I is the element's port 1, port IV
its port 2, and ports II and III carry the terminations A and B. With an
ideal coupler and equal terminations this is equations (9) and (10) of the
Through-Load element paper; here the coupler keeps its own leak, loss and
mismatch, the two terminations may differ, and a shared return may couple them.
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


def close(coupler, load):
    """Two-port S-matrix of the coupler with ports II and III closed by one two-port load.

    coupler is (4, 4) or (n, 4, 4), and load is the load's reflection matrix at
    its ports (II, III), (2, 2) or (n, 2, 2). Returns (2, 2) or (n, 2, 2).
    """
    s = np.asarray(coupler, complex)
    single = s.ndim == 2
    s = s[None, :, :] if single else s
    load = np.broadcast_to(np.asarray(load, complex), (s.shape[0], 2, 2))

    s_ee = s[:, EXTERNAL][:, :, EXTERNAL]
    s_ei = s[:, EXTERNAL][:, :, INTERNAL]
    s_ie = s[:, INTERNAL][:, :, EXTERNAL]
    s_ii = s[:, INTERNAL][:, :, INTERNAL]
    loop = np.linalg.inv(np.eye(2) - s_ii @ load)
    result = s_ee + s_ei @ load @ loop @ s_ie
    return result[0] if single else result


def terminate(coupler, gamma_a, gamma_b):
    """Two-port S-matrix of the coupler with port II closed by gamma_a and port III by gamma_b.

    coupler is (4, 4) or (n, 4, 4); gammas are scalars or length-n arrays.
    Returns (2, 2) or (n, 2, 2).
    """
    s = np.asarray(coupler, complex)
    count = 1 if s.ndim == 2 else s.shape[0]
    load = np.zeros((count, 2, 2), complex)
    load[:, 0, 0] = np.broadcast_to(gamma_a, count)
    load[:, 1, 1] = np.broadcast_to(gamma_b, count)
    return close(s, load[0] if s.ndim == 2 else load)
