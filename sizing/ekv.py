import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_celsius):
    return BOLTZMANN * (temp_celsius + 273.15) / CHARGE


def specific_current_square(n, kp, ut):
    return 2.0 * n * kp * ut**2


def specific_current(n, kp, ut, width, length):
    return specific_current_square(n, kp, ut) * width / length


def inversion_coefficient(drain_current, n, kp, ut, width, length):
    return drain_current / specific_current(n, kp, ut, width, length)


def gm_over_id(inversion, n, ut):
    inversion = np.asarray(inversion, dtype=float)
    return 1.0 / (n * ut) / (0.5 + np.sqrt(0.25 + inversion))


def width_for(drain_current, inversion, length, n, kp, ut):
    return drain_current * length / (inversion * specific_current_square(n, kp, ut))


def forward_current(pinch_minus_source, ut):
    # IF = ln^2(1 + exp((VP - VS) / 2UT)), overflow-safe
    return np.logaddexp(0.0, np.asarray(pinch_minus_source, dtype=float) / (2.0 * ut)) ** 2


def drain_current(gate, source, drain, n, kp, vt0, ut, width, length, early=np.inf):
    # long-channel ekv, gate, source and drain referred to bulk
    pinch = (np.asarray(gate, dtype=float) - vt0) / n
    specific = specific_current(n, kp, ut, width, length)
    current = specific * (forward_current(pinch - source, ut) - forward_current(pinch - drain, ut))
    return current * (1.0 + (np.asarray(drain, dtype=float) - source) / early)


def region(inversion):
    if inversion < 0.1:
        return "weak"
    if inversion <= 10.0:
        return "moderate"
    return "strong"
