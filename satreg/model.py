"""Model of the satreg output: reference, offset, line, load, dropout and noise."""

import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy import integrate, optimize

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0_C = 27.0

# Load, supplies and band at which tc and the noise rms are quoted
TYPICAL_LOAD_A = 1e-6
NOISE_BAND_HZ = (10.0, 100e3)


class ModelError(Exception):
    """A table that can't be read, or a fit that did not converge."""


# Generator

def thermal_voltage(temp_c):
    """VT = kT/q."""
    return BOLTZMANN * (np.asarray(temp_c, float) + KELVIN) / CHARGE


def resistance(temp_c, r0, tc1, tc2):
    """R(T) = R0 (1 + tc1 dT + tc2 dT^2), dT from 27 C."""
    dt = np.asarray(temp_c, float) - T0_C
    return r0 * (1 + tc1 * dt + tc2 * dt**2)


def generator_current(temp_c, r0, tc1, tc2):
    """I0 = VT ln 2 / R(T)."""
    return thermal_voltage(temp_c) * math.log(2) / resistance(temp_c, r0, tc1, tc2)


# Reference

def saturation_current(temp_c, is0, eg, xti):
    """IS(T) = IS0 (T/T0)^XTI exp(EG/VT (T/T0 - 1))."""
    ratio = (np.asarray(temp_c, float) + KELVIN) / (T0_C + KELVIN)
    return is0 * ratio**xti * np.exp(eg / thermal_voltage(temp_c) * (ratio - 1))


def base_emitter_voltage(current, temp_c, is0, nf, eg, xti):
    """VBE = NF VT ln(I/IS(T) + 1)."""
    return nf * thermal_voltage(temp_c) * np.log(np.asarray(current, float) / saturation_current(temp_c, is0, eg, xti) + 1)


@dataclass
class Reference:
    is0: float
    nf: float
    eg: float
    xti: float
    rs0: float
    rs_tc1: float
    rs_tc2: float

    def vbe(self, current, temp_c):
        return base_emitter_voltage(current, temp_c, self.is0, self.nf, self.eg, self.xti)

    def rs(self, temp_c):
        return resistance(temp_c, self.rs0, self.rs_tc1, self.rs_tc2)

    def vref(self, current, temp_c):
        """vref = VBE + I Rs."""
        return self.vbe(current, temp_c) + np.asarray(current, float) * self.rs(temp_c)

    def noise_density(self, current, temp_c):
        """Thermal noise of Rs and shot noise of the diode through its rd, V/sqrt(Hz)."""
        kelvin = np.asarray(temp_c, float) + KELVIN
        rd = self.nf * thermal_voltage(temp_c) / current
        return np.sqrt(4 * BOLTZMANN * kelvin * self.rs(temp_c) + 2 * CHARGE * current * rd**2)


# Regulator

def offset(temp_c, vos0, vos1, vos2):
    """Vos(T) = vos0 + vos1 dT + vos2 dT^2."""
    dt = np.asarray(temp_c, float) - T0_C
    return vos0 + vos1 * dt + vos2 * dt**2


def line_vddh(vddh, vddh0, a1, a2):
    """a1 (VDDH - VDDH0) + a2 (VDDH - VDDH0)^2."""
    dv = np.asarray(vddh, float) - vddh0
    return a1 * dv + a2 * dv**2


def line_vddl(vddl, vddl0, slope):
    return slope * (np.asarray(vddl, float) - vddl0)


def load_drop(iload, rout):
    """Rout times the load."""
    return rout * np.asarray(iload, float)


def dropout_voltage(temp_c, iload, vd0, vd_t, vd_i):
    """Vd(T, I) = vd0 + vd_t dT + vd_i log10(I / 1 uA), VDDL less VOUT where the takeover sets in."""
    dt = np.asarray(temp_c, float) - T0_C
    return vd0 + vd_t * dt + vd_i * np.log10(np.asarray(iload, float) / 1e-6)


