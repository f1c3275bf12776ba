# ============================================================================
# model_fit.py  parameters of the switch-delay model from block benches
# ============================================================================

import math
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from . import MeasurementError, spice_run, waveform

BENCHES = spice_run.ROOT / "benches" / "model"
BOLTZMANN_OVER_CHARGE = 8.617333e-5
RELEASE_SHARE = 0.5
VCTL_SHARE = 0.94
TIMING_CODE = 4
TIMING_COLUMNS = ["time", "ac", "cmp", "gate", "short_on", "short_off", "sign", "clock", "ictl"]


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def crossing(time, signal, level, rising, after=0.0, what="signal"):
    """First interpolated instant after 'after' at which signal passes level."""
    shifted = signal - level
    if rising:
        found = np.nonzero((time[:-1] >= after) & (shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    else:
        found = np.nonzero((time[:-1] >= after) & (shifted[:-1] > 0) & (shifted[1:] <= 0))[0]
    if not len(found):
        edge = "rise" if rising else "fall"
        raise MeasurementError(f"{what} does not {edge} through {level:.4g} after {after * 1e9:.2f} ns")
    index = found[0]
    share = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + share * (time[index + 1] - time[index])


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------

def ladder_segments(trips):
    """Fixed part and the three segments of a ladder, least squares over the codes.

    trips holds the trip at codes 0 to 7, as the distance from ground that
    the ladder adds. The largest residual is returned in the same unit.
    """
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (8,) or not np.all(np.isfinite(trips)):
        raise MeasurementError("a ladder needs a finite trip at each of the eight codes")
    codes = np.arange(8)
    design = np.column_stack([np.ones(8), codes & 1, (codes >> 1) & 1, (codes >> 2) & 1])
    solution, *_ = np.linalg.lstsq(design, trips, rcond=None)
    residual = float(np.max(np.abs(design @ solution - trips)))
    return solution, residual


def channel(resistance_high, resistance_low, gate_high, gate_low, threshold):
    """Exponent of the conductance against the overdrive, from two gate drives."""
    if min(resistance_high, resistance_low) <= 0 or resistance_low <= resistance_high:
        raise MeasurementError("the on-resistance must be positive and fall with the gate drive")
    if not 0 < threshold < gate_low:
        raise MeasurementError(f"threshold {threshold:.3f} V lies outside the gate drives")
    exponent = math.log(resistance_low / resistance_high) / math.log((gate_high - threshold) / (gate_low - threshold))
    if not 0.2 < exponent < 3:
        raise MeasurementError(f"conductance exponent {exponent:.2f} out of range")
    return exponent


def diode(drop_low, drop_high, current_low, current_high, temperature):
    """Saturation current and ideality from the drops at two currents."""
    thermal = BOLTZMANN_OVER_CHARGE * (temperature + 273.15)
    ideality = (drop_high - drop_low) / (thermal * math.log(current_high / current_low))
    if not 0.5 < ideality < 10:
        raise MeasurementError(f"body diode ideality {ideality:.2f} out of range")
    return current_low / math.exp(drop_low / (ideality * thermal)), ideality


def timing(table, on_trip, off_trip, vth, supply, logic_supply):
    """Lags of one half from the drain ramps of half_timing.sp.

    on_trip and off_trip are the static trips at the timing code, as drain
    voltages (the off trip below ground, so negative).
    """
    columns = waveform.read(table, TIMING_COLUMNS)
    time = columns["time"]
    half, logic_half = supply / 2, logic_supply / 2

    def at(name, level, rising, after=0.0):
        return crossing(time, columns[name], level, rising, after, name)

    # turn-on
    ac_on = at("ac", on_trip, False)
    cmp_rise = at("cmp", half, True, ac_on - 1e-9)
    gate_rise = at("gate", half, True, cmp_rise)
    edge_rise = at("gate", 0.9 * supply, True, cmp_rise) - at("gate", 0.1 * supply, True, cmp_rise)
    ac_zero_fall = at("ac", 0.0, False)
    offset_in = at("short_off", half, False, gate_rise)

    # turn-off
    ac_off = at("ac", off_trip, True, offset_in)
    cmp_fall = at("cmp", half, False, ac_off - 1e-9)
    gate_fall = at("gate", half, False, cmp_fall)
    edge_fall = at("gate", 0.1 * supply, False, cmp_fall) - at("gate", 0.9 * supply, False, cmp_fall)
    ac_zero_rise = at("ac", 0.0, True, offset_in)
    ac_release = at("ac", RELEASE_SHARE * supply, True, gate_fall)
    offset_back = at("short_on", half, False, ac_release - 1e-9)

    # sampling
    sign_rise = at("sign", logic_half, True, ac_zero_fall - 1e-9)
    sign_fall = at("sign", logic_half, False, ac_zero_rise - 1e-9)
    gate_on = at("gate", vth, True)
    gate_off = at("gate", vth, False, gate_rise)
    clock_rise = at("clock", logic_half, True, gate_on - 1e-9)
    clock_fall = at("clock", logic_half, False, gate_off - 1e-9)

    # driver charge above the idle current, over the pulse
    idle = time < ac_on - 2e-9
    if np.count_nonzero(idle) < 10:
        raise MeasurementError("half_timing: no idle span before the turn-on")
    base = float(np.mean(columns["ictl"][idle]))
    span = (time >= ac_on - 1e-9) & (time <= gate_fall + 3e-9)
    charge = float(trapezoid(columns["ictl"][span] - base, time[span]))

    lags = {
        "t_comp_on": cmp_rise - ac_on,
        "t_drv_rise": gate_rise - cmp_rise,
        "t_guard": offset_in - gate_rise,
        "t_comp_off": cmp_fall - ac_off,
        "t_drv_fall": gate_fall - cmp_fall,
        "t_unlock": offset_back - ac_release,
        "t_sign_rise": sign_rise - ac_zero_fall,
        "t_sign_fall": sign_fall - ac_zero_rise,
        "t_clock_rise": clock_rise - gate_on,
        "t_clock_fall": clock_fall - gate_off,
        "t_gate_rise": edge_rise,
        "t_gate_fall": edge_fall,
    }
    late = {name: value for name, value in lags.items() if not 0 < value < 20e-9}
    if late:
        raise MeasurementError("half_timing: lags out of range: " + ", ".join(f"{n} {v * 1e9:.2f} ns" for n, v in late.items()))
    if charge <= 0:
        raise MeasurementError("half_timing: the pulse draws no charge from the control supply")
    lags["c_drive"] = charge / supply
    return lags


# ---------------------------------------------------------------------------
# Block benches at the corner
# ---------------------------------------------------------------------------

def fit(corner):
    """Run the block benches at the corner and return the model parameters,
    with the raw figures that they came from."""
    folder = corner.folder
    vpk, vdd, temp = corner.params["vpk"], corner.params["vdd"], corner.params["temp"]
    supply = VCTL_SHARE * vpk

    ladder = spice_run.figures(
        spice_run.simulate(spice_run.compose(BENCHES / "ladder.sp", corner, "fit_ladder"), folder),
        [f"on_trip_mv_{code}" for code in range(8)] + [f"off_trip_mv_{code}" for code in range(8)])
    switches = spice_run.figures(
        spice_run.simulate(spice_run.compose(BENCHES / "switches.sp", corner, "fit_switches"), folder),
        ["rn_ohm_high", "rn_ohm_low", "rp_ohm_high", "rp_ohm_low", "vgs_high", "vgs_low", "vsg_high", "vsg_low",
         "vth_n", "vth_p",
         "vn_diode_1ma", "vn_diode_10ma", "vp_diode_1ma", "vp_diode_10ma"])
    control = spice_run.figures(
        spice_run.simulate(spice_run.compose(BENCHES / "control.sp", corner, "fit_control"), folder),
        ["c_term_pf", "i_pd_na", "i_active_ua", "i_sense_ua", "t_bias_ns"])
    spice_run.simulate(spice_run.compose(BENCHES / "half_timing.sp", corner, "fit_half_timing"), folder)

    on, on_residual = ladder_segments([ladder[f"on_trip_mv_{code}"] * 1e-3 for code in range(8)])
    off, off_residual = ladder_segments([-ladder[f"off_trip_mv_{code}"] * 1e-3 for code in range(8)])

    vth_n, vth_p = switches["vth_n"], switches["vth_p"]
    alpha_n = channel(switches["rn_ohm_high"], switches["rn_ohm_low"], switches["vgs_high"], switches["vgs_low"], vth_n)
    alpha_p = channel(switches["rp_ohm_high"], switches["rp_ohm_low"], switches["vsg_high"], switches["vsg_low"], vth_p)
    is_n, n_n = diode(switches["vn_diode_1ma"], switches["vn_diode_10ma"], 1e-3, 10e-3, temp)
    is_p, n_p = diode(switches["vp_diode_1ma"], switches["vp_diode_10ma"], 1e-3, 10e-3, temp)

    code_trip_on = ladder[f"on_trip_mv_{TIMING_CODE}"] * 1e-3
    code_trip_off = ladder[f"off_trip_mv_{TIMING_CODE}"] * 1e-3
    lags = timing(folder / "half_timing.txt", code_trip_on, code_trip_off, vth_n, supply, vdd)

    params = {
        **{name: value for name, value in lags.items()},
        "on_fixed": on[0], "on_seg1": on[1], "on_seg2": on[2], "on_seg4": on[3],
        "off_fixed": off[0], "off_seg1": off[1], "off_seg2": off[2], "off_seg4": off[3],
        "r_nmos": switches["rn_ohm_high"], "v_ref_n": switches["vgs_high"], "vth_n": vth_n, "alpha_n": alpha_n,
        "is_n": is_n, "n_n": n_n,
        "r_pmos": switches["rp_ohm_high"], "v_ref_p": switches["vsg_high"], "vth_p": vth_p, "alpha_p": alpha_p,
        "is_p": is_p, "n_p": n_p,
        "c_term": control["c_term_pf"] * 1e-12,
        "i_active": control["i_active_ua"] * 1e-6,
        "i_pd": control["i_pd_na"] * 1e-9,
        # A sign path that draws nothing of its own reads a fraction of a uA
        # either way (-0.20 uA at tt with SENSE_EN unused).
        "i_sense": max(control["i_sense_ua"], 0.0) * 1e-6,
        "t_bias": control["t_bias_ns"] * 1e-9,
    }
    quality = {"on_fit_residual_mv": on_residual * 1e3, "off_fit_residual_mv": off_residual * 1e3}
    return params, quality


def card(params, path, name="rect_model"):
    """The .model card of the fitted parameters, one a line."""
    lines = [f"* rect_model card written by pirogue_meas.model_fit at this corner",
             f".model {name} pirogue_rect_va"]
    lines += [f"+ {key:<12} = {value:.6e}" for key, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


# Figures printed from a fit, with their units
PRINTED = {
    "on_fixed": ("fit_on_fixed_mv", 1e3), "on_seg1": ("fit_on_lsb_mv", 1e3),
    "off_fixed": ("fit_off_fixed_mv", 1e3), "off_seg1": ("fit_off_lsb_mv", 1e3),
    "t_comp_on": ("fit_t_comp_on_ns", 1e9), "t_comp_off": ("fit_t_comp_off_ns", 1e9),
    "t_drv_rise": ("fit_t_drv_rise_ns", 1e9), "t_drv_fall": ("fit_t_drv_fall_ns", 1e9),
    "r_nmos": ("fit_r_nmos_ohm", 1), "r_pmos": ("fit_r_pmos_ohm", 1),
    "c_drive": ("fit_c_drive_pf", 1e12), "i_active": ("fit_i_active_ua", 1e6),
    "i_sense": ("fit_i_sense_ua", 1e6),
}


def printed(params, quality):
    found = {label: params[name] * scale for name, (label, scale) in PRINTED.items()}
    found.update({f"fit_{name}": value for name, value in quality.items()})
    return found
