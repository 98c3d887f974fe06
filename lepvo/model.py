"""Lepvo pump model

The loaded output of the published design ("An Improved Highly Efficient Low Input Voltage Charge
Pump Circuit", section 2.2, equation (7)) with the parasitic Cs of each pumping node, and its ripple
(equation (9) there). Each stage adds its kick and loses its droop:

    Vout = Vin + sum over stages of ( C/(C + Cs) Vclk - (I_L/f + q)/(C + Cs) - unfinished transfer )
           - output stage drops - V_R/2

With q = 0 and switches of no resistance this is equation (7). Three drops that equation (7) leaves
out are added:
q, the charge that a node loses each cycle besides the load (returned in the dead times, and the
gate and well charges of its switches), the transfer that a switch of resistance R leaves unfinished
in its conduction window, and the output switch's own unfinished transfer. The mean output then
lies half the ripple below the top of the output's sawtooth.
"""

import math
from dataclasses import dataclass, replace

import numpy as np


@dataclass(frozen=True)
class Stage:
    c: float          # pumping capacitance C, F
    cs: float         # parasitic Cs of the pumping node, F
    r: float          # transfer switch's on-resistance at the bench's gate drive, ohm
    vov: float        # that drive over the switch's threshold, Vgs - Vth, V
    q: float = 0.0    # charge the node loses each cycle besides the load, C


@dataclass(frozen=True)
class Pump:
    vin: float        # supply, V; the clocks swing from 0 to vin
    f: float          # clock frequency, Hz
    i_load: float     # load current, A
    stages: tuple     # Stage for each pumping node, first to last
    t_on: float       # conduction window of each transfer switch, s
    c_out: float      # output capacitance with the sensor, F
    r_out: float = 0.0    # output switch's on-resistance, ohm
    vov_out: float = 1.0  # its gate drive over its threshold, V
    t_on_out: float = 0.0 # its conduction window, s
    d_out: float = 0.0    # mean output below the last node's top with no load (the output stage's own draw), V


def kick(stage, vclk):
    """The node's step when its clock steps by vclk: C/(C + Cs) of it."""
    return stage.c / (stage.c + stage.cs) * vclk


def droop(stage, charge):
    """The node's fall as it gives a charge to the next node."""
    return charge / (stage.c + stage.cs)


def unfinished(charge, c_series, r, t_on):
    """Voltage left across a switch of resistance r at the end of its window, while it moves charge.

    The transfer between two capacitors (c_series in series) is exponential with the time
    constant r c_series, so after t_on the share exp(-t_on/(r c_series)) of the first step is left."""
    if r <= 0:
        return 0.0
    if t_on <= 0:
        return math.inf
    x = t_on / (r * c_series)
    if x > 700:
        return 0.0
    return charge / c_series / math.expm1(x)


def resistance(r, vov, dvth):
    """On-resistance with the threshold moved by dvth: in the linear region it scales as 1/(Vgs - Vth)."""
    drive = vov - dvth
    if drive <= 0:
        return math.inf
    return r * vov / drive


def series(a, b):
    return a * b / (a + b)


def ripple(pump):
    """Equation (9): the output's peak-to-peak ripple, V_R = I_L / (f C_out)."""
    return pump.i_load / (pump.f * pump.c_out)


def equation7(vin, n, c, cs, i_load, f):
    """Equation (7) of the published design, Vclk = Vin."""
    return vin + n * (c / (c + cs) * vin - i_load / ((c + cs) * f))


def node_tops(pump, dvth=None, dc=None):
    """Each node's level at the end of its high phase, from the supply up, with per-stage threshold
    shifts dvth (volts) and relative capacitance errors dc; the output switch's threshold shift is
    the last entry of dvth."""
    n = len(pump.stages)
    dvth = np.zeros(n + 1) if dvth is None else np.asarray(dvth, float)
    dc = np.zeros(n) if dc is None else np.asarray(dc, float)
    if dvth.shape != (n + 1,) or dc.shape != (n,):
        raise ValueError(f"dvth needs {n + 1} entries and dc {n}")
    stages = [replace(stage, c=stage.c * (1 + dc[k])) for k, stage in enumerate(pump.stages)]
    charge = pump.i_load / pump.f
    tops, level, before = [], pump.vin, None
    for k, stage in enumerate(stages):
        node = stage.c + stage.cs
        c_series = node if before is None else series(before, node)
        level -= unfinished(charge + stage.q, c_series, resistance(stage.r, stage.vov, dvth[k]), pump.t_on)
        level += kick(stage, pump.vin) - droop(stage, charge + stage.q)
        tops.append(level)
        before = node
    return tops, stages


def vout(pump, dvth=None, dc=None):
    """Mean output: the last node's top, less the output stage's own draw, the output switch's unfinished
    transfer and half the ripple."""
    tops, stages = node_tops(pump, dvth, dc)
    last = stages[-1]
    shift = 0.0 if dvth is None else float(np.asarray(dvth)[-1])
    r_out = resistance(pump.r_out, pump.vov_out, shift) if pump.r_out > 0 else 0.0
    c_series = series(last.c + last.cs, pump.c_out)
    drop = unfinished(pump.i_load / pump.f, c_series, r_out, pump.t_on_out)
    return tops[-1] - pump.d_out - drop - ripple(pump) / 2


def monte_carlo(pump, sigma_vth, sigma_c, draws, seed):
    """Output over draws of threshold (V, per switch and the output switch) and capacitance (relative,
    per pumping capacitor) mismatch, from a fixed seed."""
    n = len(pump.stages)
    sigma_vth = np.broadcast_to(np.asarray(sigma_vth, float), (n + 1,))
    sigma_c = np.broadcast_to(np.asarray(sigma_c, float), (n,))
    generator = np.random.default_rng(seed)
    shifts = generator.standard_normal((draws, n + 1)) * sigma_vth
    errors = generator.standard_normal((draws, n)) * sigma_c
    return np.array([vout(pump, shifts[i], errors[i]) for i in range(draws)])


def yield_pct(outputs, floor):
    outputs = np.asarray(outputs, float)
    if outputs.size == 0 or not np.all(np.isfinite(outputs) | np.isinf(outputs)):
        raise ValueError("no finite draws")
    return 100.0 * np.count_nonzero(outputs >= floor) / outputs.size
