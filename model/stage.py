"""Loss-aware periodic steady state of the switched stage.

The switch is a resistor Ron while on and open while off, so the stage is a
linear network in each half period. The steady state is the fixed point of
the period map x(T) = Phi x(0) + Gamma, taken in closed form with matrix
exponentials. Reference: "Performance study of CMOS power amplifiers",
sections on the finite DC-feed inductance and the lossy switch.

States: feed current, drain voltage, series-arm current, series capacitor
voltage, output voltage across Cp and the load.
"""

from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm


@dataclass(frozen=True)
class Stage:
    vdd: float
    f0: float
    ron: float
    c_shunt: float
    l_feed: float
    r_feed: float
    l_series: float
    r_series: float
    c_series: float
    c_out: float
    r_load: float = 50.0
    g_shunt: float = 0.0
    duty: float = 0.5

    def __post_init__(self):
        for name in ("vdd", "f0", "ron", "c_shunt", "l_feed", "l_series",
                     "c_series", "r_load"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be a positive number, got {value!r}")
        for name in ("r_feed", "r_series", "c_out", "g_shunt"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"{name} must be zero or positive, got {value!r}")
        if not 0 < self.duty < 1:
            raise ValueError(f"duty must lie between 0 and 1, got {self.duty!r}")

    def with_values(self, **changes):
        return replace(self, **changes)


@dataclass
class Result:
    time: np.ndarray
    drain: np.ndarray
    switch_current: np.ndarray
    output: np.ndarray
    pout: float
    pdc: float
    drain_peak: float
    switch_peak_current: float

    @property
    def drain_efficiency(self):
        return self.pout / self.pdc


def _matrices(stage, switch_on):
    g_switch = 1.0 / stage.ron if switch_on else 0.0
    c_out = stage.c_out if stage.c_out > 0 else 1e-18
    a = np.zeros((5, 5))
    b = np.zeros(5)

    # feed inductor
    a[0, 0] = -stage.r_feed / stage.l_feed
    a[0, 1] = -1.0 / stage.l_feed
    b[0] = stage.vdd / stage.l_feed

    # drain node
    a[1, 0] = 1.0 / stage.c_shunt
    a[1, 1] = -(g_switch + stage.g_shunt) / stage.c_shunt
    a[1, 2] = -1.0 / stage.c_shunt

    # series arm
    a[2, 1] = 1.0 / stage.l_series
    a[2, 2] = -stage.r_series / stage.l_series
    a[2, 3] = -1.0 / stage.l_series
    a[2, 4] = -1.0 / stage.l_series
    a[3, 2] = 1.0 / stage.c_series

    # output node
    a[4, 2] = 1.0 / c_out
    a[4, 4] = -1.0 / (stage.r_load * c_out)
    return a, b


def _affine_step(a, b, dt):
    # exponential of the augmented matrix gives both Phi and the input term
    n = len(b)
    augmented = np.zeros((n + 1, n + 1))
    augmented[:n, :n] = a
    augmented[:n, n] = b
    exponential = expm(augmented * dt)
    return exponential[:n, :n], exponential[:n, n]


def solve(stage, points=400):
    if points < 16:
        raise ValueError("at least 16 points a period are needed")
    period = 1.0 / stage.f0
    t_on = stage.duty * period
    on_points = max(2, int(round(points * stage.duty)))
    off_points = max(2, points - on_points)
    phases = [(_matrices(stage, True), t_on, on_points),
              (_matrices(stage, False), period - t_on, off_points)]

    # period map
    phi = np.eye(5)
    gamma = np.zeros(5)
    steps = []
    for ((a, b), length, count), switch_on in zip(phases, (True, False)):
        step_phi, step_gamma = _affine_step(a, b, length / count)
        steps.append((step_phi, step_gamma, count, switch_on))
        for _ in range(count):
            phi = step_phi @ phi
            gamma = step_phi @ gamma + step_gamma
    state = np.linalg.solve(np.eye(5) - phi, gamma)

    # one period of waveforms
    samples = [state.copy()]
    on_flags = []
    for step_phi, step_gamma, count, switch_on in steps:
        for _ in range(count):
            on_flags.append(switch_on)
            state = step_phi @ state + step_gamma
            samples.append(state.copy())
    samples = np.array(samples[:-1])
    on_flags = np.array(on_flags)
    time = np.concatenate([np.linspace(0, t_on, on_points, endpoint=False),
                           t_on + np.linspace(0, period - t_on, off_points, endpoint=False)])
    weights = np.concatenate([np.full(on_points, t_on / on_points),
                              np.full(off_points, (period - t_on) / off_points)])

    drain = samples[:, 1]
    output = samples[:, 4]
    feed = samples[:, 0]
    switch_current = np.where(on_flags, drain / stage.ron, 0.0)
    # the current the switch must carry once the shunt capacitance has discharged,
    # which sets its saturation current; the discharge spike itself is a hard-switching loss
    conduction = np.where(on_flags, feed - samples[:, 2], 0.0)

    # fundamental into the load
    phasor = 2.0 / period * np.sum(output * np.exp(-2j * np.pi * stage.f0 * time) * weights)
    pout = abs(phasor) ** 2 / (2.0 * stage.r_load)
    pdc = stage.vdd * np.sum(feed * weights) / period
    return Result(time=time, drain=drain, switch_current=switch_current,
                  output=output, pout=pout, pdc=pdc,
                  drain_peak=float(np.max(drain)),
                  switch_peak_current=float(np.max(conduction)))


def class_e_values(f0, r):
    """Textbook Class E values for a load r at the drain."""
    omega = 2 * np.pi * f0
    return {"l_excess": 1.15 * r / omega, "c_shunt": 0.1836 / (omega * r)}
