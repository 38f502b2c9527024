"""The two-integrator loop: ideal w0, Q and cutoff, and the response from the cells' two-ports.

Every quantity is differential: Gm is the current out of one output per differential input volt,
a floating capacitor C counts C and a grounded C on each side counts C/2.
"""

import math
from dataclasses import dataclass

import numpy as np

from dowtune import measure

BOLTZMANN = 1.380649e-23


# Ideal loop, every G = Gm

def natural_frequency(gm, c1, c2):
    """w0 = Gm/sqrt(C1d*C2d), in rad/s."""
    if gm <= 0 or c1 <= 0 or c2 <= 0:
        raise ValueError("Gm and both capacitances must be positive")
    return gm / math.sqrt(c1 * c2)


def quality(c1, c2):
    """Q = sqrt(C1d/C2d) when Gq equals G12 and G21."""
    if c1 <= 0 or c2 <= 0:
        raise ValueError("both capacitances must be positive")
    return math.sqrt(c1 / c2)


def cutoff_ratio(q):
    """f-3dB/f0 of a second-order low pass of quality q."""
    if q <= 0:
        raise ValueError("Q must be positive")
    shape = 1 - 1 / (2 * q**2)
    return math.sqrt(shape + math.sqrt(shape**2 + 1))


def ideal_cutoff(gm, c1, c2):
    """f-3dB in Hz of the loop of four equal, ideal transconductors."""
    return natural_frequency(gm, c1, c2) / (2 * math.pi) * cutoff_ratio(quality(c1, c2))


def single_cell_cutoff(gm, c1, c2):
    """Gm/(2 pi sqrt(C1d C2d)), the cutoff that one cell's Gm predicts, against which calib prints the lift."""
    return natural_frequency(gm, c1, c2) / (2 * math.pi)


# Nodes of the drawn filter

@dataclass
class Node:
    """One integrating node: the floating units behind their two lead resistors in series (lead, ohm),
    and the grounded units, wiring and load beside them."""
    floating: float
    grounded: float
    lead: float = 0.0

    def __post_init__(self):
        if self.floating < 0 or self.grounded < 0 or self.floating + self.grounded <= 0 or self.lead < 0:
            raise ValueError("a node needs positive capacitance and a lead resistance of zero or more")

    @property
    def total(self):
        return self.floating + self.grounded

    def floating_admittance(self, omega):
        """jwCf/(1 + jw*Rlead*Cf): the lead puts a zero at 1/(Rlead*Cf) into the integrator."""
        return 1j * omega * self.floating / (1 + 1j * omega * self.lead * self.floating)

    def admittance(self, omega):
        return 1j * omega * self.grounded + self.floating_admittance(omega)


def as_node(node):
    """A Node, or a plain capacitance taken as a node without a lead resistor."""
    return node if isinstance(node, Node) else Node(floating=0.0, grounded=node)


def nodes(units, design, leads):
    """Node 1 and node 2 from the capacitance of each drawn unit size, the design's unit counts and
    loads, and the resistance of one lead resistor of each node (both sides count in series)."""
    node1 = Node(floating=design["c1_units"] * units["c1"],
                 grounded=design["c1_grounded_units"] * units["c1g"] / 2 + design["c1_wiring"] / 2,
                 lead=2 * leads["rz1"])
    node2 = Node(floating=design["c2_units"] * units["c2"],
                 grounded=design["c2_wiring"] / 2 + design["load"] / 2,
                 lead=2 * leads["rz2"])
    return node1, node2


def node_capacitances(units, design):
    """C1d and C2d from the capacitance of each drawn unit size and the design's unit counts and loads."""
    node1, node2 = nodes(units, design, {"rz1": 0.0, "rz2": 0.0})
    return node1.total, node2.total


# Loop from two-ports

def loop_matrix(cell, y_node1, y_node2, source_resistance):
    """Nodal matrix of the input node, node 1 and node 2 at each frequency, shape (n, 3, 3).

    cell holds y11, y12, y21, y22 of one transconductor (current out of its outputs is
    y21*v_in - y22*v_out, current into its inputs y11*v_in + y12*v_out). Gin drives node 1 from
    the input pins, Gq and G21 feed node 1 with their outputs crossed, G12 drives node 2.
    """
    y11, y12, y21, y22 = (np.asarray(cell[name], dtype=complex) for name in ("y11", "y12", "y21", "y22"))
    if not np.all(np.isfinite(y21)) or y21.real[0] <= 0:
        raise ValueError("the cell's transconductance must be finite and positive at the lowest frequency")
    source = 1 / (2 * source_resistance)
    matrix = np.zeros((y21.size, 3, 3), dtype=complex)
    matrix[:, 0, 0] = source + y11
    matrix[:, 0, 1] = y12
    matrix[:, 1, 0] = -y21
    matrix[:, 1, 1] = y_node1 + 3 * y22 + y21 + 2 * y11 - y12
    matrix[:, 1, 2] = y21 + y12
    matrix[:, 2, 1] = -(y21 + y12)
    matrix[:, 2, 2] = y_node2 + y22 + y11
    return matrix


def transfer(matrix, source_resistance):
    """V2 over the source voltage, and V2 per amp injected into node 1 and into node 2."""
    inverse = np.linalg.inv(matrix)
    from_source = inverse[:, 2, 0] / (2 * source_resistance)
    return from_source, inverse[:, 2, 1], inverse[:, 2, 2]


def response(freq, cell, node1, node2, y_cmfb, source_resistance):
    """Complex V2/Vs of the filter at each frequency, V2 per amp into node 1 and into node 2.
    node1 and node2 are Nodes or plain capacitances."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    y_node1 = as_node(node1).admittance(omega) + y_cmfb
    y_node2 = as_node(node2).admittance(omega) + y_cmfb
    matrix = loop_matrix(cell, y_node1, y_node2, source_resistance)
    return transfer(matrix, source_resistance)


def cutoff(freq, gain):
    """-3 dB frequency of a complex response against its value at the lowest frequency."""
    return measure.cutoff_hz(np.asarray(freq, dtype=float), np.abs(gain))


def output_noise_density(freq, cell, node1, node2, y_cmfb, source_resistance, cell_noise, cmfb_noise, temp_c):
    """Output noise density in V/sqrt(Hz): each cell's and each CMFB amplifier's output noise current
    through the loop from its node, the thermal noise of the two source resistors, and that of each
    node's lead resistors, whose voltage drives the node through its floating units."""
    node1, node2 = as_node(node1), as_node(node2)
    from_source, from_node1, from_node2 = response(freq, cell, node1, node2, y_cmfb, source_resistance)
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    kelvin = temp_c + 273.15
    power = 8 * BOLTZMANN * kelvin * source_resistance * np.abs(from_source) ** 2
    # Gin, Gq and G21 and one CMFB amplifier on node 1; G12 and the other on node 2
    power += (3 * cell_noise**2 + cmfb_noise**2) * np.abs(from_node1) ** 2
    power += (cell_noise**2 + cmfb_noise**2) * np.abs(from_node2) ** 2
    for node, transfer_from in ((node1, from_node1), (node2, from_node2)):
        power += 4 * BOLTZMANN * kelvin * node.lead * np.abs(node.floating_admittance(omega) * transfer_from) ** 2
    return np.sqrt(power)
