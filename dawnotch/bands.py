# Sub-band design
import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize

from . import network

ROOT = Path(__file__).resolve().parents[1]
BANDS_FILE = ROOT/"design"/"bands.toml"
NETWORK_FILE = ROOT/"design"/"network.toml"
BANK_FILE = ROOT/"spice"/"bank.sp"

BITS = 4
CODES = 2**BITS
RANGE_EDGES_HZ = {"lo": (0.4e9, 0.8e9), "hi": (0.8e9, 1.2e9)}
AIM_MHZ = (45.0, 75.0)
ROW_MHZ = (40.0, 80.0)
START_OFFSET_MHZ = 57.0

# The coupling's susceptance is taken at the centre of the zero window above the LO, where the
# polynomial's roots should fall.
ZERO_CENTRE_HZ = 60e6

# kit MIM (cap_cmim) density, corner move and area rules MIM.g and MIM.gR
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_EDGE_F_PER_UM = 40e-18
MIM_CORNER = 0.10
MIM_UNIT_MAX_UM2 = 5625.0
MIM_TOTAL_MAX_UM2 = 174800.0
BANKS = 2
STORAGE_NODES = BANKS*network.PATHS

# Block runs of one pMOS capacitor of C_B gave -3.6 % at ss_hot and +1.5 % at ff_hot against tt.
# The design takes -4 % and +2 %, on the side that adds to the MIM move of the coupling.
PMOS_MOVE = {"wcs": -0.04, "bcs": 0.02}

# sg13_lv_nmos switch at tt from block runs: on resistance times width at 1.2 V gate drive, and
# the capacitance of one terminal to the grounded gate and bulk while off, at 0 V and with the
# terminal held at 1.2 V (the off section nodes sit at the supply)
RON_OHM_UM = 600.0
COFF_F_PER_UM = 0.65e-15
COFF_BIASED_F_PER_UM = 0.49e-15
LENGTH_UM = 0.13
FINGER_MAX_UM = 5.0
DIFFUSION_INNER_UM = 0.38
DIFFUSION_END_UM = 0.34

# The same runs gave the on resistance 12 % higher at ss_cold, 37 % at ss_hot and 4 % at ff_hot.
# A higher resistance lowers the susceptance of an on section, which softens the wcs rise, so the
# wcs corner takes the smaller of the two slow corners.
RON_MOVE = {"wcs": 1.12, "bcs": 1.04}

# An on section adds the switch resistance, times the square of its share of the capacitor, in
# series with Cc1, Cc or Cc2, and an off section puts the switch's off capacitance at N1 or N2.
# Node capacitance is charged again at every phase change, which the equivalent network leaves
# out, so its cost is taken from the filter bench: 0.2 dB for each 0.1 pF at both nodes at a
# 1.0 GHz LO. The series cost comes from the equivalent network at each range's LO.
NODE_LOSS_DB_PER_F = 1.0e12

# Worst off load of the switches at a node over the codes of both ranges. Narrower switches cut
# the node loss at both LOs, and the search below makes up for their series resistance with more
# coupling capacitance, so MIM.gR sets the floor: at 0.2 pF the search asked for 187,699 um2.
SWITCH_LOAD_BUDGET_F = 0.25e-12
SERIES_STEP_OHM = 0.1

CORNERS = ("bcs", "typical", "wcs")


class BandError(ValueError):
    pass


def progress(message):
    print(f"bands: {message}", file=sys.stderr, flush=True)


# Section geometry

def mim_capacitance(units, side_um):
    return units*(MIM_AREA_F_PER_UM2*side_um**2 + MIM_EDGE_F_PER_UM*4*side_um)


def mim_units(capacitance):
    """Fewest equal square units within MIM.g for a capacitance, and their side in um."""
    area = capacitance/MIM_AREA_F_PER_UM2
    units = max(1, math.ceil(area/MIM_UNIT_MAX_UM2*(1 - 1e-9)))
    per_unit = capacitance/units
    side = (-4*MIM_EDGE_F_PER_UM + math.sqrt((4*MIM_EDGE_F_PER_UM)**2 + 4*MIM_AREA_F_PER_UM2*per_unit)) \
        / (2*MIM_AREA_F_PER_UM2)
    side = round(side, 2)
    if side**2 > MIM_UNIT_MAX_UM2:
        side = math.sqrt(MIM_UNIT_MAX_UM2)
    return units, side


