import json
import math
import os
from functools import lru_cache
from pathlib import Path

NAME = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"
DBU = 0.001
GRID = 0.005

# (layer, datatype) of every layer that tabcell draws
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Substrate": (40, 0),
    "TEXT": (63, 0),
    "PolyRes": (128, 0),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.text": (134, 25),
    "prBoundary": (189, 0),
}

# PCell names and the spice models that they stand for
PCELLS = {"nmos": "nmos", "pmos": "pmos", "ptap": "ptap1", "ntap": "ntap1", "via": "via_stack", "cmim": "cmim", "rppd": "rppd"}
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "cmim": "cap_cmim"}

# drawable range of the low-voltage MOS PCells, in um
MOS_MIN_LENGTH = 0.13
MOS_MAX_LENGTH = 10.0
MOS_MAX_WIDTH = 10.0

# The PCells draw a finger below 0.3 um without contacts unless its width is on the
# 10 nm grid, so tabcell keeps every finger on that grid and at 0.3 um or more.
FINGER_MIN_WIDTH = 0.30
FINGER_GRID = 0.01


def root():
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(pdk_root) / NAME
    if not path.is_dir():
        raise RuntimeError(f"kit folder {path} does not exist")
    return path


def klayout_path():
    return root() / "libs.tech" / "klayout"


@lru_cache(maxsize=1)
def _tech_params():
    path = klayout_path() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    with open(path) as handle:
        return json.load(handle)["techParams"]


def rule(name):
    """Design rule in um from the kit's technology file, by its manual name (M1.b)."""
    key = name.replace(".", "_")
    params = _tech_params()
    if key not in params:
        raise KeyError(f"rule {name} is not in the kit's technology file")
    return float(params[key])


def length(um):
    """Length as the PCells want it: a string with its unit."""
    return f"{round(um * 1000)}n"


def mos_pcell_parameters(width, length_um, fingers):
    """PCell parameters of one MOS device whose fingers are each `width` wide."""
    return {"w": length(width * fingers), "l": length(length_um), "ng": str(fingers)}


def hdl21_devices():
    """Hdl21 external modules of the kit's devices and their parameter classes, from ihp-hdl21."""
    from ihp_hdl21.pdk_data import IhpCapParams, IhpMosParams, IhpResParams
    from ihp_hdl21.primitives import CAP_CMIM, LV_NMOS, LV_PMOS, RPPD

    return {"nmos": LV_NMOS, "pmos": LV_PMOS, "mos_params": IhpMosParams,
            "rppd": RPPD, "res_params": IhpResParams, "cmim": CAP_CMIM, "cap_params": IhpCapParams}


OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def spice_init_lines():
    """.spiceinit lines that load the kit's compiled device models into ngspice."""
    folder = root() / "libs.tech" / "ngspice" / "osdi"
    return [f"osdi {folder / name}" for name in OSDI_MODELS]


