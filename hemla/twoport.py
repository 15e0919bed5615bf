"""Noisy two-ports and their connections"""

from dataclasses import dataclass

import numpy as np

from hemla.ngspice import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def _matrix(values, size=2):
    matrix = np.asarray(values, dtype=complex)
    if matrix.shape != (size, size):
        raise MeasurementError(f"expected a {size} x {size} matrix, got shape {matrix.shape}")
    if not np.all(np.isfinite(matrix)):
        raise MeasurementError("a matrix holds nan or inf")
    return matrix


def _inverse(matrix, what):
    matrix = np.asarray(matrix, dtype=complex)
    if not np.linalg.cond(matrix) < 1e12:
        raise MeasurementError(f"{what} is singular")
    return np.linalg.inv(matrix)


# Network matrices

def y_from_s(s, z0=50.0):
    """Admittance matrix of an n-port from its S-parameters on z0."""
    s = np.asarray(s, dtype=complex)
    unit = np.eye(s.shape[0])
    return (unit - s) @ _inverse(unit + s, "I + S") / z0


def chain_from_y(y):
    y = _matrix(y)
    if y[1, 0] == 0:
        raise MeasurementError("Y21 is zero, so the two-port has no chain matrix")
    return np.array([[-y[1, 1], -1], [-np.linalg.det(y), -y[0, 0]]]) / y[1, 0]


def chain_from_z(z):
    z = _matrix(z)
    if z[1, 0] == 0:
        raise MeasurementError("Z21 is zero, so the two-port has no chain matrix")
    return np.array([[z[0, 0], np.linalg.det(z)], [1, z[1, 1]]]) / z[1, 0]


def y_from_chain(a):
    a = _matrix(a)
    if a[0, 1] == 0:
        raise MeasurementError("B is zero, so the two-port has no admittance matrix")
    return np.array([[a[1, 1], -np.linalg.det(a)], [-1, a[0, 0]]]) / a[0, 1]


# Noise correlation matrices, one-sided, in V^2/Hz, A^2/Hz and VA/Hz

def thermal(resistance_like, kelvin):
    """Correlation matrix 2kT (X + X^H) of a passive network at one temperature, X its Y or Z matrix."""
    x = np.asarray(resistance_like, dtype=complex)
    return 2 * BOLTZMANN * kelvin * (x + x.conj().T)


def chain_noise_from_y(y, cy):
    a = chain_from_y(y)
    transform = np.array([[0, a[0, 1]], [1, a[1, 1]]])
    return transform @ _matrix(cy) @ transform.conj().T


def chain_noise_from_z(z, cz):
    a = chain_from_z(z)
    transform = np.array([[1, -a[0, 0]], [0, -a[1, 0]]])
    return transform @ _matrix(cz) @ transform.conj().T


def y_noise_from_chain(a, ca):
    y = y_from_chain(a)
    transform = np.array([[-y[0, 0], 1], [-y[1, 0], 0]])
    return transform @ _matrix(ca) @ transform.conj().T


@dataclass(frozen=True)
class TwoPort:
    """Chain matrix A and its noise correlation matrix, input noise voltage and current."""
    a: np.ndarray
    ca: np.ndarray

    @classmethod
    def from_y(cls, y, cy):
        return cls(chain_from_y(y), chain_noise_from_y(y, cy))

    @classmethod
    def passive_y(cls, y, kelvin):
        return cls.from_y(y, thermal(y, kelvin))

    @classmethod
    def shunt(cls, admittance, kelvin):
        """An admittance from the line to ground; its noise current has 4kT Re(Y)."""
        return cls(np.array([[1, 0], [admittance, 1]], dtype=complex),
                   np.diag([0, 4 * BOLTZMANN * kelvin * admittance.real]).astype(complex))

    @classmethod
    def series(cls, impedance, kelvin):
        """An impedance in the line; its noise voltage has 4kT Re(Z)."""
        return cls(np.array([[1, impedance], [0, 1]], dtype=complex),
                   np.diag([4 * BOLTZMANN * kelvin * impedance.real, 0]).astype(complex))

    def then(self, other):
        """This two-port followed by another: A = A1 A2, CA = CA1 + A1 CA2 A1^H."""
        return TwoPort(self.a @ other.a, self.ca + self.a @ other.ca @ self.a.conj().T)

    @property
    def y(self):
        return y_from_chain(self.a)

    def noise_factor(self, source_impedance):
        """F = 1 + z^H CA z / (4 k T0 Re Zs), z = (1, Zs*), with the source at 290 K."""
        return noise_factor(self.ca, source_impedance)

    def input_impedance(self, load_impedance):
        a = self.a
        return (a[0, 0] * load_impedance + a[0, 1]) / (a[1, 0] * load_impedance + a[1, 1])

    def output_impedance(self, source_impedance):
        a = self.a
        return (a[0, 1] + source_impedance * a[1, 1]) / (a[0, 0] + source_impedance * a[1, 0])

    def open_voltage(self, source_impedance):
        """Open-circuit output voltage per volt of source EMF."""
        a = self.a
        return 1 / (a[0, 0] + source_impedance * a[1, 0])

    def voltage_gain(self, source_impedance, load_impedance):
        """Output voltage per volt of source EMF, into a load."""
        a = self.a
        return load_impedance / (a[0, 0] * load_impedance + a[0, 1]
                                 + source_impedance * (a[1, 0] * load_impedance + a[1, 1]))