@dataclass(frozen=True)
class Switch:
    width_um: float
    fingers: int

    @property
    def finger_um(self):
        return self.width_um/self.fingers

    @property
    def ron_ohm(self):
        return RON_OHM_UM/self.width_um

    @property
    def coff_f(self):
        return COFF_F_PER_UM*self.width_um

    @property
    def coff_biased_f(self):
        return COFF_BIASED_F_PER_UM*self.width_um

    def geometry(self):
        """Junction areas and perimeters with the drains inside, in the project's convention."""
        finger = self.finger_um
        drains = self.fingers//2
        inner_sources = self.fingers//2 - 1
        ad = drains*finger*DIFFUSION_INNER_UM
        pd = drains*2*(finger + DIFFUSION_INNER_UM)
        as_ = inner_sources*finger*DIFFUSION_INNER_UM + 2*finger*DIFFUSION_END_UM
        ps = inner_sources*2*(finger + DIFFUSION_INNER_UM) + 2*2*(finger + DIFFUSION_END_UM)
        return (f"w={self.width_um:g}u l={LENGTH_UM:g}u ng={self.fingers} ad={ad:.4g}p as={as_:.4g}p "
                f"pd={pd:.4g}u ps={ps:.4g}u")


def equivalent_loss_db(values, series=None):
    """Loss at the LO of the equivalent network, with resistances in series with Cc1, Cc and Cc2."""
    series = series or {}
    s = 2j*math.pi*values["lo_hz"]
    rsw = values["rsw_ohm"]
    cp, lt = network.tank(values)
    ztank = 1/(1/(network.HARMONIC_SHUNT*(network.R0 + rsw)) + s*cp + 1/(s*lt))
    ybank = 1/(rsw + ztank)
    rlp = 2*math.pi*values["lo_hz"]*values["lp_h"]/values["q_lp"]
    y = np.zeros((4, 4), dtype=complex)
    for node in (0, 3):
        network.stamp(y, node, None, 1/network.R0 + s*values["cport_f"])
    for node in (1, 2):
        network.stamp(y, node, None, s*values["cnode_f"] + ybank)
    for capacitor, (i, j) in (("cc1", (0, 1)), ("cc", (1, 2)), ("cc2", (2, 3))):
        network.stamp(y, i, j, 1/(series.get(capacitor, 0.0) + 1/(s*values[f"{capacitor}_f"])))
    network.stamp(y, 0, 3, 1/(rlp + s*values["lp_h"]))
    v = np.linalg.solve(y, np.array([1/network.R0, 0, 0, 0]))
    return -20*math.log10(abs(2*v[3]))


def series_slopes(values):
    """Loss in dB for each ohm in series with Cc1, Cc and Cc2, at the range's LO."""
    base = equivalent_loss_db(values)
    return {capacitor: (equivalent_loss_db(values, {capacitor: SERIES_STEP_OHM}) - base)/SERIES_STEP_OHM
            for capacitor in ("cc1", "cc", "cc2")}


def switch_width_um(capacitance, total, slope, nodes=1):
    """Width at which the series loss of the on state equals the node loss of the off state.

    The on switch adds RON_OHM_UM/w (C/C_total)^2 in series with the capacitor, and the off switch
    about COFF_BIASED_F_PER_UM w at each of its nodes, so their sum is least at the width below."""
    return capacitance/total*math.sqrt(slope*RON_OHM_UM/(NODE_LOSS_DB_PER_F*COFF_BIASED_F_PER_UM*nodes))


def switch_of(width):
    fingers = 2*max(1, math.ceil(width/(2*FINGER_MAX_UM)))
    finger = max(0.5, round(width/fingers*2)/2)
    return Switch(round(fingers*finger, 2), fingers)


@dataclass(frozen=True)
class Section:
    capacitor: str
    kind: str
    bit: int | None
    capacitance: float
    units: int = 1
    side_um: float = 0.0
    switch: Switch | None = None

    @property
    def halves(self):
        """Capacitor halves in series: the range section of Cc has its switch between two halves,
        so that no junction sits on N1 or N2 and the switch carries no current while both move together."""
        return 2 if (self.capacitor, self.kind) == ("cc", "range") else 1

    @property
    def name(self):
        label = {"cc1": "Cc1", "cc": "Cc", "cc2": "Cc2"}[self.capacitor]
        return f"{label} {self.kind}" + ("" if self.bit is None else f" {self.bit}")

    def on(self, range_name, code):
        """Whether the section conducts, element by element over an array of codes."""
        code = np.asarray(code)
        if self.kind == "fixed":
            return np.ones(code.shape, dtype=bool)
        if self.kind == "range":
            return np.full(code.shape, range_name == "lo")
        bit_low = ((code >> self.bit) & 1) == 0
        if self.kind == "common":
            return bit_low
        return bit_low & (range_name == "lo")

    @property
    def gate(self):
        return {"fixed": "-", "range": "RANGEB", "common": f"BANDB{self.bit}", "low": f"LOW{self.bit}"}[self.kind]

    @property
    def area_um2(self):
        return self.halves*self.units*self.side_um**2


