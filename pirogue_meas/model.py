# ============================================================================
# model.py  model bench: fit, then model against transistors
# ============================================================================

import argparse
import sys

from . import model_fit, rect, report, spice_run, waveform

RECT_DECK = spice_run.ROOT / "benches" / "rect.sp"
MODEL_WRAPPER = spice_run.ROOT / "spice" / "pirogue_rect_model.spice"

# Fixed codes hold from 10 ns, so the transistors settle within the drift
# check in a shorter run, at ten times the default charge tolerance up to
# the last 1.55 us as in a calibrated run. The model's edges are sharp, so
# its runs take a 100 ps largest step, without which the turn-on jitters by
# 0.1 ns from cycle to cycle and VRECT wanders with the level loop for 10 us.
TRANSISTOR_TSTOP = "3u"
TRANSISTOR_TFINE = "1.45u"
MODEL_TSTOP      = "14u"
MODEL_TMAX       = "100p"


def rect_run(corner, name, model, overrides):
    """One rect bench run, on the model or on the transistors; its figures."""
    extra, dropped = (), ()
    if model:
        extra = (f".include {MODEL_WRAPPER}", f".include {corner.folder / 'card.spice'}")
        dropped = ("pirogue_rect.spice", "rect_supply.spice")
    _, table = spice_run.run_deck(RECT_DECK, corner, name, overrides, "rect.txt", extra, dropped)
    cal = int(overrides.get("cal", 1))
    return rect.figures(waveform.read(table, rect.COLUMNS), corner.params["vpk"], 8,
                        rect.read_thresholds(corner.folder / "thresholds.txt"), cal, logic_supply=not model)


def fitted(corner):
    """Fit the model at the corner and write its card."""
    spice_run.prepare(corner, model=True)
    params, quality = model_fit.fit(corner)
    model_fit.card(params, corner.folder / "card.spice")
    return params, quality


def bench(corner):
    params, quality = fitted(corner)

    # The model's own search sets each half's codes, then both run at those
    # codes with CAL_BUSY low, as after a search, though the transistors'
    # run ends before a search beside it would.
    calibrated = rect_run(corner, "model_calibrated", True, {"tstop": MODEL_TSTOP, "tmax": MODEL_TMAX})
    fixed = {"cal": 0, "code_on": calibrated["code_on_a"], "code_off": calibrated["code_off_a"],
             "code_on_b": calibrated["code_on_b"], "code_off_b": calibrated["code_off_b"], "busy": 0}
    model = rect_run(corner, "model_fixed", True, {**fixed, "tstop": MODEL_TSTOP, "tmax": MODEL_TMAX})
    transistors = rect_run(corner, "transistor_fixed", False, {**fixed, "tstop": TRANSISTOR_TSTOP,
                                                                         "tfine": TRANSISTOR_TFINE})

    return {
        "pce_error_pts": abs(model["pce_pct"] - transistors["pce_pct"]),
        "pce_model_pct": model["pce_pct"],
        "pce_transistor_pct": transistors["pce_pct"],
        "pce_model_calibrated_pct": calibrated["pce_pct"],
        "vcr_model": model["vcr"],
        "vcr_transistor": transistors["vcr"],
        "control_power_model_mw": model["control_power_mw"],
        "control_power_transistor_mw": transistors["control_power_mw"],
        **{f"model_{name}": calibrated[name] for name in rect.CODES},
        "model_cal_end_cycle": calibrated["cal_end_cycle"],
        **model_fit.printed(params, quality),
    }


def main(argv=None):
    argparse.ArgumentParser(description="model bench: fit at the corner, then model against transistors").parse_args(argv)
    return report.run(lambda: bench(spice_run.Corner.from_environment()))


if __name__ == "__main__":
    sys.exit(main())
