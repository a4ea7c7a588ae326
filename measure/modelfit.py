import numpy as np
from scipy.optimize import least_squares

from measure.signals import MeasureError

PARAMETERS = ("rin", "lin", "cin", "cz_high", "cz_low", "tau", "rout", "rf_high", "rf_low")
FITTED = ("rin", "lin", "cin", "cz_high", "cz_low", "tau", "rout")
FIT_TOP_HZ = 1e9
RZ = 2e6  # closed-loop responses do not see it above about 100 kohm

# Starting values and bounds, in ohm, henry, farad and second.
INITIAL = {"rin": 120.0, "lin": 50e-9, "cin": 1e-12, "cz_high": 0.6e-12, "cz_low": 4.5e-12,
           "tau": 0.5e-9, "rout": 90.0}
LOWER = {"rin": 5.0, "lin": 1e-12, "cin": 1e-15, "cz_high": 0.05e-12, "cz_low": 0.5e-12,
         "tau": 1e-12, "rout": 1.0}
UPPER = {"rin": 2e3, "lin": 1e-6, "cin": 20e-12, "cz_high": 5e-12, "cz_low": 20e-12,
         "tau": 5e-9, "rout": 1e3}

# Printed figures: name, scale and unit.
PRINTED = [("rin", 1, "ohm"), ("lin", 1e9, "nh"), ("cin", 1e12, "pf"), ("cz_high", 1e12, "pf"),
           ("cz_low", 1e12, "pf"), ("tau", 1e9, "ns"), ("rout", 1, "ohm"), ("rf_high", 1, "ohm"),
           ("rf_low", 1, "ohm"), ("vos", 1e3, "mv"), ("fit_rms", 1, "log")]


def fit_complex(frequency, curves, model, initial, lower, upper):
    """Least squares on log magnitude and phase of every curve at once.

    curves is a list of measured complex arrays on frequency, model(values)
    returns the same list for a parameter vector. Parameters are fitted as
    logarithms, so each moves on its own scale.
    """
    frequency = np.asarray(frequency, dtype=float)
    measured = [np.asarray(curve, dtype=complex) for curve in curves]
    for curve in measured:
        if curve.shape != frequency.shape:
            raise MeasureError("a curve and its frequencies differ in length")
        if not np.all(np.isfinite(curve)) or np.any(curve == 0):
            raise MeasureError("a curve holds a zero or a value that is not finite")
    start = np.log(np.asarray(initial, dtype=float))
    bounds = (np.log(np.asarray(lower, dtype=float)), np.log(np.asarray(upper, dtype=float)))

    def residual(logs):
        modelled = model(np.exp(logs))
        parts = []
        for got, want in zip(modelled, measured):
            ratio = got / want
            parts.append(np.log(np.abs(ratio)))
            parts.append(np.angle(ratio))
        return np.concatenate(parts)

    result = least_squares(residual, np.clip(start, *bounds), bounds=bounds, x_scale=1.0,
                           xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=20000)
    if not result.success:
        raise MeasureError(f"the fit did not converge: {result.message}")
    error = residual(result.x)
    return np.exp(result.x), float(np.sqrt(np.mean(error ** 2)))


def one_pole(frequency, gain, pole_hz):
    return gain / (1 + 1j * np.asarray(frequency) / pole_hz)


def fit_one_pole(frequency, response):
    """Gain and pole of a single-pole response."""
    response = np.asarray(response, dtype=complex)
    gain = abs(response[0])
    corner = float(np.asarray(frequency)[np.argmin(np.abs(np.abs(response) - gain / np.sqrt(2)))])
    values, rms = fit_complex(frequency, [response], lambda p: [one_pole(frequency, p[0], p[1])],
                              [gain, corner], [gain / 100, corner / 100], [gain * 100, corner * 100])
    return {"gain": values[0], "pole_hz": values[1], "rms": rms}


# AMPLIFIER MODEL
# The equations of model/cfa_tia.va in the frequency domain. The error
# current (anode - vref) / (rin + s lin) drives rz || cz, a further pole tau
# follows, and the output buffer has rout. fb is joined to vout.

def closed_loop(frequency, values, high, y_source, y_load):
    """Transimpedance vout / i(anode) of the loop closed through fb."""
    s = 2j * np.pi * np.asarray(frequency)
    gf = 1 / values["rf_high"] if high else 1 / values["rf_low"]
    cz = values["cz_high"] if high else values["cz_low"]
    rin = values["rin"] + s * values["lin"]
    rout = values["rout"]
    forward = 1 / (1 / values.get("rz", RZ) + s * cz) / (1 + s * values["tau"]) / rin
    ratio = (gf - forward / rout) / (1 / rout + y_load + gf)
    return ratio / (1 / rin + s * values["cin"] + y_source + gf * (1 - ratio))


def fit_amplifier(frequency, zt, y_sipm, y_load):
    """Model parameters from four closed-loop transimpedances.

    zt maps (high, with_sipm) to the measured vout / i(anode), each run with
    the channel's load on vout. The feedback resistances are the
    transimpedances at the lowest frequency, so the fit keeps the gain.
    """
    cases = [(True, True), (True, False), (False, True), (False, False)]
    missing = [case for case in cases if case not in zt]
    if missing:
        raise MeasureError(f"no transimpedance for {missing}")
    fixed = {"rz": RZ, "rf_high": float(abs(zt[(True, False)][0])),
             "rf_low": float(abs(zt[(False, False)][0]))}

    def model(vector):
        values = dict(fixed, **dict(zip(FITTED, vector)))
        return [closed_loop(frequency, values, high, y_sipm if sipm else 0.0, y_load)
                for high, sipm in cases]

    vector, rms = fit_complex(frequency, [zt[case] for case in cases], model,
                              [INITIAL[name] for name in FITTED], [LOWER[name] for name in FITTED],
                              [UPPER[name] for name in FITTED])
    fitted = dict(fixed, **dict(zip(FITTED, vector)))
    fitted["fit_rms"] = rms
    return fitted


def load_network(frequency, admittance):
    """A capacitor beside a series RC that fits the load on vout.

    The stretcher's input filter is the series branch, so one capacitor
    alone reads its capacitance only below its corner.
    """
    admittance = np.asarray(admittance, dtype=complex)
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency

    def model(values):
        direct, resistance, series = values
        return [s * direct + s * series / (1 + s * resistance * series)]

    values, rms = fit_complex(frequency, [admittance], model, [0.1e-12, 500.0, 1e-12],
                              [1e-15, 1.0, 1e-15], [20e-12, 1e5, 20e-12])
    return {"c_direct": values[0], "r_series": values[1], "c_series": values[2], "load_rms": rms}