def build_sections(params, values):
    """Sections of Cc1, Cc and Cc2 from the Cc1 of code 15 and the Cc1 step of each range."""
    base = {r: params[r][0] for r in params}
    step = {r: params[r][1] for r in params}
    ratio = {r: values[r]["cc2_f"]/values[r]["cc1_f"] for r in values}
    parts = [
        ("cc1", "fixed", None, base["hi"]),
        ("cc2", "fixed", None, ratio["hi"]*base["hi"]),
        ("cc", "fixed", None, values["hi"]["cc_f"]),
        ("cc1", "range", None, base["lo"] - base["hi"]),
        ("cc2", "range", None, ratio["lo"]*base["lo"] - ratio["hi"]*base["hi"]),
        ("cc", "range", None, values["lo"]["cc_f"] - values["hi"]["cc_f"]),
    ]
    for bit in range(BITS):
        weight = 2**bit
        parts += [
            ("cc1", "common", bit, weight*step["hi"]),
            ("cc2", "common", bit, weight*ratio["hi"]*step["hi"]),
            ("cc1", "low", bit, weight*(step["lo"] - step["hi"])),
            ("cc2", "low", bit, weight*(ratio["lo"]*step["lo"] - ratio["hi"]*step["hi"])),
        ]
    slopes = {r: series_slopes(values[r]) for r in values}
    sections, widths = [], []
    for capacitor, kind, bit, capacitance in parts:
        if capacitance <= 0:
            raise BandError(f"the {kind} part of {capacitor} would be {capacitance*1e12:.3f} pF, and spice/coupling.sp "
                            f"has no place for it, because its range and low sections add coupling in the low range")
        sections.append(Section(capacitor, kind, bit, capacitance))
        if kind == "fixed":
            widths.append(None)
            continue

        # size for the range that switches the section on
        user = "hi" if kind == "common" else "lo"
        widths.append(switch_width_um(capacitance, values[user][f"{capacitor}_f"], slopes[user][capacitor],
                                      2 if capacitor == "cc" else 1))
    return within_budget(sections, widths, values)


def with_widths(sections, widths):
    return [section if width is None else replace(section, switch=switch_of(width))
            for section, width in zip(sections, widths)]


def off_load(sections, values):
    """Worst switch load of the coupling at N1 and at N2 over the codes of both ranges."""
    codes = np.arange(CODES)
    worst = {"n1": 0.0, "n2": 0.0}
    for r in RANGE_EDGES_HZ:
        _, _, load = coupling(sections, r, codes, values[r]["lo_hz"])
        for node in worst:
            worst[node] = max(worst[node], float(load[node].max()))
    return worst


def within_budget(sections, widths, values):
    """Narrow the switches of a node together until its worst off load fits SWITCH_LOAD_BUDGET_F.

    A common factor keeps the widths in the proportion that spends a given node load for the
    least series loss."""
    nodes = {"cc1": ("n1",), "cc2": ("n2",), "cc": ("n1", "n2")}
    scale = {"n1": 1.0, "n2": 1.0}
    for _ in range(6):
        worst = off_load(with_widths(sections, [None if w is None else w*min(scale[n] for n in nodes[s.capacitor])
                                                for s, w in zip(sections, widths)]), values)
        if all(worst[node] <= SWITCH_LOAD_BUDGET_F*1.001 for node in worst):
            break
        for node in scale:
            scale[node] *= min(1.0, SWITCH_LOAD_BUDGET_F/worst[node])
    return with_widths(sections, [None if w is None else w*min(scale[n] for n in nodes[s.capacitor])
                                  for s, w in zip(sections, widths)])


def drawn(sections):
    """Sections with MIM units of their own and the capacitance that those units give."""
    result = []
    for section in sections:
        halves = section.halves
        units, side = mim_units(halves*section.capacitance)
        result.append(replace(section, units=units, side_um=side, capacitance=mim_capacitance(units, side)/halves))
    return result


# Network at one setting