def takeover(vreg, vddl, temp_c, vd, n, alpha):
    """VOUT = vreg - alpha s ln(1 + exp((vreg + Vd - VDDL)/s)), s = n VT.

    Above the knee the output is vreg. Below it the output falls by alpha per volt of VDDL,
    because the pair's own imbalance asks for more steering as the output falls, so the
    gap that the detector holds shrinks."""
    s = n * thermal_voltage(temp_c)
    return vreg - alpha * s * np.logaddexp(0, (vreg + vd - np.asarray(vddl, float)) / s)


def dropout(vreg, vddl, temp_c, iload, vd, n, alpha, r_on):
    """The takeover's output, kept under VDDL - Ron I by a smooth min of width VT/4, where the pass device is fully on."""
    ceiling = np.asarray(vddl, float) - r_on * np.asarray(iload, float)
    s = 0.25 * thermal_voltage(temp_c)
    return -s * np.logaddexp(-takeover(vreg, vddl, temp_c, vd, n, alpha) / s, -ceiling / s)


@dataclass
class Regulator:
    vddh0: float
    vddl0: float
    vos0: float
    vos1: float
    vos2: float
    a1: float
    a2: float
    vddl_slope: float
    rout: float
    vd0: float
    vd_t: float
    vd_i: float
    n_dropout: float
    alpha_dropout: float
    r_on: float

    def regulated(self, vref, temp_c, vddh, vddl, iload):
        """vreg = vref + Vos(T) + line(VDDH) + line(VDDL) - Rout I."""
        return (vref + offset(temp_c, self.vos0, self.vos1, self.vos2) + line_vddh(vddh, self.vddh0, self.a1, self.a2)
                + line_vddl(vddl, self.vddl0, self.vddl_slope) - load_drop(iload, self.rout))

    def output(self, vref, temp_c, vddh, vddl, iload):
        vreg = self.regulated(vref, temp_c, vddh, vddl, iload)
        vd = dropout_voltage(temp_c, iload, self.vd0, self.vd_t, self.vd_i)
        return dropout(vreg, vddl, temp_c, iload, vd, self.n_dropout, self.alpha_dropout, self.r_on)


# Noise

def noise_density(frequency, white, corner, pole, order):
    """e(f) = sqrt(S(f)), S = Sw (1 + fc/f) / (1 + (f/fp)^(2m)), V/sqrt(Hz)."""
    f = np.asarray(frequency, float)
    return np.sqrt(white**2 * (1 + corner / f) / (1 + (f / pole) ** (2 * order)))


@dataclass
class Noise:
    white: float
    corner: float
    pole: float
    order: float

    def density(self, frequency):
        return noise_density(frequency, self.white, self.corner, self.pole, self.order)

    def rms(self, f_low=NOISE_BAND_HZ[0], f_high=NOISE_BAND_HZ[1]):
        """Square root of the integral of S(f) over the band, V."""
        # integrate in log f, since the band spans decades
        power, _ = integrate.quad(lambda x: float(self.density(math.exp(x))) ** 2 * math.exp(x),
                                  math.log(f_low), math.log(f_high), limit=200)
        return math.sqrt(power)


# Whole model

@dataclass
class Model:
    generator: tuple
    reference: Reference
    regulator: Regulator
    noise: Noise

    def i0(self, temp_c):
        return generator_current(temp_c, *self.generator)

    def vref(self, temp_c):
        return self.reference.vref(self.i0(temp_c), temp_c)

    def vout(self, temp_c, vddh, vddl, iload):
        return self.regulator.output(self.vref(temp_c), temp_c, vddh, vddl, iload)

    def tc(self, vddh, vddl, iload=TYPICAL_LOAD_A):
        """Slope of VOUT from 0 to 70 C, V/C."""
        return float(self.vout(70.0, vddh, vddl, iload) - self.vout(0.0, vddh, vddl, iload)) / 70.0

    def as_dict(self):
        return {"generator": dict(zip(("r0", "tc1", "tc2"), self.generator)), "reference": asdict(self.reference),
                "regulator": asdict(self.regulator), "noise": asdict(self.noise)}

    @classmethod
    def from_dict(cls, data):
        try:
            generator = data["generator"]
            return cls((generator["r0"], generator["tc1"], generator["tc2"]), Reference(**data["reference"]),
                       Regulator(**data["regulator"]), Noise(**data["noise"]))
        except (KeyError, TypeError) as error:
            raise ModelError(f"model parameters incomplete: {error}") from None


