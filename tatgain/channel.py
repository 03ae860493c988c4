# ============================================================================
# channel.py   Channel decks at a corner
# ============================================================================

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("lna_input", "gain_shunt", "trim_mirror", "stage2", "detector", "agc_driver")
LEVELS = ("netlist/ind_q10.spice", "netlist/lna_core.spice", "netlist/tatgain.spice")
CORE_LEAVES = ("lna_input", "gain_shunt", "trim_mirror")
EXTRACTED = ROOT / "build/extracted/lna_core_fingers.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

NOMINAL_IREF = 50e-6
TARGET_IQ = 5.0e-3
RESET_CODE = 11
FREQUENCY = 2.44e9
FILTER = "xdut.vctl"
REPLICA = "xdut.vref"


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vddlna: float
    iref_scale: float
    header: str
    cells: str
    seed: str = ""

    @property
    def mismatch(self):
        """Whether the kit's mismatch is switched on, as in sign-off's sample runs."""
        return re.search(r"^\.param\s+mc_mm_switch\s*=\s*1\s*$", self.header, re.IGNORECASE | re.MULTILINE) is not None


def _from_signoff():
    """The corner that signoff hands a command bench."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                  float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDDLNA"]),
                  float(os.environ["SIGNOFF_IREF_SCALE"]), header, cells, os.environ.get("SIGNOFF_SEED", ""))


def _from_limits(name, iref_scale=None):
    """A corner of the locked limits, with the kit's typical passives, for runs by hand."""
    limits = tomllib.loads((ROOT / "signoff/tatgain.limits.toml").read_text())
    found = [corner for corner in limits["corner"] if corner["name"] == name]
    if not found:
        raise SystemExit(f"no corner {name} in the limits")
    corner = found[0]
    params = dict(corner.get("params", {}))
    if iref_scale is not None:
        params["iref_scale"] = iref_scale
    header = (f".lib {MODELS} {corner['process']}\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n"
              + "".join(f".param {key}={value}\n" for key, value in params.items()))
    # the drawn core's merged extraction stands in for its three leaves, as in sign-off
    paths = [ROOT / "build" / f"{cell}.spice" for cell in CELLS]
    if EXTRACTED.exists():
        paths = [EXTRACTED] + [path for path in paths if path.stem not in CORE_LEAVES]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise SystemExit(f"netlists missing: {', '.join(missing)} (run make netlists)")
    cells = "\n".join(path.read_text() for path in paths)
    return Corner(name, corner["process"], corner["vdd"], corner["temp"], params["vddlna"], params["iref_scale"],
                  header, cells)


def corner(name="tt", iref_scale=None):
    if "SIGNOFF_HEADER" in os.environ:
        return _from_signoff()
    return _from_limits(name, iref_scale)


def gate_device(cells, subckt, gate):
    """Name of the first nfet_01v8 in a subcircuit whose gate is on the given net or one of its pieces."""
    text = re.sub(r"\n\+", " ", cells)
    body = re.search(rf"^\.subckt\s+{subckt}\b.*?$(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise ValueError(f"the netlist defines no subcircuit {subckt}")
    for line in body[1].splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5].lower() == "sky130_fd_pr__nfet_01v8" \
                and words[2].lower().partition("__")[0] == gate.lower():
            return words[0].lower()
    raise ValueError(f"{subckt} has no nfet_01v8 whose gate is {gate}")


def shunt_parameter(corner, name):
    """The vector expression of one of Msh's operating-point parameters, on the extracted core or on the schematic."""
    try:
        path = f"xdut.xcore.{gate_device(corner.cells, 'lna_core', 'vg_shunt')}"
    except ValueError:
        path = f"xdut.xcore.xshunt.{gate_device(corner.cells, 'gain_shunt', 'vg_shunt')}"
    return f"@m.{path}.msky130_fd_pr__nfet_01v8[{name}]"


def shunt_threshold(corner):
    """The vector expression of Msh's threshold."""
    return shunt_parameter(corner, "vth")


def code_params(code):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is out of range")
    return " ".join(f"trim_bit{bit}={(code >> bit) & 1}" for bit in range(5))


def defines(cells, subckt):
    return re.search(rf"^\.subckt\s+{subckt}\b", cells, re.IGNORECASE | re.MULTILINE) is not None


def deck(corner, title, fixture):
    """Models, cells, the hand-written levels that the cells do not already hold, and the bench's own lines."""
    parts = [f"* {title}", corner.header, corner.cells]
    parts += [f".include {ROOT / level}" for level in LEVELS if not defines(corner.cells, Path(level).stem)]
    parts += [f".param {code_params(RESET_CODE)} rf_amp=0 step_amp=0 step_at=0 ramp=0", fixture, ".end"]
    return "\n".join(parts) + "\n"


# ----------------------------------------------------------------------------
# Bench fixture
# ----------------------------------------------------------------------------
# Supplies, the reference current and the trim pins, each trim pin through
# 1 kohm. With ramp=1 they all rise from zero in 1 us.
SUPPLIES = """
vsupply     vdd         0 dc {vdd}    pwl(0 {vdd*(1-ramp)}    1u {vdd})
vsupply_lna vddlna      0 dc {vddlna} pwl(0 {vddlna*(1-ramp)} 1u {vddlna})
ireference  vdd iref      dc {50u*iref_scale} pwl(0 {50u*iref_scale*(1-ramp)} 1u {50u*iref_scale})
vtrim4 trim4_drive 0 dc {trim_bit4*vdd} pwl(0 {trim_bit4*vdd*(1-ramp)} 1u {trim_bit4*vdd})
vtrim3 trim3_drive 0 dc {trim_bit3*vdd} pwl(0 {trim_bit3*vdd*(1-ramp)} 1u {trim_bit3*vdd})
vtrim2 trim2_drive 0 dc {trim_bit2*vdd} pwl(0 {trim_bit2*vdd*(1-ramp)} 1u {trim_bit2*vdd})
vtrim1 trim1_drive 0 dc {trim_bit1*vdd} pwl(0 {trim_bit1*vdd*(1-ramp)} 1u {trim_bit1*vdd})
vtrim0 trim0_drive 0 dc {trim_bit0*vdd} pwl(0 {trim_bit0*vdd*(1-ramp)} 1u {trim_bit0*vdd})
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
xdut rf_in rf_out iref trim4 trim3 trim2 trim1 trim0 vdd vddlna 0 tatgain
"""


# Port 1 drives rf_in and port 2 drives rf_out, each through its own noiseless
# 50 ohm, so both S columns, the noise and the tone runs share one netlist.
# vstep adds a second tone in phase from step_at on, which must be a whole
# number of periods, so the source amplitude steps from rf_amp to rf_amp+step_amp.
PORTS = f"""
vport1 port1a 0 dc 0 ac 0 sin(0 {{rf_amp}} {FREQUENCY})
vstep  port1 port1a dc 0 sin(0 {{step_amp}} {FREQUENCY} {{step_at}})
rport1 port1 rf_in 50 noisy=0
vport2 port2 0 dc 0 ac 0
rport2 port2 rf_out 50 noisy=0
"""