def coupling(sections, range_name, code, f, mim=1.0, ron=1.0):
    """Susceptance of Cc1, Cc, Cc2 as capacitances at f, and the load of the sections on N1 and N2.

    code and f may be arrays of one shape. The load counts the BAND sections alone (band_load)
    and every section (all_load)."""
    code, f = np.broadcast_arrays(np.asarray(code), np.asarray(f, dtype=float))
    w = 2*math.pi*f
    zero = np.zeros(f.shape)
    value = {"cc1": zero.copy(), "cc": zero.copy(), "cc2": zero.copy()}
    band_load = {"n1": zero.copy(), "n2": zero.copy()}
    all_load = {"n1": zero.copy(), "n2": zero.copy()}
    for section in sections:
        c = mim*section.capacitance
        if section.switch is None:
            value[section.capacitor] += c
            continue
        on = section.on(range_name, code)
        value[section.capacitor] += np.where(on, c/(1 + (w*ron*section.switch.ron_ohm*c)**2), 0.0)

        # load the node with an off switch through the section's own capacitor, whose node sits at
        # the supply while off; an on switch of Cc puts one junction at each node, at 0 V
        coff = section.switch.coff_f
        biased = section.switch.coff_biased_f
        half = section.halves*c
        series = half*biased/(half + biased)
        if section.capacitor == "cc":
            loads = {"n1": np.where(on, coff, series), "n2": np.where(on, coff, series)}
        else:
            loads = {"n1" if section.capacitor == "cc1" else "n2": np.where(on, 0.0, series)}
        for node, load in loads.items():
            all_load[node] += load
            if section.kind in ("common", "low"):
                band_load[node] += load
    return value, band_load, all_load


def elements(tank_cb, cnode1, cnode2, cc1, cc, cc2, lp, lo):
    cp = network.TANK_FACTOR*tank_cb
    lt = 1/((2*math.pi*np.asarray(lo, dtype=float))**2*cp)
    return {"l1": lt, "c1": cp + cnode1, "l2": lt, "c2": cp + cnode2, "cc1": cc1, "cc": cc, "cc2": cc2, "lp": lp}


def upper_offsets(element_set, lo):
    """Offset from the LO of the lowest zero above it, vectorised over arrays; nan where none."""
    lo = np.asarray(lo, dtype=float)
    a, b, c = (np.asarray(term, dtype=float) for term in network.polynomial(element_set))
    a, b, c, lo = np.broadcast_arrays(a, b, c, lo)

    # scale x = omega^2 by the LO's own to keep the companion matrix well conditioned
    x0 = (2*math.pi*lo)**2
    p3, p2, p1, p0 = a*x0**3, -b*x0**2, c*x0, -np.ones_like(a)
    companion = np.zeros(a.shape + (3, 3))
    companion[..., 0, 0] = -p2/p3
    companion[..., 0, 1] = -p1/p3
    companion[..., 0, 2] = -p0/p3
    companion[..., 1, 0] = 1
    companion[..., 2, 1] = 1
    roots = np.linalg.eigvals(companion)
    real = (np.abs(roots.imag) <= 1e-9*np.abs(roots)) & (roots.real > 0)
    f = np.where(real, np.sqrt(np.where(real, roots.real, 1.0)*x0[..., None])/(2*math.pi), np.nan)
    above = np.where(f > lo[..., None], f - lo[..., None], np.inf)
    offset = above.min(axis=-1)
    return np.where(np.isfinite(offset), offset, np.nan)


@dataclass(frozen=True)
class Corner:
    mim: float
    cb: float
    ron: float = 1.0


def corners(cb_mim_share):
    share = cb_mim_share
    return {
        "bcs": Corner(1 - MIM_CORNER, 1 - share*MIM_CORNER + (1 - share)*PMOS_MOVE["bcs"], RON_MOVE["bcs"]),
        "typical": Corner(1.0, 1.0),
        "wcs": Corner(1 + MIM_CORNER, 1 + share*MIM_CORNER + (1 - share)*PMOS_MOVE["wcs"], RON_MOVE["wcs"]),
    }


class Design:
    """One range of a sub-band design: offsets of every code at any LO and corner."""

    def __init__(self, range_name, values, sections, corner_set):
        self.range_name = range_name
        self.values = values
        self.sections = sections
        self.corner_set = corner_set

    def setting(self, code, lo, mim=1.0, ron=1.0):
        value, band_load, _ = coupling(self.sections, self.range_name, code, np.asarray(lo) + ZERO_CENTRE_HZ, mim, ron)
        return value, band_load

    def offsets_mhz(self, code, lo, corner):
        k = self.corner_set[corner]
        value, load = self.setting(code, lo, k.mim, k.ron)
        v = self.values
        found = upper_offsets(elements(k.cb*v["cb_f"], v["cnode_f"] + load["n1"], v["cnode_f"] + load["n2"],
                                       value["cc1"], value["cc"], value["cc2"], v["lp_h"], lo), lo)
        return found/1e6

    def margin(self, code, lo, corner):
        """Distance to the nearer edge of the aim window, negative outside it or with no zero."""
        offset = self.offsets_mhz(code, lo, corner)
        margin = np.minimum(offset - AIM_MHZ[0], AIM_MHZ[1] - offset)
        return np.where(np.isnan(margin), -1e3, margin)

    def boundaries(self):
        """Span edges of codes 0 to 15 (lowest LO first) that share the margin between neighbours."""
        start, stop = RANGE_EDGES_HZ[self.range_name]
        low = np.full(CODES - 1, start)
        high = np.full(CODES - 1, stop)
        below = np.arange(CODES - 1)

        # bisect every edge at once, since the code below an edge nears the top of the window as the LO grows
        for _ in range(24):
            middle = (low + high)/2
            rising = self.margin(below, middle, "wcs") > self.margin(below + 1, middle, "bcs")
            low = np.where(rising, middle, low)
            high = np.where(rising, high, middle)
        edges = np.maximum.accumulate((low + high)/2)
        return np.concatenate(([start], edges, [stop]))

    def worst_margin(self, edges):
        edges = np.asarray(edges)
        codes = np.arange(CODES)
        return float(min(self.margin(codes, lo, corner).min()
                         for lo in (edges[:-1], edges[1:]) for corner in ("bcs", "wcs")))


