"""Andronov-Hopf sizing and first-order averaging"""

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

PHASES = 512


class AlreadyUnstable(ValueError):
    """The equilibrium is unstable at the low end of the parameter range."""


def phases(count=PHASES):
    """Midpoint phases of one period."""
    return (np.arange(count) + 0.5) * 2 * np.pi / count


def fundamental(samples):
    """Cosine coefficient of samples taken at phases(len(samples))."""
    samples = np.asarray(samples, dtype=float)
    return 2.0 * np.mean(samples * np.cos(phases(len(samples))))


def describing_conductance(current, amplitude, count=PHASES):
    """Fundamental of current(A cos t) over A."""
    return fundamental(current(amplitude * np.cos(phases(count)))) / amplitude


def effective_capacitance(charge, amplitude, count=PHASES):
    """Large-signal capacitance: fundamental of charge(A cos t) over A."""
    return fundamental(charge(amplitude * np.cos(phases(count)))) / amplitude


def series_pair_capacitance(half_charge, amplitude, count=PHASES):
    """Differential large-signal capacitance of two halves driven by +v/2 and -v/2.

    This is equation 14 of "Bifurcation Analysis of an LC Tank VCO Including the
    Variable Capacitance", Section 3, taken as the describing function of the charge
    rather than of the instantaneous capacitance. The common node of the halves is held by vtune, so each half
    carries its own charge and the pair's differential charge is their half-difference.
    half_charge takes the node swing of one half over a whole period and returns
    the charge that flows into that half, so it can hold its own bias constraints.
    """
    swing = 0.5 * amplitude * np.cos(phases(count))
    differential = 0.5 * (half_charge(swing) - half_charge(-swing))
    return fundamental(differential) / amplitude


def small_signal_conductance(current, step=1e-3):
    """Slope of current(v) at the equilibrium v = 0."""
    return (current(np.array([step]))[0] - current(np.array([-step]))[0]) / (2 * step)


def cubic_coefficient(current, step=0.02):
    """Third-order Taylor coefficient of current(v) at v = 0."""
    points = np.array([-2 * step, -step, step, 2 * step])
    values = current(points)
    return (values[3] - 2 * values[2] + 2 * values[1] - values[0]) / (12 * step ** 3)


def state_derivative(current, resistance, capacitance, inductance):
    """Right-hand side of the tank equations in (v, iL).

    C(v) dv/dt = i(v) - v/R - iL and L diL/dt = v, the second-order system of
    "Bifurcation Analysis of an LC Tank VCO Including the Variable Capacitance",
    Section 5, with i(v) the current that the pair delivers into the tank and C(v)
    a constant or a callable.
    """
    def derivative(time, state):
        voltage, inductor = state
        value = capacitance(voltage) if callable(capacitance) else capacitance
        delivered = current(np.array([voltage]))[0]
        return [(delivered - voltage / resistance - inductor) / value, voltage / inductance]
    return derivative


def jacobian(conductance, resistance, capacitance, inductance):
    """Linearised state matrix at the equilibrium."""
    return np.array([[(conductance - 1.0 / resistance) / capacitance, -1.0 / capacitance],
                     [1.0 / inductance, 0.0]])


def leading_eigenvalue(conductance, resistance, capacitance, inductance):
    values = np.linalg.eigvals(jacobian(conductance, resistance, capacitance, inductance))
    return values[np.argmax(values.real)]


def hopf_point(tank, low, high, steps=60):
    """Smallest parameter in [low, high] at which the equilibrium loses stability.

    The Andronov-Hopf condition of Section 6: a complex eigenvalue pair of the
    linearised system crosses the imaginary axis. tank(p) returns (current,
    resistance, capacitance, inductance) for the parameter p. Returns the parameter
    and the angular frequency of the eigenvalue pair there.
    """
    def real_part(parameter):
        current, resistance, capacitance, inductance = tank(parameter)
        conductance = small_signal_conductance(current)
        return leading_eigenvalue(conductance, resistance, capacitance, inductance).real

    # Scan for the first crossing into the right half-plane
    grid = np.geomspace(low, high, steps)
    values = [real_part(grid[0])]
    if values[0] >= 0.0:
        raise AlreadyUnstable(f"equilibrium already unstable at {low:g}")
    for index in range(1, steps):
        values.append(real_part(grid[index]))
        if values[-1] > 0.0:
            break
    else:
        raise ValueError(f"equilibrium stays stable up to {high:g}")
    parameter = brentq(real_part, grid[index - 1], grid[index], xtol=1e-12 * grid[index], rtol=1e-12)

    # Conditions C1 and C3 of the theorem
    current, resistance, capacitance, inductance = tank(parameter)
    eigenvalue = leading_eigenvalue(small_signal_conductance(current), resistance, capacitance, inductance)
    if eigenvalue.imag == 0.0:
        raise ValueError("no complex eigenvalue pair at the crossing")
    return parameter, abs(eigenvalue.imag)


def averaged_amplitude(current, resistance, high, low=1e-4):
    """Amplitude at which the fundamental of i(A cos t) balances A/R.

    First-order averaging as in Section 6.1. Returns 0 when the tank loss wins even
    at the smallest amplitude.
    """
    def balance(amplitude):
        return describing_conductance(current, amplitude) - 1.0 / resistance

    if balance(low) <= 0.0:
        return 0.0
    if balance(high) > 0.0:
        raise ValueError(f"amplitude above {high:g} V")
    return brentq(balance, low, high, xtol=1e-9)


def simulate_amplitude(current, resistance, capacitance, inductance, start, periods=400, tail=20):
    """Integrate the tank equations and return the peak of v over the last periods."""
    value = capacitance(0.0) if callable(capacitance) else capacitance
    period = 2 * np.pi * np.sqrt(inductance * value)
    derivative = state_derivative(current, resistance, capacitance, inductance)
    times = np.linspace((periods - tail) * period, periods * period, tail * 64)
    solution = solve_ivp(derivative, (0.0, periods * period), [start, 0.0], t_eval=times,
                         rtol=1e-8, atol=1e-12, max_step=period / 32)
    if not solution.success:
        raise RuntimeError(solution.message)
    return np.max(np.abs(solution.y[0]))
