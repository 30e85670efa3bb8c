# ==============================================================================
# hs333.py   rules and layers of the hs333 cell template
# ==============================================================================
#
# Each rule carries its name from the SKY130 design rule manual and its value
# in micrometres. Where Magic's deck combines two manual rules into one check,
# the name is Magic's ("licon.9+psdm.5a"). The synthesiser reads nothing else
# about the process.

from collections import namedtuple

Rule = namedtuple("Rule", "name um kind layers")

GRID_UM = 0.005


def nm(value_um):
    return int(round(value_um * 1000))


# ------------------------------------------------------------------------------
# Layers, as (layer, datatype) with the kit's names
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":             (64, 20),
    "nwell.label":       (64, 5),
    "pwell.label":       (64, 59),
    "diff":              (65, 20),
    "tap":               (65, 44),
    "poly":              (66, 20),
    "licon1":            (66, 44),
    "li1":               (67, 20),
    "li1.label":         (67, 5),
    "mcon":              (67, 44),
    "met1":              (68, 20),
    "met1.label":        (68, 5),
    "npc":               (95, 20),
    "nsdm":              (93, 44),
    "psdm":              (94, 20),
    "lvtn":              (125, 44),
    "areaid.standardc":  (81, 4),
    "prBoundary":        (235, 4),
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
DEVICES = {PFET: "p", NFET: "n"}

# The models bin nfet_01v8_lvt from 0.42 um, and Magic's full rules raise
# diff/tap.2 under 0.42 um even inside areaid.standardc, so nothing narrower
# is drawn.
DEVICE_MIN_WIDTH = 0.42
GATE_LENGTH = 0.15
KEEPER_MAX_LENGTH = 1.0

# ------------------------------------------------------------------------------
# Diffusion and tap
# ------------------------------------------------------------------------------

DIFF_WIDTH            = Rule("difftap.1",  0.15,  "width",     ("diff",))
DIFF_SPACING          = Rule("difftap.3",  0.27,  "spacing",   ("diff", "diff"))
NWELL_ENCLOSE_PDIFF   = Rule("difftap.8",  0.18,  "enclosure", ("nwell", "pdiff"))
NDIFF_NWELL_SPACING   = Rule("difftap.9",  0.34,  "spacing",   ("ndiff", "nwell"))
NWELL_ENCLOSE_NTAP    = Rule("difftap.10", 0.18,  "enclosure", ("nwell", "ntap"))
PTAP_NWELL_SPACING    = Rule("difftap.11", 0.13,  "spacing",   ("ptap", "nwell"))

# ------------------------------------------------------------------------------
# Well and implants
# ------------------------------------------------------------------------------

NWELL_WIDTH           = Rule("nwell.1",    0.84,  "width",     ("nwell",))
NWELL_SPACING         = Rule("nwell.2a",   1.27,  "spacing",   ("nwell", "nwell"))
NSDM_WIDTH            = Rule("nsd.1",      0.38,  "width",     ("nsdm",))
NSDM_SPACING          = Rule("nsd.2",      0.38,  "spacing",   ("nsdm", "nsdm"))
NSDM_ENCLOSE_DIFF     = Rule("nsd.5a",     0.125, "enclosure", ("nsdm", "ndiff"))
PSDM_WIDTH            = Rule("psd.1",      0.38,  "width",     ("psdm",))
PSDM_SPACING          = Rule("psd.2",      0.38,  "spacing",   ("psdm", "psdm"))
PSDM_ENCLOSE_DIFF     = Rule("psd.5a",     0.125, "enclosure", ("psdm", "pdiff"))
LVTN_WIDTH            = Rule("lvtn.1a",    0.38,  "width",     ("lvtn",))
LVTN_SPACING          = Rule("lvtn.2",     0.38,  "spacing",   ("lvtn", "lvtn"))
LVTN_FET_SPACING      = Rule("lvtn.3a",    0.18,  "spacing",   ("lvtn", "pgate"))
LVTN_ENCLOSE_GATE     = Rule("lvtn.4b",    0.18,  "enclosure", ("lvtn", "ngate"))

# ------------------------------------------------------------------------------
# Poly
# ------------------------------------------------------------------------------

POLY_WIDTH            = Rule("poly.1a",    0.15,  "width",     ("poly",))
POLY_SPACING          = Rule("poly.2",     0.21,  "spacing",   ("poly", "poly"))
POLY_DIFF_SPACING     = Rule("poly.4",     0.075, "spacing",   ("poly", "diff"))
DIFF_EXTEND_GATE      = Rule("poly.7",     0.25,  "extension", ("diff", "poly"))
POLY_EXTEND_GATE      = Rule("poly.8",     0.13,  "extension", ("poly", "diff"))
NPC_WIDTH             = Rule("npc.1",      0.27,  "width",     ("npc",))
NPC_SPACING           = Rule("npc.2",      0.27,  "spacing",   ("npc", "npc"))

# ------------------------------------------------------------------------------
# Local interconnect contact
# ------------------------------------------------------------------------------

