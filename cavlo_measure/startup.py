import numpy as np

# The start-up bench's vectors and settled window, which the datasheet's runs share
VECTORS = ["v(en)", "v(xdut.tp)", "v(xdut.tn)", "v(iref)", "v(xdut.xcore.vgb)", "v(xdut.xcore.gp)",
           "v(xdut.xcore.tail)", "i(vdd)", "v(vtune)", "v(xdut.xcore.sp2)",
           "v(xdut.xcore.refgate)", "v(xdut.nb)"]
SETTLED = (200e-9, 299e-9)


def oxide_voltages(table):
    tp, tn = table["v(xdut.tp)"], table["v(xdut.tn)"]
    return {
        "varactor_vgs_v": np.maximum(tp, tn) - table["v(vtune)"],
        "pair_vdg_v": tp - table["v(xdut.xcore.gp)"],
        "bank_switch_v": np.abs(table["v(xdut.xcore.sp2)"]),
    }
