# ==============================================================================
# rules_partial.py   a rule table that lacks most names
# ==============================================================================

GRID_UM = 0.005


def nm(value_um):
    return int(round(value_um * 1000))