LICON_SIZE            = Rule("licon.1",    0.17,  "size",      ("licon1",))
LICON_SPACING         = Rule("licon.2",    0.17,  "spacing",   ("licon1", "licon1"))
DIFF_LICON_NPC_SPACING = Rule("licon.13",  0.09,  "spacing",   ("dlicon", "npc"))
DIFF_ENCLOSE_LICON    = Rule("licon.5a",   0.04,  "enclosure", ("diff", "licon1"))
DIFF_ENCLOSE_LICON_ONE = Rule("licon.5c",  0.06,  "enclosure_one_direction", ("diff", "licon1"))
TAP_ENCLOSE_LICON_ONE = Rule("licon.7",    0.12,  "enclosure_one_direction", ("tap", "licon1"))
POLY_ENCLOSE_LICON    = Rule("licon.8",    0.05,  "enclosure", ("poly", "licon1"))
POLY_ENCLOSE_LICON_ONE = Rule("licon.8a",  0.08,  "enclosure_one_direction", ("poly", "licon1"))
PLICON_PDIFF_SPACING  = Rule("licon.9+psdm.5a", 0.235, "spacing", ("plicon", "pdiff"))
LICON_GATE_SPACING    = Rule("licon.11",   0.055, "spacing",   ("dlicon", "gate"))
PLICON_DIFF_SPACING   = Rule("licon.14",   0.19,  "spacing",   ("plicon", "ndiff"))
NPC_ENCLOSE_PLICON    = Rule("licon.15",   0.10,  "enclosure", ("npc", "plicon"))

# ------------------------------------------------------------------------------
# Local interconnect
# ------------------------------------------------------------------------------

LI_WIDTH              = Rule("li.1",       0.17,  "width",     ("li1",))
LI_SPACING            = Rule("li.3",       0.17,  "spacing",   ("li1", "li1"))
LI_ENCLOSE_LICON_ONE  = Rule("li.5",       0.08,  "enclosure_one_direction", ("li1", "licon1"))
LI_AREA               = Rule("li.6",       0.0561, "area",     ("li1",))

# ------------------------------------------------------------------------------
# Metal contact and metal 1
# ------------------------------------------------------------------------------

MCON_SIZE             = Rule("ct.1",       0.17,  "size",      ("mcon",))
MCON_SPACING          = Rule("ct.2",       0.19,  "spacing",   ("mcon", "mcon"))
MET1_WIDTH            = Rule("m1.1",       0.14,  "width",     ("met1",))
MET1_SPACING          = Rule("m1.2",       0.14,  "spacing",   ("met1", "met1"))
MET1_ENCLOSE_MCON     = Rule("m1.4",       0.03,  "enclosure", ("met1", "mcon"))
MET1_ENCLOSE_MCON_ONE = Rule("m1.5",       0.06,  "enclosure_one_direction", ("met1", "mcon"))
MET1_AREA             = Rule("m1.6",       0.083, "area",      ("met1",))

RULES = {name: value for name, value in globals().items() if isinstance(value, Rule)}

# ------------------------------------------------------------------------------
# Template
# ------------------------------------------------------------------------------
#
# Template values are heights and pitches of the hs333 row, in micrometres,
# derived from the rules above and confirmed by the rule probes.

CELL_HEIGHT      = 3.33
SITE_WIDTH       = 0.48
COLUMN_PITCH     = 0.48
RAIL_WIDTH       = 0.48
LI_RAIL_WIDTH    = 0.17
NWELL_BOTTOM     = 1.50
NWELL_OVERHANG   = 0.19
IMPLANT_OVERHANG = 0.19
LVTN_TOP         = 1.42
NDIFF_BOTTOM     = 0.275
PDIFF_TOP        = 3.055
NFINGER_MAX      = 0.85
PFINGER_MAX      = 1.335
LI_TRACKS_X      = (0.24, 0.48)
LI_TRACKS_Y      = (0.185, 0.37)
MET1_TRACKS      = (0.185, 0.37)
PIN_TRACK_POINTS = 2

# ------------------------------------------------------------------------------
# Model bins
# ------------------------------------------------------------------------------
#
# The bins come from the kit's continuous models, which signoff and the
# characteriser simulate, so a size outside them cannot be simulated at all.

MODEL_FILE = "sky130A/libs.tech/combined/continuous/models_fet.spice"
_bins = {}


def model_bins(model):
    """[(lmin, lmax, wmin, wmax)] in micrometres, read once from the kit."""
    if model not in _bins:
        import os
        import re
        from pathlib import Path
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RuntimeError("PDK_ROOT is not set, so the model bins cannot be read")
        text = (Path(root) / MODEL_FILE).read_text()
        block = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends\s+{model}\b", text, re.M | re.S)
        if not block:
            raise RuntimeError(f"{model} is not in {Path(root) / MODEL_FILE}")
        found = []
        for part in re.split(r"^\.model\s", block[0], flags=re.M)[1:]:
            values = dict(re.findall(r"\b([lw]m(?:in|ax))\s*=\s*([-+0-9.eE]+)", part))
            if len(values) == 4:
                found.append(tuple(float(values[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")))
        if not found:
            raise RuntimeError(f"no bins found for {model}")
        _bins[model] = found
    return _bins[model]


def model_bin_fault(model, width_um, length_um):
    """Why no bin of the model holds this finger, or None."""
    slack = 1e-6
    bins = model_bins(model)
    if any(lmin - slack <= length_um < lmax - slack and wmin - slack <= width_um < wmax - slack
           for lmin, lmax, wmin, wmax in bins):
        return None
    narrowest = min(wmin for _, _, wmin, _ in bins)
    if width_um < narrowest - slack:
        return f"no model bin holds it; the narrowest is {narrowest:g} um"
    return "no model bin holds this width and length"