# Fits

@dataclass
class Fit:
    parameters: np.ndarray
    residuals: np.ndarray

    @property
    def worst(self):
        return float(np.max(np.abs(self.residuals)))


def least_squares(function, x, y, guess, bounds=(-np.inf, np.inf), scale=None):
    """curve_fit that raises ModelError when it does not converge."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if y.size < len(guess):
        raise ModelError(f"{y.size} points for {len(guess)} parameters")
    if not np.all(np.isfinite(y)) or not np.all(np.isfinite(x)):
        raise ModelError("a fit was given a value that is not a number")
    # Residuals are weighed by the spread of y, because the solver's gradient
    # tolerance is absolute and stops at once on the uV-sized terms.
    spread = float(np.ptp(y)) or 1.0
    try:
        parameters, _ = optimize.curve_fit(function, x, y, p0=guess, sigma=np.full(y.shape, spread), bounds=bounds,
                                           x_scale=scale if scale is not None else "jac", method="trf", max_nfev=20000)
    except (RuntimeError, ValueError, optimize.OptimizeWarning) as error:
        raise ModelError(f"fit did not converge: {error}") from None
    residuals = y - function(x, *parameters)
    if not np.all(np.isfinite(residuals)):
        raise ModelError("fit ended on a value that is not a number")
    return Fit(parameters, residuals)


def fit_generator(temp_c, i0):
    """R0, tc1, tc2 of R(T) from I0 over temperature."""
    temp_c, i0 = np.asarray(temp_c, float), np.asarray(i0, float)
    if np.any(i0 <= 0):
        raise ModelError("the generator current is not positive at every temperature")
    guess = [float(np.mean(thermal_voltage(temp_c) * math.log(2) / i0)), 0.0, 0.0]
    # fit the log so that every temperature weighs the same share
    fit = least_squares(lambda t, r0, tc1, tc2: np.log(generator_current(t, r0, tc1, tc2)), temp_c, np.log(i0), guess,
                        bounds=([guess[0] / 10, -0.05, -1e-3], [guess[0] * 10, 0.05, 1e-3]), scale=[guess[0], 1e-3, 1e-5])
    return Fit(fit.parameters, i0 - generator_current(temp_c, *fit.parameters))


def fit_reference(temp_c, current, vref, vbe):
    """IS0, NF, EG, XTI of the diode from VBE, and Rs(T) from (vref - VBE)/I."""
    temp_c, current, vref, vbe = (np.asarray(a, float) for a in (temp_c, current, vref, vbe))
    if np.any(current <= 0):
        raise ModelError("the reference current is not positive at every point")
    points = np.vstack([current, temp_c])

    def diode(p, log_is0, nf, eg, xti):
        return base_emitter_voltage(p[0], p[1], math.exp(log_is0), nf, eg, xti)

    # starting values from the currents at the temperature nearest 27 C
    nearest = temp_c[np.argmin(np.abs(temp_c - T0_C))]
    nominal = temp_c == nearest
    if nominal.sum() < 2:
        raise ModelError("the reference table has fewer than two currents at one temperature")
    slope = np.polyfit(np.log(current[nominal]), vbe[nominal], 1)
    nf = slope[0] / thermal_voltage(nearest)
    log_is0 = math.log(current[nominal][0]) - vbe[nominal][0] / (nf * thermal_voltage(nearest))
    diode_fit = least_squares(diode, points, vbe, [log_is0, nf, 1.12, 3.0],
                              bounds=([log_is0 - 20, 0.8, 0.5, -10], [log_is0 + 20, 1.5, 1.5, 20]), scale=[1, 0.01, 0.01, 0.1])
    rs = (vref - vbe) / current
    rs_fit = least_squares(lambda t, r0, tc1, tc2: resistance(t, r0, tc1, tc2), temp_c, rs,
                           [float(np.mean(rs)), 0.0, 0.0], scale=[float(np.mean(rs)), 1e-3, 1e-5])
    log_is0, nf, eg, xti = diode_fit.parameters
    reference = Reference(math.exp(log_is0), nf, eg, xti, *rs_fit.parameters)
    return reference, vref - reference.vref(current, temp_c)


def fit_line(vddh, vout, vddh0):
    """a1, a2 of the VDDH term."""
    return least_squares(lambda v, c, a1, a2: c + line_vddh(v, vddh0, a1, a2), vddh, vout, [float(np.mean(vout)), 0.0, 0.0])


def fit_load(iload, vout):
    """Rout from the output over load."""
    return least_squares(lambda i, c, rout: c - load_drop(i, rout), iload, vout, [float(np.mean(vout)), 0.0], scale=[1e-3, 10])


def fit_dropout(temp_c, vddl, iload, vreg, vout):
    """vd0, vd_t, vd_i, n, alpha and Ron of the takeover from VDDL sweeps, given vreg at each point."""
    points = np.vstack([temp_c, vddl, iload, vreg])

    def model(p, vd0, vd_t, vd_i, n, alpha, r_on):
        return dropout(p[3], p[1], p[0], p[2], dropout_voltage(p[0], p[2], vd0, vd_t, vd_i), n, alpha, r_on)

    return least_squares(model, points, vout, [0.05, 0.0, 0.0, 0.5, 0.6, 1e3],
                         bounds=([-0.5, -0.01, -0.1, 0.05, 0.1, 0.0], [0.5, 0.01, 0.1, 10, 1.0, 1e5]),
                         scale=[0.01, 1e-4, 1e-3, 0.1, 0.1, 1e3])


def fit_offset(temp_c, vos):
    return least_squares(lambda t, v0, v1, v2: offset(t, v0, v1, v2), temp_c, vos, [float(np.mean(vos)), 0.0, 0.0])


def fit_noise(frequency, density):
    """Sw, fc, fp and the roll-off order from the output noise density, fitted on its log up to the band's top."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    keep = frequency <= NOISE_BAND_HZ[1]
    frequency, density = frequency[keep], density[keep]
    if np.any(density <= 0) or np.any(frequency <= 0):
        raise ModelError("the noise table holds a value that is not positive")
    plateau = float(np.median(density[(frequency > 50) & (frequency < 2e3)])) if np.any((frequency > 50) & (frequency < 2e3)) else float(np.median(density))
    guess = [math.log(plateau), math.log(10.0), math.log(3e3), 1.0]

    def log_density(f, log_white, log_corner, log_pole, order):
        return np.log(noise_density(f, math.exp(log_white), math.exp(log_corner), math.exp(log_pole), order))

    fit = least_squares(log_density, frequency, np.log(density), guess, bounds=([-40, -10, 0, 0.3], [0, 20, 25, 4]))
    log_white, log_corner, log_pole, order = fit.parameters
    return Noise(math.exp(log_white), math.exp(log_corner), math.exp(log_pole), order), fit.residuals


# Tables

def read_points(text, tag, columns):
    """Rows of the lines that start with tag, as a dict of arrays. The first column may be 'corner'."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != len(columns) + 1:
            raise ModelError(f"line {number} of the {tag} table has {len(words) - 1} values, not {len(columns)}: {line.strip()}")
        try:
            rows.append([float(word) if word != "corner" else math.nan for word in words[1:]])
        except ValueError:
            raise ModelError(f"line {number} of the {tag} table is not numbers: {line.strip()}") from None
    if not rows:
        raise ModelError(f"no {tag} lines in the table")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(columns)}