# Design search

def load_network(path):
    try:
        return {r: network.load(path, r) for r in RANGE_EDGES_HZ}
    except network.NetworkError as error:
        raise BandError(str(error)) from None


CMIM = re.compile(r"^\s*X\S*\s+\S+\s+\S+\s+cap_cmim\b(.*)$", re.IGNORECASE | re.MULTILINE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)u\b", re.IGNORECASE)


def bank_mim_um2(path):
    """MIM area of one bank netlist, from its cap_cmim instances."""
    path = Path(path)
    if not path.is_file():
        raise BandError(f"{path}: no such bank netlist")
    area = 0.0
    for match in CMIM.finditer(path.read_text()):
        sizes = {key.lower(): float(value) for key, value in SIZE.findall(match.group(1))}
        if set(sizes) != {"w", "l"}:
            raise BandError(f"{path}: a cap_cmim without w and l in um: {match.group(0).strip()}")
        area += sizes["w"]*sizes["l"]
    return area


def cc1_for(values, lo, offset_mhz):
    """Cc1 (with Cc2 in the network file's ratio) that puts the nominal upper zero at offset_mhz."""
    def miss(scale):
        trial = dict(values, cc1_f=values["cc1_f"]*scale, cc2_f=values["cc2_f"]*scale)
        found = upper_offsets(elements(values["cb_f"], values["cnode_f"], values["cnode_f"], trial["cc1_f"],
                                       trial["cc_f"], trial["cc2_f"], values["lp_h"], lo), lo)/1e6
        return float(found) - offset_mhz

    scales = np.geomspace(0.1, 10, 400)
    misses = [miss(s) for s in scales]
    crossings = [i for i in range(len(scales) - 1)
                 if np.isfinite(misses[i]) and np.isfinite(misses[i + 1]) and misses[i] <= 0 < misses[i + 1]
                 and misses[i + 1] - misses[i] < 20]
    if not crossings:
        raise BandError(f"no Cc1 puts the upper zero {offset_mhz:g} MHz above an LO of {lo/1e9:.3f} GHz")
    i = min(crossings, key=lambda j: abs(math.log(scales[j])))
    return values["cc1_f"]*brentq(miss, scales[i], scales[i + 1], xtol=1e-6)


def first_guess(values):
    """Cc1 of code 15 and the Cc1 step that put the nominal zero at the same offset at both range ends."""
    params = {}
    for r, (start, stop) in RANGE_EDGES_HZ.items():
        top = cc1_for(values[r], stop, START_OFFSET_MHZ)
        bottom = cc1_for(values[r], start, START_OFFSET_MHZ)
        params[r] = (top, (bottom - top)/(CODES - 1))
    return params


def design(values, cb_mim_share, params):
    """Cc1 of code 15 and the Cc1 step of each range, for the widest least margin."""
    corner_set = corners(cb_mim_share)

    def worst(r, x):
        trial = dict(params, **{r: (math.exp(x[0]), math.exp(x[1]))})
        try:
            sections = build_sections(trial, values)
        except BandError:
            return 1e3
        d = Design(r, values[r], sections, corner_set)
        return -d.worst_margin(d.boundaries())

    # The low range's sections are the difference to the high range's, and the high range sees the
    # low range only through the small off load of its sections, so the high range is searched first.
    params = dict(params)
    for r in ("hi", "lo"):
        x0 = [math.log(v) for v in params[r]]
        result = minimize(lambda x: worst(r, x), x0, method="Nelder-Mead",
                          options={"xatol": 1e-4, "fatol": 0.01, "maxfev": 120,
                                   "initial_simplex": [x0, [x0[0] + 0.05, x0[1]], [x0[0], x0[1] + 0.1]]})
        params[r] = (math.exp(result.x[0]), math.exp(result.x[1]))
        progress(f"range {r}: Cc1 {params[r][0]*1e12:.3f} pF at code 15, step {params[r][1]*1e12:.4f} pF, "
                 f"least margin {-result.fun:+.2f} MHz to the aim")
    return params


