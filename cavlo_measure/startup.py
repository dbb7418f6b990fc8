import numpy as np

from .errors import MeasureError

# The start-up bench's vectors and settled window, which the datasheet's runs share
VECTORS = ["v(en)", "v(xdut.tp)", "v(xdut.tn)", "v(iref)", "v(xdut.xcore.vgb)", "v(xdut.xcore.gp)",
           "v(xdut.xcore.tail)", "i(vdd)", "v(vtune)", "v(xdut.xcore.sp2)",
           "v(xdut.xcore.refgate)", "v(xdut.nb)", "v(b2)"]
SETTLED = (200e-9, 299e-9)


def oxide_voltages(table):
    tp, tn = table["v(xdut.tp)"], table["v(xdut.tn)"]
    return {
        "varactor_vgs_v": np.maximum(tp, tn) - table["v(vtune)"],
        "pair_vdg_v": tp - table["v(xdut.xcore.gp)"],
        "bank_switch_v": np.abs(table["v(xdut.xcore.sp2)"]),
    }


def off_bank_switch(table):
    # Only a run with B2 low has the MSB switch off, and its gate is the bit node itself
    t, terminal, gate = table["time"], table["v(xdut.xcore.sp2)"], table["v(b2)"]
    if t[0] > SETTLED[0] or t[-1] < SETTLED[1]:
        raise MeasureError(f"record of {t[0]:g} to {t[-1]:g} s does not hold the settled window")
    window = (t >= SETTLED[0]) & (t <= SETTLED[1])
    supply = table["v(en)"].max()
    if gate[window].max() > 0.1 * supply:
        raise MeasureError(f"B2 reaches {gate[window].max():.2f} V in the settled window, so the MSB switch is not off")
    return {
        "bank_switch_settled_v": float(np.abs(terminal - gate)[window].max()),
        "bank_terminal_min_v": float(terminal.min()),
    }