def spice_model_lines(process="tt", res="typ", cap="typ"):
    """Model library lines of one corner: MOS process tt, ss, ff, sf or fs, passives typ, bcs or wcs."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"MOS process '{process}' is not one of tt, ss, ff, sf, fs")
    for name, value in (("res", res), ("cap", cap)):
        if value not in ("typ", "bcs", "wcs"):
            raise ValueError(f"{name} corner '{value}' is not one of typ, bcs, wcs")
    models = root() / "libs.tech" / "ngspice" / "models"
    return [
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}",
    ]


def mismatch_sigma_vt(kind, width_um, length_um):
    """Sigma of the threshold mismatch of one sg13_lv_nmos or sg13_lv_pmos in V, for its whole width.

    The kit's mismatch models draw delvto with a sigma of sg13g2_lv_KIND_delvto_mm over the
    square root of the gate area in um2, so this reads that constant from the kit.
    """
    import re

    if kind not in ("nmos", "pmos"):
        raise ValueError(f"device kind '{kind}' is not nmos or pmos")
    text = (root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib").read_text()
    found = re.search(rf"^\.param sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    if found is None:
        raise KeyError(f"sg13g2_lv_{kind}_delvto_mm is not in the kit's mismatch parameters")
    return float(found.group(1)) / math.sqrt(width_um * length_um)


def gate_capacitance(kind):
    """Oxide capacitance of sg13_lv_nmos or sg13_lv_pmos in fF per um2, from the oxide thickness of the kit's PSP cards."""
    import re

    if kind not in ("nmos", "pmos"):
        raise ValueError(f"device kind '{kind}' is not nmos or pmos")
    text = (root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib").read_text()
    found = re.search(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_{kind}_toxo'.*?epsroxo\s*=\s*([0-9.]+)", text)
    if found is None:
        raise KeyError(f"the kit's PSP card of sg13_lv_{kind} has no toxo")
    thickness, permittivity = float(found.group(1)), float(found.group(2))
    return permittivity * 8.854e-12 / thickness * 1e15 / 1e12


# rppd resistor segments
# tabcell draws straight segments only and joins them with its own Metal1
RPPD_STRAIGHT = {"b": "0", "SegmentConnection": "None"}


def _tech_length(key):
    """A length of the technology file that is written with its unit ('0.50u'), in um."""
    text = str(_tech_params()[key]).strip()
    scale = {"m": 1e3, "u": 1.0, "n": 1e-3}
    if text[-1] in scale:
        return round(float(text[:-1]) * scale[text[-1]], 6)
    return round(float(text) * 1e6, 6)


def rppd_min_width():
    return _tech_length("rppd_minW")


def rppd_min_length():
    return _tech_length("rppd_minL")


def rppd_min_gap():
    """Least body-to-body gap of two rppd segments whose implants and blocks stay apart.

    Each segment carries its own SalBlock, pSD and EXTBlock around the body, so two
    segments are either drawn far enough apart for those layers to keep their spacing
    rules or so close that they merge. tabcell only draws the first kind.
    """
    salicide = 2 * rule("Sal.c") + rule("Sal.b")
    implant = 2 * rule("Rppd.b") + rule("pSD.b")
    block = 2 * rule("Rppd.b") + rule("EXTB.b")
    return round(max(salicide, implant, block, _tech_length("rppd_minPS")), 6)


def rppd_pcell_parameters(width, length_um, segments, pitch):
    """PCell parameters of a row of `segments` straight rppd segments on `pitch`."""
    return {"w": length(width), "l": length(length_um), "ps": _tech_params()["rppd_minPS"],
            "NumberOfSegments": segments, "SegmentSpacing": length(pitch), **RPPD_STRAIGHT}


def rppd_model_constants(res="typ"):
    """Sheet resistance, end resistance and width offset of the ngspice rppd model.

    Returns (rsh in ohm per square, rzspec in ohm m, width offset in um) of one corner,
    read from cornerRES.lib and the rppd subcircuit of resistors_mod.lib. The model
    widens the drawn w twice, by the subcircuit's weff and by xw of its r3_cmc card.
    xw is read in um, which is how ngspice applies it: a 0.5 um by 2 um segment of
    the schematic simulates at 260 * 2 / 0.512 + 140 ohm.
    """
    import re

    models = root() / "libs.tech" / "ngspice" / "models"
    corners = (models / "cornerRES.lib").read_text()
    block = re.search(rf"\.LIB res_{res}\b(.*?)\.ENDL", corners, re.S | re.I)
    if block is None:
        raise KeyError(f"res_{res} is not in cornerRES.lib")
    sheet = float(re.search(r"rsh_rppd\s*=\s*([0-9.eE+-]+)", block.group(1)).group(1))
    body = (models / "resistors_mod.lib").read_text()
    subcircuit = re.search(r"\.subckt rppd\b(.*?)\.ends rppd", body, re.S).group(1)
    ends = float(re.search(r"\+rzspec=([0-9.eE+-]+)", subcircuit).group(1))
    widening = float(re.search(r"\+weff=w\+([0-9.eE+-]+)", subcircuit).group(1)) * 1e6
    widening += float(re.search(r"\+xw=([0-9.eE+-]+)", subcircuit).group(1))
    return sheet, ends, round(widening, 6)



# cap_cmim unit array

# the cmim PCell places its Vmim cuts at this distance, which is not in the technology file
CMIM_VIA_DISTANCE = 0.84

def cmim_min_side():
    """Smallest side of a cmim in um, as the PCell allows it."""
    return _tech_length("cmim_minLW")


def cmim_max_side():
    return _tech_length("cmim_maxLW")


def cmim_pcell_parameters(side):
    """PCell parameters of one square cmim unit."""
    size = f"{round(side * 1000) / 1000:g}u"
    return {"w": size, "l": size}


def cmim_top_plate(side):
    """(start, end) of the TopMetal1 plate that the cmim PCell draws along one side of a square unit, in um.

    The PCell fits as many Vmim cuts as the side takes and covers them with TopMetal1 by TV1.d,
    so a small unit gets a plate narrower than the MIM.
    """
    enclosure = rule("Mim.d")
    cut = rule("TV1.a")
    cover = rule("TV1.d")
    pitch = cut + CMIM_VIA_DISTANCE
    count = max(1, int((side - 2 * enclosure + CMIM_VIA_DISTANCE) / pitch + 1e-3))
    span = count * pitch - CMIM_VIA_DISTANCE + 2 * enclosure
    offset = math.floor((side - span) / 2 / GRID + 1e-6) * GRID
    start = enclosure - cover + offset
    end = enclosure + offset + (count - 1) * pitch + cut + cover
    return round(start, 4), round(end, 4)


def mim_gap():
    """Space between the MIM of neighbouring units whose Metal5 plates are drawn apart, in um."""
    return round(2 * rule("Mim.c") + rule("Mn.b"), 4)