# Bands file

def fmt(value):
    return f"{value:.7e}"


def write(path, command, values, sections, designs, edges, budget):
    corner_names = ", ".join(f'"{name}"' for name in CORNERS)
    lines = [f"# Generated by {command}", "",
             "[design]",
             f'network = "{budget["network"]}"',
             f"aim_mhz = [{AIM_MHZ[0]:g}, {AIM_MHZ[1]:g}]",
             f"row_mhz = [{ROW_MHZ[0]:g}, {ROW_MHZ[1]:g}]",
             f"mim_corner = {MIM_CORNER:g}",
             f"offset_corners = [{corner_names}]",
             f"cb_mim_share = {budget['cb_mim_share']:.4f}",
             f"coupling_mim_um2 = {budget['coupling_um2']:.0f}",
             f"cb_mim_um2 = {budget['cb_um2']:.0f}", ""]
    for section in sections:
        lines += ["[[section]]", f'capacitor = "{section.capacitor}"', f'kind = "{section.kind}"']
        if section.bit is not None:
            lines.append(f"bit = {section.bit}")
        lines += [f"c_f = {fmt(section.capacitance)}", f"units = {section.units}", f"side_um = {section.side_um:.2f}"]
        if section.halves > 1:
            lines.append(f"halves = {section.halves}")
        if section.switch is not None:
            lines += [f"switch_um = {section.switch.width_um:g}", f"fingers = {section.switch.fingers}"]
        lines.append("")
    for r, d in designs.items():
        for code in range(CODES):
            lines += ["[[band]]", f'range = "{r}"', f"code = {code}",
                      f"lo_min_hz = {fmt(edges[r][code])}", f"lo_max_hz = {fmt(edges[r][code + 1])}"]
            for end, lo in (("low_end", edges[r][code]), ("high_end", edges[r][code + 1])):
                value, load = d.setting(code, lo)
                offsets = [float(d.offsets_mhz(code, lo, corner)) for corner in CORNERS]
                lines.append(f"{end} = {{cc1_f = {fmt(float(value['cc1']))}, cc_f = {fmt(float(value['cc']))}, "
                             f"cc2_f = {fmt(float(value['cc2']))}, cnode1_f = {fmt(values[r]['cnode_f'] + float(load['n1']))}, "
                             f"cnode2_f = {fmt(values[r]['cnode_f'] + float(load['n2']))}, "
                             f"offset_mhz = [{', '.join(f'{o:.3f}' for o in offsets)}]}}")
            lines.append("")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BandError(f"{where}: {key} = {value!r} is not a number")
    if value <= 0:
        raise BandError(f"{where}: {key} = {value!r} is not positive")
    return float(value)


def load(path=BANDS_FILE):
    """Code table of a bands file: for each range, the used codes with their span and end values."""
    path = Path(path)
    if not path.is_file():
        raise BandError(f"{path}: no such bands file (python3 -m dawnotch.bands writes it)")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BandError(f"{path}: not TOML ({error})") from None
    entries = data.get("band")
    if not isinstance(entries, list) or not entries:
        raise BandError(f"{path}: no [[band]] entries")

    table = {r: {} for r in RANGE_EDGES_HZ}
    for index, entry in enumerate(entries, 1):
        where = f"{path}: band entry {index}"
        if not isinstance(entry, dict):
            raise BandError(f"{where} is not a table")
        r, code = entry.get("range"), entry.get("code")
        if r not in table:
            raise BandError(f"{where}: range {r!r} is not lo or hi")
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise BandError(f"{where}: code {code!r} is not an integer from 0 to {CODES - 1}")
        if code in table[r]:
            raise BandError(f"{where}: range {r} lists code {code} twice")
        band = {"lo_min_hz": _number(entry, "lo_min_hz", where), "lo_max_hz": _number(entry, "lo_max_hz", where)}
        if band["lo_max_hz"] <= band["lo_min_hz"]:
            raise BandError(f"{where}: lo_max_hz is not above lo_min_hz")
        for end in ("low_end", "high_end"):
            values = entry.get(end)
            if not isinstance(values, dict):
                raise BandError(f"{where}: no {end} table")
            band[end] = {key: _number(values, key, f"{where} {end}")
                         for key in ("cc1_f", "cc_f", "cc2_f", "cnode1_f", "cnode2_f")}
        table[r][code] = band

    # the spans of each range must tile it
    for r, bands in table.items():
        if not bands:
            raise BandError(f"{path}: range {r} has no band")
        ordered = sorted(bands.items(), key=lambda item: item[1]["lo_min_hz"])
        start, stop = RANGE_EDGES_HZ[r]
        edge = start
        for code, band in ordered:
            if not math.isclose(band["lo_min_hz"], edge, rel_tol=0, abs_tol=1.0):
                raise BandError(f"{path}: range {r} code {code} starts at {band['lo_min_hz']/1e6:.3f} MHz, "
                                 f"not at {edge/1e6:.3f} MHz where the span below it ends")
            edge = band["lo_max_hz"]
        if not math.isclose(edge, stop, rel_tol=0, abs_tol=1.0):
            raise BandError(f"{path}: range {r} ends at {edge/1e6:.3f} MHz, not at {stop/1e6:.3f} MHz")
    return table


