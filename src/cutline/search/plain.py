"""Plain Optuna over raw widths and lengths: no model, no Routh check, every trial simulated."""
from __future__ import annotations

from cutline.models import two_stage
from cutline.models.common import Device, ModelError, Prediction, fingers, same_fingers
from cutline.search.rules import MODEL_ERRORS
from cutline.search.space import INTEGERS, space

# (low, high, step) of each raw variable of two_stage; widths are each device's total. The ranges
# hold the hand sizing and the committed design with room on both sides.
FLOATS = {
    "w_um.pair": (2.0, 60.0, 0.1), "l_um.pair": (0.5, 5.0, 0.01),
    "w_um.mirror": (2.0, 100.0, 0.1), "l_um.mirror": (0.5, 3.0, 0.01),
    "w_um.second": (10.0, 300.0, 0.5), "l_um.second": (0.3, 1.5, 0.01),
    "w_um.bias": (1.0, 30.0, 0.1), "l_um.bias": (1.0, 5.0, 0.01),
    "rz_kohm": (0.2, 20.0, 0.1),
}
# fingers near this wide, as the model's middle choice
FINGER_UM = 6.0


def distributions(spec) -> dict:
    """The raw variables, with the bias current, Cc and the mirror ratios of the model's space."""
    from optuna.distributions import FloatDistribution, IntDistribution

    guided = space(spec)
    found = {name: FloatDistribution(low, high, step=step) for name, (low, high, step) in FLOATS.items()}
    for name in ("ibias_ua", "cc_pf"):
        low, high, step = guided[name]
        found[name] = FloatDistribution(low, high, step=step)
    for name in INTEGERS:
        found[name] = IntDistribution(*guided[name])
    return found


def sizing(params: dict, passives) -> two_stage.Sizing:
    """The netlist's sizes from raw variables (an NMOS pair, as the model's space draws)."""
    n, p = two_stage.NMOS, two_stage.PMOS
    m1 = fingers("XM1", n, params["w_um.pair"], params["l_um.pair"], FINGER_UM, even=True)
    m3 = fingers("XM3", p, params["w_um.mirror"], params["l_um.mirror"], FINGER_UM)
    m6 = fingers("XM6", p, params["w_um.second"], params["l_um.second"], FINGER_UM)
    m8 = fingers("XM8", n, params["w_um.bias"], params["l_um.bias"], FINGER_UM)
    devices = {"XM1": m1, "XM2": Device("XM2", n, m1.finger_um, m1.ng, m1.l_um),
               "XM3": m3, "XM4": Device("XM4", p, m3.finger_um, m3.ng, m3.l_um),
               "XM5": same_fingers("XM5", m8, m8.ng * int(params["ratio_tail"])),
               "XM6": m6,
               "XM7": same_fingers("XM7", m8, m8.ng * int(params["ratio_second"])),
               "XM8": m8}
    rz_l = max(0.5, round(passives.rppd_length_um(params["rz_kohm"] * 1e3) / 0.01) * 0.01)
    cc_side = round(passives.cmim_side_um(params["cc_pf"] * 1e-12) / 0.01) * 0.01
    return two_stage.Sizing("nmos", devices, round(rz_l, 2), 1.0, round(cc_side, 2),
                            float(params["ibias_ua"]), "raw")


def step(trial, inputs):
    """A raw trial: sizes, and the model read only for the offset row, which has no bench in a
    trial; its benches run at every judged corner whatever the model would say."""
    trial.everywhere = True
    trial.stability = "not checked"
    try:
        trial.sizing = sizing(trial.params, inputs.passives)
    except (ModelError, ValueError, ArithmeticError) as error:
        trial.infeasible(f"raw sizes: {type(error).__name__}: {error}", "model")
        return
    trial.objective = two_stage.area(trial.sizing)["box_estimate_um2"]
    try:
        trial.prediction = two_stage.predict(trial.sizing, inputs.spec, inputs.tables, inputs.passives,
                                             inputs.mismatch)
    except MODEL_ERRORS:
        trial.prediction = Prediction(trial.sizing, {}, two_stage.area(trial.sizing))
