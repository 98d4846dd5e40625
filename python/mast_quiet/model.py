"""Small-signal model of the regulating core."""

import json
import math
from pathlib import Path

import control
import numpy as np

from .measure import MeasurementError, phase_margin

# quantities of the parameter file, with their units
PARAMETERS = {
    "G_E": "S", "p_GE": "Hz",
    "R_EO": "Ohm", "C_E": "F", "C_gsF": "F", "g_EV": "S", "C_EV": "F", "p_EV": "Hz",
    "A_F": "", "p_BO": "Hz", "b_G": "", "k_GV": "",
    "g_mP": "S", "r_dsP": "Ohm", "r_oP": "Ohm", "C_gdP": "F", "C_sdP": "F", "C_dP": "F",
    "N": "", "R_S": "Ohm", "R_FI": "Ohm", "C_FI": "F", "G_I": "S", "p_GI": "Hz",
    "beta": "", "C_O": "F", "ESR": "Ohm", "L_ESL": "H",
}

s = control.tf("s")


class ModelError(Exception):
    """The parameter file cannot give a model."""


def load_parameters(path):
    """Read a parameter file written by the model bench; every quantity must be a finite number."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a JSON parameter file ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("parameters"), dict):
        raise ModelError(f"{path}: no 'parameters' table")
    return check_parameters(data["parameters"], str(path))


def check_parameters(parameters, where="parameters"):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"{where}: missing {', '.join(missing)}")
    values = {}
    for name in PARAMETERS:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{where}: {name} is not a finite number ({value!r})")
        values[name] = float(value)
    for name in ("R_EO", "C_E", "A_F", "p_BO", "g_mP", "N", "R_S", "R_FI", "C_FI", "beta", "C_O"):
        if values[name] <= 0:
            raise ModelError(f"{where}: {name} must be positive, not {values[name]:g}")
    return values


def pole(frequency):
    return 1 / (1 + s / (2 * math.pi * frequency))


class Regulator:
    """The core as node equations at E, G, VOUT, SENSE and HP, each block a transfer function."""

    def __init__(self, parameters):
        p = check_parameters(parameters)
        self.p = p

        # OTA and G_I, Norton currents into E
        self.g_e = p["G_E"] * pole(p["p_GE"]) if p["p_GE"] > 0 else p["G_E"] + 0 * s
        self.g_i = p["G_I"] * pole(p["p_GI"]) if p["p_GI"] > 0 else p["G_I"] + 0 * s

        # E: R_EO and C_E to quiet nodes, the follower's C_gs to G, g_EV and C_EV to VIN
        # C_EV reaches VIN partly through the mirror's cascode, so it falls off above p_EV.
        self.y_e = 1 / p["R_EO"] + s * p["C_E"]
        self.y_gs = s * p["C_gsF"]
        self.y_ev = p["g_EV"] + s * p["C_EV"] * pole(p["p_EV"]) if p["p_EV"] > 0 else p["g_EV"] + s * p["C_EV"]

        # follower, with E driven and with VIN driven at E held
        tau_bo = 1 / (2 * math.pi * p["p_BO"])
        self.a_f = p["A_F"] / (1 + s * tau_bo)
        self.b_f = (p["b_G"] + p["k_GV"] * s * tau_bo) / (1 + s * tau_bo)

        # pass drain current from G, VIN and VOUT
        self.y_pg = -p["g_mP"] + s * p["C_gdP"]
        self.y_pv = p["g_mP"] + 1 / p["r_dsP"] + s * p["C_sdP"]
        self.y_po = -1 / p["r_oP"] - s * p["C_dP"]

        # high-pass from SENSE to the G_I input
        tau_fi = p["R_FI"] * p["C_FI"]
        self.high_pass = s * tau_fi / (1 + s * tau_fi)

        # output capacitor with its ESR and ESL
        self.y_out = s * p["C_O"] / (1 + s * p["C_O"] * p["ESR"] + s**2 * p["C_O"] * p["L_ESL"])

    def solve(self, freq, vin=0.0, ota_input=None, gi_input=None, hold_out=False):
        """Node voltages per unit source at each frequency.

        ota_input and gi_input, where given, replace VFB at the OTA and HP at G_I (a broken loop).
        Returns a dict of complex arrays: e, g, out, sense (SENSE - VOUT) and hp (HP - VOUT).
        """
        freq = np.asarray(freq, dtype=float)
        x = 2j * np.pi * freq
        ev = {name: np.asarray(getattr(self, name)(x), dtype=complex)
              for name in ("g_e", "g_i", "y_e", "y_gs", "y_ev", "a_f", "b_f", "y_pg", "y_pv", "y_po",
                           "high_pass", "y_out")}
        beta, n, r_s = self.p["beta"], self.p["N"], self.p["R_S"]
        result = {name: np.zeros(len(freq), dtype=complex) for name in ("e", "g", "out", "sense", "hp")}

        for k in range(len(freq)):
            v = {name: value[k] for name, value in ev.items()}
            matrix = np.zeros((5, 5), dtype=complex)
            source = np.zeros(5, dtype=complex)
            e, g, out, sense, hp = range(5)

            # E: its admittances against the OTA and G_I currents and VIN's coupling
            matrix[0, e] = v["y_e"] + v["y_gs"]
            matrix[0, g] = -v["y_gs"]
            source[0] = v["y_ev"] * vin
            if ota_input is None:
                matrix[0, out] -= v["g_e"] * beta
            else:
                source[0] += v["g_e"] * ota_input
            if gi_input is None:
                matrix[0, hp] -= v["g_i"]
            else:
                source[0] += v["g_i"] * gi_input

            # G: the follower
            matrix[1, g] = 1
            matrix[1, e] = -v["a_f"]
            source[1] = v["b_f"] * vin

            # VOUT: pass and sense currents into the output capacitor
            if hold_out:
                matrix[2, out] = 1
            else:
                share = 1 + 1 / n
                matrix[2, out] = v["y_out"] - v["y_po"]
                matrix[2, g] = -v["y_pg"] * share
                source[2] = v["y_pv"] * share * vin

            # SENSE: the sense finger's copy through R_S
            matrix[3, sense] = 1
            matrix[3, g] = -v["y_pg"] * r_s / n
            source[3] = v["y_pv"] * r_s / n * vin

            # HP: the high-pass
            matrix[4, hp] = 1
            matrix[4, sense] = -v["high_pass"]

            solution = np.linalg.solve(matrix, source)
            for index, name in enumerate(result):
                result[name][k] = solution[index]
        return result

    def supply_gain(self, freq):
        """VOUT / VIN with both loops closed."""
        return self.solve(freq, vin=1.0)["out"]

    def gate_tracking(self, freq):
        """G / VIN with both loops open and VOUT held, as the pass device sees its gate."""
        return self.solve(freq, vin=1.0, ota_input=0.0, gi_input=0.0, hold_out=True)["g"]

    def vloop(self, freq):
        """V-loop gain -VFB / OTA input with the I loop closed."""
        return -self.p["beta"] * self.solve(freq, ota_input=1.0)["out"]

    def iloop(self, freq):
        """I-loop gain -(HP - VOUT) / G_I input with the V loop open."""
        return -self.solve(freq, ota_input=0.0, gi_input=1.0)["hp"]

    def psr_db(self, at_hz):
        return -20 * math.log10(abs(self.supply_gain([at_hz])[0]))

    def margins(self, freq):
        """Phase margins of the V loop and the I loop, as the loop bench measures them."""
        try:
            return phase_margin(freq, self.vloop(freq)), phase_margin(freq, self.iloop(freq))
        except MeasurementError as error:
            raise ModelError(f"loop gain: {error}") from None


def sweep(start=10.0, stop=100e6, per_decade=40):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


# block responses that the fit needs, each a complex vector over frequency
RESPONSES = ("z_e", "a_f", "h_ev", "b_f", "g_e", "g_i", "y_pass_g", "y_pass_vin", "y_pass_out",
             "y_sense_g", "r_sense", "z_hp", "beta_ac")

# bands of the fits, Hz
LOW_BAND = (10.0, 1e3)
FIT_BAND = (1e3, 2e6)
HIGH_PASS_BAND = (10.0, 1e5)


def _band(freq, values, band):
    keep = (freq >= band[0]) & (freq <= band[1])
    if keep.sum() < 3:
        raise ModelError(f"fewer than three points between {band[0]:g} and {band[1]:g} Hz")
    return freq[keep], values[keep]


def _least_squares(columns, target, weight):
    """Real unknowns x of sum(columns * x) = target, complex rows split into real and imaginary parts."""
    matrix = np.column_stack(columns) / weight[:, None]
    rhs = target / weight
    stacked = np.vstack([matrix.real, matrix.imag])
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate([rhs.real, rhs.imag]), rcond=None)
    return solution


def _low(freq, values):
    return float(np.median(_band(freq, values, LOW_BAND)[1].real))


def fit_single_pole(freq, values, band=FIT_BAND):
    """Gain and pole (Hz) of g / (1 + s / p), from g = g0 - s tau g by least squares."""
    freq, values = _band(freq, values, band)
    x = 2j * np.pi * freq
    g0, tau = _least_squares([np.ones_like(x), -x * values], values, np.abs(values))
    if tau <= 0:
        return float(g0), 0.0
    return float(g0), float(1 / (2 * np.pi * tau))


def fit_parameters(responses, esr, board):
    """Model parameters from the block responses; board holds C_O and L_ESL of the output network."""
    missing = [name for name in RESPONSES if name not in responses]
    if missing:
        raise ModelError(f"block responses missing: {', '.join(missing)}")
    data = {name: (np.asarray(f, dtype=float), np.asarray(v, dtype=complex)) for name, (f, v) in responses.items()}
    p = {}

    # OTA and G_I
    p["G_E"], p["p_GE"] = fit_single_pole(*data["g_e"])
    p["G_I"], p["p_GI"] = fit_single_pole(*data["g_i"])

    # follower: A_F (1 + s tau) = A_F0, then B_F (1 + s tau) = b_G + k_GV s tau
    freq, a_f = _band(*data["a_f"], FIT_BAND)
    x = 2j * np.pi * freq
    p["A_F"], tau_bo = _least_squares([np.ones_like(x), -x * a_f], a_f, np.abs(a_f))
    p["p_BO"] = 1 / (2 * np.pi * tau_bo)
    freq, b_f = _band(*data["b_f"], FIT_BAND)
    x = 2j * np.pi * freq
    p["b_G"], p["k_GV"] = _least_squares([np.ones_like(x), x * tau_bo], b_f * (1 + x * tau_bo),
                                         np.abs(b_f * (1 + x * tau_bo)))
    a_model = p["A_F"] / (1 + x * tau_bo)
    b_model = (p["b_G"] + p["k_GV"] * x * tau_bo) / (1 + x * tau_bo)

    # E: 1 / Z_E = 1 / R_EO + s C_E + s C_gsF (1 - A_F), and H_EV / Z_E = g_EV + s C_EV + s C_gsF B_F
    freq, z_e = _band(*data["z_e"], FIT_BAND)
    y_e = 1 / z_e
    conductance, p["C_E"], p["C_gsF"] = _least_squares([np.ones_like(x), x, x * (1 - a_model)], y_e, np.abs(y_e))
    p["R_EO"] = 1 / conductance
    _, h_ev = _band(*data["h_ev"], FIT_BAND)
    y_ev = h_ev * y_e - x * p["C_gsF"] * b_model
    p["g_EV"], slope, tau_ev = _least_squares([np.ones_like(x), x, -x * y_ev], y_ev, np.abs(h_ev * y_e))
    p["C_EV"] = slope - p["g_EV"] * tau_ev
    p["p_EV"] = 1 / (2 * np.pi * tau_ev) if tau_ev > 0 else 0.0

    # pass device and sense finger
    p["g_mP"] = -_low(*data["y_pass_g"])
    p["r_dsP"] = 1 / (_low(*data["y_pass_vin"]) - p["g_mP"])
    p["r_oP"] = -1 / _low(*data["y_pass_out"])
    for name, key, sign in (("C_gdP", "y_pass_g", 1), ("C_sdP", "y_pass_vin", 1), ("C_dP", "y_pass_out", -1)):
        freq, values = _band(*data[key], FIT_BAND)
        p[name] = sign * float(np.median(values.imag / (2 * np.pi * freq)))
    p["N"] = _low(*data["y_pass_g"]) / _low(*data["y_sense_g"])
    p["R_S"] = _low(*data["r_sense"])

    # high-pass: 1 / Z_HP = 1 / R_FI + s C_FI while R_S is small against C_FI
    freq, z_hp = _band(*data["z_hp"], HIGH_PASS_BAND)
    x = 2j * np.pi * freq
    conductance, p["C_FI"] = _least_squares([np.ones_like(x), x], 1 / z_hp, np.abs(1 / z_hp))
    p["R_FI"] = 1 / conductance

    # divider and output network
    p["beta"] = _low(*data["beta_ac"])
    p["C_O"] = board["C_O"]
    p["L_ESL"] = board["L_ESL"]
    p["ESR"] = esr
    return {name: float(p[name]) for name in PARAMETERS}


def write_parameters(path, parameters, **about):
    """Write the parameter file, with the run's conditions and source beside the values."""
    check_parameters(parameters)
    Path(path).write_text(json.dumps({**about, "units": PARAMETERS, "parameters": parameters}, indent=1) + "\n")
