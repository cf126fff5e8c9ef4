import numpy as np

SOURCE_OHMS = 100.0


def emf_half_volts(p_dbm):
    watts = 1e-3 * 10 ** (np.asarray(p_dbm, dtype=float) / 10)
    return np.sqrt(8 * SOURCE_OHMS * watts) / 2
