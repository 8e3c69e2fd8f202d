"""The specification's doubly terminated 500 ohm LC ladder, solved by nodal analysis.

Data whose answer is known without the circuit: the specification gives the elements; the gain is
2*V5/VS (the termination loss restored, 0 dB passband). `scale` multiplies every frequency by scale.
"""
import numpy as np

R = 500.0
C1, L2, C2, C3, L4, C4, C5 = 481.52e-12, 83.24e-6, 76.42e-12, 622.51e-12, 60.53e-6, 221.92e-12, 383.15e-12


def gain_db(f, scale=1.0):
    f = np.asarray(f, float) / scale
    out = []
    for fi in f:
        s = 2j * np.pi * fi
        y2 = 1 / (s * L2) + s * C2
        y4 = 1 / (s * L4) + s * C4
        Y = np.array([[1 / R + s * C1 + y2, -y2, 0],
                      [-y2, y2 + s * C3 + y4, -y4],
                      [0, -y4, y4 + s * C5 + 1 / R]])
        v = np.linalg.solve(Y, np.array([1 / R, 0, 0]))  # VS = 1 through R: 1/R into node 1
        out.append(20 * np.log10(abs(2 * v[2])))
    return np.array(out)


def sweep(f_lo=1e3, f_hi=100e6, per_decade=400):
    n = int(round(np.log10(f_hi / f_lo) * per_decade)) + 1
    return np.logspace(np.log10(f_lo), np.log10(f_hi), n)