def cascade(*stages):
    total = stages[0]
    for stage in stages[1:]:
        total = total.then(stage)
    return total


def noise_factor(ca, source_impedance):
    ca = _matrix(ca)
    if not source_impedance.real > 0:
        raise MeasurementError(f"the source impedance {source_impedance} has no positive real part")
    z = np.array([1, np.conj(source_impedance)])
    return float(1 + (z.conj() @ ca @ z).real / (4 * BOLTZMANN * T0 * source_impedance.real))


# Connections of n-ports

def terminate(y, cy, kept, load_admittance, load_noise):
    """Reduce an n-port to the ports in kept by loading the others; returns Y and CY of the rest.

    The loads are admittances with their own noise currents (a vector of admittances and a
    correlation matrix). The loaded ports' voltages follow from K = Yab (Ybb + YL)^-1.
    """
    y, cy = np.asarray(y, dtype=complex), np.asarray(cy, dtype=complex)
    ports = range(y.shape[0])
    loaded = [port for port in ports if port not in kept]
    yaa, yab = y[np.ix_(kept, kept)], y[np.ix_(kept, loaded)]
    yba, ybb = y[np.ix_(loaded, kept)], y[np.ix_(loaded, loaded)]
    k = yab @ _inverse(ybb + np.diag(load_admittance), "the loaded ports' admittance")
    reduced = yaa - k @ yba
    total = cy.copy()
    total[np.ix_(loaded, loaded)] += np.asarray(load_noise, dtype=complex)
    transform = np.zeros((len(kept), y.shape[0]), dtype=complex)
    transform[:, kept] = np.eye(len(kept))
    transform[:, loaded] = -k
    return reduced, transform @ total @ transform.conj().T


# Noise parameters

@dataclass(frozen=True)
class NoiseForm:
    """F = Fmin + Rn/Gs |Ys - Yopt|^2 = 1 + (Ru + Gn |Zs + Zc|^2) / Rs."""
    fmin: float
    rn: float
    yopt: complex
    gn: float
    ru: float
    zc: complex

    @property
    def zopt(self):
        return 1 / self.yopt


def noise_form(ca):
    """Noise parameters of a chain correlation matrix, both in admittance form and in Pucel's form."""
    c = _matrix(ca) / (4 * BOLTZMANN * T0)
    rn, gn = c[0, 0].real, c[1, 1].real
    if not (rn > 0 and gn > 0):
        raise MeasurementError(f"Rn {rn:.4g} ohm and Gn {gn:.4g} S must both be positive")
    bopt = c[0, 1].imag / rn
    gopt_squared = gn / rn - bopt ** 2
    if not gopt_squared > 0:
        raise MeasurementError("the correlation matrix is not positive definite")
    yopt = complex(np.sqrt(gopt_squared), bopt)
    fmin = 1 + 2 * (c[0, 1].real + rn * yopt.real)
    zc = c[0, 1] / gn
    ru = rn - gn * abs(zc) ** 2
    return NoiseForm(float(fmin), float(rn), yopt, float(gn), float(ru), complex(zc))


def chain_noise(fmin, rn, yopt):
    """Chain correlation matrix of a two-port with the given Fmin, Rn and Yopt."""
    if not (fmin >= 1 and rn > 0 and yopt.real > 0):
        raise MeasurementError(f"Fmin {fmin:.4g}, Rn {rn:.4g} and Gopt {yopt.real:.4g} are not a noisy two-port")
    cross = (fmin - 1) / 2 - rn * np.conj(yopt)
    return 4 * BOLTZMANN * T0 * np.array([[rn, cross], [np.conj(cross), rn * abs(yopt) ** 2]])
