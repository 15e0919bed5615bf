"""Noise parameters from F at several source admittances"""

from dataclasses import dataclass

import numpy as np

from hemla.ngspice import MeasurementError


@dataclass(frozen=True)
class NoiseParameters:
    fmin: float
    rn: float
    yopt: complex

    @property
    def zopt(self):
        return 1 / self.yopt

    @property
    def nfmin_db(self):
        return float(10 * np.log10(self.fmin))


def noise_factor(parameters, source_admittance):
    """F = Fmin + Rn / Gs |Ys - Yopt|^2."""
    ys = np.asarray(source_admittance, dtype=complex)
    if np.any(ys.real <= 0):
        raise MeasurementError("a source conductance is zero or negative")
    return parameters.fmin + parameters.rn / ys.real * np.abs(ys - parameters.yopt) ** 2


def fit(source_admittance, factor):
    """Fit Fmin, Rn and Yopt to noise factors measured at source admittances Ys.

    F Gs = (Fmin - 2 Rn Gopt) Gs + Rn (Gs^2 + Bs^2) - 2 Rn Bopt Bs + Rn |Yopt|^2
    is linear in its four unknowns and is solved by least squares.
    """
    ys = np.asarray(source_admittance, dtype=complex).ravel()
    factor = np.asarray(factor, dtype=float).ravel()
    if ys.size != factor.size:
        raise MeasurementError("as many noise factors as source admittances are needed")
    if ys.size < 4:
        raise MeasurementError(f"{ys.size} points cannot fit four unknowns, at least 4 are needed")
    if not (np.all(np.isfinite(ys)) and np.all(np.isfinite(factor))):
        raise MeasurementError("the data hold nan or inf")
    gs, bs = ys.real, ys.imag
    if np.any(gs <= 0):
        raise MeasurementError("a source conductance is zero or negative")

    # Solve on admittances scaled to order one
    unit = np.max(np.abs(ys))
    g, b = gs / unit, bs / unit
    matrix = np.column_stack([g, g ** 2 + b ** 2, b, np.ones_like(g)])
    condition = np.linalg.cond(matrix)
    if not condition < 1e10:
        raise MeasurementError(f"the source admittances do not pin down the fit (condition number {condition:.3g})")
    solution, _, _, _ = np.linalg.lstsq(matrix, factor * g, rcond=None)
    linear, rn_scaled, reactive, constant = solution

    # Recover the noise parameters
    rn = rn_scaled / unit
    if not rn > 0:
        raise MeasurementError(f"the fit gives Rn = {rn:.6g} ohm, which is not positive")
    bopt = -reactive / (2 * rn_scaled) * unit
    gopt_squared = constant / rn_scaled * unit ** 2 - bopt ** 2
    if not gopt_squared > 0:
        raise MeasurementError(f"the fit gives Gopt^2 = {gopt_squared:.6g} S^2, which is not positive")
    gopt = np.sqrt(gopt_squared)
    fmin = linear + 2 * rn * gopt
    if not fmin >= 1 - 1e-9:
        raise MeasurementError(f"the fit gives Fmin = {fmin:.6g}, below 1")
    return NoiseParameters(fmin=float(fmin), rn=float(rn), yopt=complex(gopt, bopt))