def code_for(range_name, lo_hz, path=BANDS_FILE):
    """BAND code that serves an LO in a range."""
    bands = load(path).get(range_name)
    if bands is None:
        raise BandError(f"range {range_name!r} is not lo or hi")
    start, stop = RANGE_EDGES_HZ[range_name]
    if not (isinstance(lo_hz, (int, float)) and math.isfinite(lo_hz)) or not start - 1 <= lo_hz <= stop + 1:
        raise BandError(f"an LO of {lo_hz!r} Hz is outside the {range_name} range "
                         f"({start/1e9:g} to {stop/1e9:g} GHz)")
    ordered = sorted(bands.items(), key=lambda item: item[1]["lo_min_hz"])
    for code, band in ordered:
        if lo_hz < band["lo_max_hz"]:
            return code
    return ordered[-1][0]


def nearest_code(range_name, code, path=BANDS_FILE):
    """Code whose sub-band a BAND setting selects: itself, or the nearest that the range uses."""
    bands = load(path).get(range_name)
    if bands is None:
        raise BandError(f"range {range_name!r} is not lo or hi")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise BandError(f"code {code!r} is not an integer from 0 to {CODES - 1}")
    return min(bands, key=lambda used: (abs(used - code), used))


def span(range_name, code, path=BANDS_FILE):
    """LO span in Hz (lowest, highest) that a BAND setting serves in a range."""
    band = load(path)[range_name][nearest_code(range_name, code, path)]
    return band["lo_min_hz"], band["lo_max_hz"]


# Report

