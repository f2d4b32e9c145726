"""One layout module per cell, each with build(layout) returning its klayout.db.Cell."""

import importlib

NAMES = ["yolt_inv_1", "yolt_tap_1", "yolt_th22_1", "yolt_th22n_1", "yolt_th23_1", "yolt_th34w2_1",
         "yolt_inv_4", "yolt_buf_2", "yolt_th12_1", "yolt_tie_1", "yolt_fill_1", "yolt_fill_2", "yolt_fill_4",
         "yolt_fill_8", "yolt_th22d_1", "yolt_th33_1"]


def module(name):
    if name not in NAMES:
        raise KeyError(f"no layout module for {name!r}")
    return importlib.import_module(f"{__name__}.{name}")
