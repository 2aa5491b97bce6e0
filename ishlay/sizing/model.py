import math
from typing import NamedTuple

import numpy as np

K = 1.380649e-23
Q = 1.602176634e-19
T0 = 290.0
RS = 50.0


class Devices(NamedTuple):
    """Device data at one corner, temperature and operating point."""
    q1: object         # Small of the whole Q1, for its noise currents
    q1_y: dict         # {frequency: 3 x 3 Y of Q1, ports emitter, collector and base}
    q2: object         # Small of the follower
    sink_unit: object  # Small of one output device of the sink mirror


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def emitter_impedance(q, omega):
    """Impedance into the emitter of a device whose base is on AC ground: (1 + rb y_pi) / (gm + y_pi) plus the
    emitter's own resistance."""
    y_pi = q.gpi + 1j * omega * q.cpi
    return (1 + q.rb * y_pi) / (q.gm + y_pi) + q.re


# SIGNAL PATH
def base_loaded(values, y3, omega):
    """Q1's two-port between emitter and collector with its base on the bypass capacitor CB, from the three-port
    Y of emitter, collector and base. The collector's swing reaches the base through Cmu, and CB's reactance turns
    it into a base voltage."""
    y3 = np.asarray(y3, dtype=complex)
    y_base = 1j * omega * values["cb_pf"] * 1e-12 + 1 / values["rbb"]
    return y3[:2, :2] - np.outer(y3[:2, 2], y3[2, :2]) / (y3[2, 2] + y_base)


class Path(NamedTuple):
    matrix: np.ndarray  # nodal admittances of the emitter and collector nodes of Q1
    z_in: complex
    h_out: complex      # v(RFOUT) per volt of source EMF
    to_out: complex     # v(RFOUT) per volt at Q1's collector
    gain2: complex
    z_out: complex
    z_node2: complex    # impedance of the follower's output node
    z_deg: complex
    drive: complex      # open-circuit voltage in front of Rdeg per volt of source EMF
    z_rfout: complex    # the load with RFOUT's plate capacitance


def plate(values, node, omega):
    """Admittance of the MIM arrays' plate capacitance from a node to VSS (values["plates_ff"], absent as none)."""
    return 1j * omega * values.get("plates_ff", {}).get(node, 0.0) * 1e-15


def follower(values, devices, omega):
    """Gain of the follower into its output network, its input admittance and its output node, with the active
    pull-down: the sink lets go of gm_sink Rc2 of the follower's own current."""
    q2, unit = devices.q2, devices.sink_unit
    z_rfout = 1 / (1 / RS + plate(values, "RFOUT", omega))
    z_out = z_rfout + 1 / (1j * omega * values["cout_pf"] * 1e-12)
    # a plain follower (no Rc2) has its collector on VDD and no drive into the sink
    z_c2 = parallel(values["rc2"], 1 / (1j * omega * values["cpd_pf"] * 1e-12) + values["riso"]) if values["rc2"] else 0
    gm_sink = values["sink_units"] / (1 / unit.gm + values["sink_r_unit"])
    pull = gm_sink * z_c2
    z_e2 = emitter_impedance(q2, omega) + values["r2e"]
    z_load = parallel(z_out, 1 / (1j * omega * values["sink_units"] * (unit.cmu + unit.cbcp)
                                  + plate(values, "e2", omega)))
    gain = (1 + pull) * z_load / (z_e2 + (1 + pull) * z_load)
    # Q2's collector swings against its base, so its Cmu sees more than the base's own swing
    collector = -(1 - gain) / z_e2 * z_c2
    y_pi = q2.gpi + 1j * omega * q2.cpi
    y_in = y_pi * (1 - gain) + 1j * omega * (q2.cmu * (1 - collector) + q2.cbep)
    return gain, y_in, z_out, parallel(z_e2 / (1 + pull), z_load), z_rfout