def report(values, sections, designs, edges, budget):
    print(f"network {budget['network']}: C_B {values['hi']['cb_f']*1e12:.1f} pF, Lp {values['hi']['lp_h']*1e9:.2f} nH, "
          f"Cc {values['lo']['cc_f']*1e12:.2f} pF (lo) and {values['hi']['cc_f']*1e12:.2f} pF (hi)")
    print(budget["note"])
    print()
    print("Sections for spice/coupling.sp (code 0 serves the lowest LO, and a section conducts while its gate is high)")
    print(f"{'section':<14} {'C (pF)':>8} {'MIM units':>14} {'Ron (ohm)':>9} {'gate':>7}  switch")
    for s in sections:
        switch = "-" if s.switch is None else s.switch.geometry()
        ron = "-" if s.switch is None else f"{s.switch.ron_ohm:.2f}"
        units = f"{s.units} x {s.side_um:.2f} um" + ("" if s.halves == 1 else f" x {s.halves}")
        print(f"{s.name:<14} {s.capacitance*1e12:>8.3f} {units:>14} {ron:>9} {s.gate:>7}  {switch}")
    print()
    print(f"MIM of the coupling {budget['coupling_um2']:,.0f} um2, of C_B {budget['cb_um2']:,.0f} um2, "
          f"of the IP {budget['coupling_um2'] + budget['cb_um2']:,.0f} um2 (MIM.gR {MIM_TOTAL_MAX_UM2:,.0f} um2)")
    for r, d in designs.items():
        loads = [coupling(sections, r, code, RANGE_EDGES_HZ[r][0])[2] for code in range(CODES)]
        n1 = [load["n1"]*1e12 for load in loads]
        n2 = [load["n2"]*1e12 for load in loads]
        print(f"range {r}: the coupling's switches add {min(n1):.3f} to {max(n1):.3f} pF at N1 and "
              f"{min(n2):.3f} to {max(n2):.3f} pF at N2 over the codes")
    print()
    for r, d in designs.items():
        print(f"Range {r}: {CODES} codes, upper zero above the LO at each span end (MHz) at bcs / typical / wcs")
        print(f"{'code':>4} {'LO from':>9} {'LO to':>9} {'Cc1 (pF)':>9} {'Cc2 (pF)':>9} {'low end':>22} {'high end':>22}")
        worst = np.inf
        for code in range(CODES):
            value, _ = d.setting(code, edges[r][code])
            ends = []
            for lo in edges[r][code:code + 2]:
                offsets = [float(d.offsets_mhz(code, lo, corner)) for corner in CORNERS]
                worst = min(worst, min(min(o - AIM_MHZ[0], AIM_MHZ[1] - o) if math.isfinite(o) else -1e3
                                       for o in (offsets[0], offsets[2])))
                ends.append(" / ".join(f"{o:5.1f}" for o in offsets))
            print(f"{code:>4} {edges[r][code]/1e6:>9.2f} {edges[r][code + 1]/1e6:>9.2f} {float(value['cc1'])*1e12:>9.3f} "
                  f"{float(value['cc2'])*1e12:>9.3f} {ends[0]:>22} {ends[1]:>22}")
        row = worst + (AIM_MHZ[0] - ROW_MHZ[0])
        print(f"range {r}: least margin {worst:+.2f} MHz to the aim ({AIM_MHZ[0]:g} to {AIM_MHZ[1]:g} MHz), "
              f"{row:+.2f} MHz to the rows ({ROW_MHZ[0]:g} to {ROW_MHZ[1]:g} MHz) at the MIM corners")
        if worst < 0:
            print(f"range {r}: the aim is missed, " + ("but the rows hold at the design corners" if row >= 0 else
                                                          "and the rows are missed at the design corners too"))
        print()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.bands", description="Sub-band coupling design")
    parser.add_argument("--network", default=str(NETWORK_FILE))
    parser.add_argument("--bank", default=str(BANK_FILE), help="bank netlist, for the MIM of C_B")
    parser.add_argument("--out", default=str(BANDS_FILE))
    args = parser.parse_args(argv)
    command = "python3 -m dawnotch.bands" + "".join(f" {a}" for a in (argv if argv is not None else sys.argv[1:]))

    try:
        values = load_network(args.network)
        cb = values["hi"]["cb_f"]
        if values["lo"]["cb_f"] != cb or values["lo"]["lp_h"] != values["hi"]["lp_h"]:
            raise BandError(f"{args.network}: C_B and Lp must be the same in both ranges")

        # keep C_B's MIM units only while the IP stays within MIM.gR
        cb_um2 = BANKS*bank_mim_um2(args.bank)
        share = cb_um2/STORAGE_NODES*MIM_AREA_F_PER_UM2/cb
        progress(f"C_B {cb*1e12:.1f} pF a path, {share*100:.1f} % of it MIM in {args.bank}")
        note = f"C_B keeps its MIM units ({cb_um2:,.0f} um2)"

        def fits(params):
            coupling_um2 = sum(s.area_um2 for s in drawn(build_sections(params, values)))
            if cb_um2 + coupling_um2 <= MIM_TOTAL_MAX_UM2:
                return None
            return (f"C_B must give up its MIM units: with them the IP would need {cb_um2 + coupling_um2:,.0f} um2 "
                    f"of MIM, and {MIM_TOTAL_MAX_UM2 - coupling_um2:,.0f} um2 are left beside the coupling, so the "
                    f"design takes C_B as pMOS capacitors alone ({cb*1e12:.1f} pF a path)")

        # search once, and again without C_B's MIM if the coupling found leaves too little for it
        params = first_guess(values)
        for search in range(2):
            refusal = fits(params) if cb_um2 else None
            if refusal:
                note = refusal
                progress(note)
                cb_um2, share = 0.0, 0.0
            elif search:
                break
            params = design(values, share, params)
        sections = drawn(build_sections(params, values))
        total = sum(s.area_um2 for s in sections)
        if total + cb_um2 > MIM_TOTAL_MAX_UM2:
            raise BandError(f"the coupling needs {total:,.0f} um2 of MIM, over MIM.gR")

        # span edges of the drawn sections
        corner_set = corners(share)
        designs = {r: Design(r, values[r], sections, corner_set) for r in ("lo", "hi")}
        edges = {r: [float(f"{f:.7e}") for f in d.boundaries()] for r, d in designs.items()}
        source = Path(args.network).resolve()
        budget = {"network": source.relative_to(ROOT) if source.is_relative_to(ROOT) else source,
                  "cb_mim_share": share, "coupling_um2": total, "cb_um2": cb_um2, "note": note}
        write(args.out, command, values, sections, designs, edges, budget)
        report(values, sections, designs, edges, budget)
        load(args.out)
        print(f"wrote {args.out}")
    except BandError as error:
        print(f"bands: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
