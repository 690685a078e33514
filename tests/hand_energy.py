import numpy as np

from plovt.deck import supply


def energy(waves, vdd, start, stop, load):
    """Supply energy over the window less the mean of its end currents over it, less C*VDD*rise of Q."""
    time, current, output = waves["time"], -waves[f"i(v{supply('XQ')})"], waves["v(q_xq)"]
    inside = (time >= start) & (time <= stop)
    drawn = vdd * np.trapezoid(current[inside], time[inside])
    leakage = (np.interp(start, time, current) + np.interp(stop, time, current)) / 2
    rise = max(0.0, np.interp(stop, time, output) - np.interp(start, time, output))
    return drawn - vdd * leakage * (stop - start) - load * vdd * rise