def path(values, devices, freq):
    omega = 2 * math.pi * freq
    y = base_loaded(values, devices.q1_y[freq], omega)
    gain2, y_in2, z_out, z_node2, z_rfout = follower(values, devices, omega)

    # collector load: RL, the follower's input and the wiring
    y_load = 1 / values["rl"] + y_in2 + 1j * omega * values["c_wire_ff"] * 1e-15
    z_cin = 1 / (1j * omega * values["cin_pf"] * 1e-12)
    # Rdeg alone where it has no bypass (cdeg_pf = 0)
    z_deg = 1 / (1 / values["rdeg"] + 1j * omega * values["cdeg_pf"] * 1e-12)

    # the source with the plates at RFIN and behind CIN (x1), as a Thevenin source in front of Rdeg
    y_rfin, y_x1 = plate(values, "RFIN", omega), plate(values, "x1", omega)
    z_first = RS / (1 + RS * y_rfin)
    drive = 1 / (1 + RS * y_rfin) / (1 + (z_first + z_cin) * y_x1)
    z_thevenin = (z_first + z_cin) / (1 + (z_first + z_cin) * y_x1)
    y_source = 1 / (z_thevenin + z_deg)
    matrix = np.array([[y_source + 1 / values["re"] + y[0, 0] + plate(values, "e1", omega), y[0, 1]],
                       [y[1, 0], y[1, 1] + y_load]])

    # the source's EMF drives the emitter node through y_source
    v_e, v_c = np.linalg.solve(matrix, np.array([drive * y_source, 0.0]))
    to_out = gain2 * z_rfout / z_out
    z_e1 = 1 / (1 / values["re"] + y[0, 0] + plate(values, "e1", omega) + y[0, 1] * (-y[1, 0] / (y[1, 1] + y_load)))
    z_in = 1 / (y_rfin + 1 / (z_cin + 1 / (y_x1 + 1 / (z_deg + z_e1))))
    return Path(matrix, z_in, v_c * to_out, to_out, gain2, z_out, z_node2, z_deg, drive, z_rfout)


def s_parameters(values, devices, freq):
    p = path(values, devices, freq)
    return (p.z_in - RS) / (p.z_in + RS), 2 * p.h_out


# NOISE
def noise_terms(values, devices, freq, temp):
    """Each source's share of the output noise over the source resistor's own (at 290 K), the terms of F - 1."""
    p = path(values, devices, freq)
    t = temp + 273.15
    q1, q2 = devices.q1, devices.q2
    y = base_loaded(values, devices.q1_y[freq], 2 * math.pi * freq)

    def collector(currents):
        """v(RFOUT) per unit of the currents [into the emitter node, into the collector node]."""
        return np.linalg.solve(p.matrix, np.asarray(currents, dtype=complex))[1] * p.to_out

    source = 4 * K * T0 * RS * abs(p.h_out) ** 2
    terms = {
        # collector shot noise, from the emitter node into the collector node
        "q1_collector": 2 * Q * q1.ic * abs(collector([-1, 1])) ** 2,
        # base and emitter resistance, a voltage in series with the emitter
        "q1_resistance": 4 * K * t * (q1.rb + q1.re) * abs(collector([y[0, 0], y[1, 0]])) ** 2,
        # base shot noise, a current from the base's AC ground into the emitter node
        "q1_base_current": 2 * Q * q1.ic / q1.beta * abs(collector([1, 0])) ** 2,
        # Rdeg, in series with the source, filtered by its bypass
        "rdeg": 4 * K * t * values["rdeg"] * abs(p.h_out / p.drive * p.z_deg / values["rdeg"]) ** 2,
        "re": 4 * K * t / values["re"] * abs(collector([1, 0])) ** 2,
        "rl": 4 * K * t / values["rl"] * abs(collector([0, 1])) ** 2,
    }
    # follower: the sink's resistors and Q2's shot noise at its output node, and Q2's base and emitter resistance
    # with R2E as a voltage in series with its input and its base shot noise into Q1's collector node
    i_sink = values["sink_units"] * 4 * K * t / values["sink_r_unit"]
    terms["follower"] = (i_sink + 2 * Q * q2.ic) * abs(p.z_node2 * p.z_rfout / p.z_out) ** 2
    # Q2's data come from a bias with 1.3 V on its collector-base junction, where avalanche current can turn the
    # net base current negative, so its base shot noise takes the forward base current g_pi VT instead
    terms["follower_input"] = (4 * K * t * (q2.rb + q2.re + values["r2e"]) * abs(p.to_out) ** 2
                               + 2 * Q * q2.gpi * K * t / Q * abs(collector([0, 1])) ** 2)
    return {name: value / source for name, value in terms.items()}


def noise_figure(values, devices, freq, temp):
    return 10 * math.log10(1 + sum(noise_terms(values, devices, freq, temp).values()))
