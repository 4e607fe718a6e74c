"""The only module that knows where the IHP SG13G2 kit lives and how ngspice loads it.

Everything kit-specific - paths under $PDK_ROOT, the .spiceinit that loads the
OSDI models, corner library names, device names and the process figures read
from the kit's own files - is here. Other modules ask this one.
"""
from __future__ import annotations

import functools
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from zf.errors import ZfError

KIT_NAME = "ihp-sg13g2"

# Device names (the kit's subcircuits).
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
NPN = "npn13G2"
CMIM = "cap_cmim"
RFCMIM = "cap_rfcmim"
RPPD = "rppd"
RHIGH = "rhigh"
RSIL = "rsil"

# Corner names, per library file.
MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
CORNER_LIBS = {
    "mos": ("cornerMOSlv.lib", {c: f"mos_{c}" for c in MOS_CORNERS}),
    "hbt": ("cornerHBT.lib", {"tt": "hbt_typ", "ss": "hbt_wcs", "ff": "hbt_bcs",
                              "sf": "hbt_typ", "fs": "hbt_typ"}),
    "res": ("cornerRES.lib", {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs",
                              "sf": "res_typ", "fs": "res_typ"}),
    "cap": ("cornerCAP.lib", {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs",
                              "sf": "cap_typ", "fs": "cap_typ"}),
}
STAT_SECTIONS = {"mos": "mos_tt_stat", "hbt": "hbt_typ_stat", "res": "res_typ_stat",
                 "cap": "cap_typ_stat"}
# Mismatch model files that must be included BEFORE the _stat section (first
# definition wins in ngspice), see KIT_NOTES.
MISMATCH_INCLUDES = ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib")

# Substrate resistivity is a process-spec figure that the open kit ships in no
# machine-readable file (KIT_NOTES: 50 Ohm.cm); it is the one retyped number.
SUBSTRATE_RHO_OHM_CM = 50.0
EPS_SI = 11.9


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ZfError("PDK_ROOT is not set: export PDK_ROOT to the folder holding ihp-sg13g2")
    p = Path(root) / KIT_NAME
    if not p.is_dir():
        raise ZfError(f"kit not found: $PDK_ROOT/{KIT_NAME} does not exist; install the IHP open PDK there")
    return p


# Every file and folder of the kit the flow reads, relative to $PDK_ROOT/ihp-sg13g2, by what it is; a
# folder (a trailing /) must hold something. The doctor checks each, with the model files the listed ones
# include, the OSDI models the .spiceinit loads and every library section the corners name
# (kit_missing); every path below is one of these (kit_file names a missing one).
MODELS = "libs.tech/ngspice/models"
KIT_FILES = {
    "the ngspice models": ("libs.tech/ngspice/.spiceinit",
                           *(f"{MODELS}/{f}" for f in ("cornerMOSlv.lib", "cornerHBT.lib", "cornerRES.lib",
                                                       "cornerCAP.lib", "sg13g2_moslv_mismatch.lib",
                                                       "sg13g2_moslv_mod_mismatch.lib", "resistors_mod.lib"))),
    "the DRC deck": ("libs.tech/klayout/tech/drc/run_drc.py", "libs.tech/klayout/tech/drc/ihp-sg13g2.drc",
                     "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
                     "libs.tech/klayout/tech/drc/rule_decks/"),
    "the LVS deck": ("libs.tech/klayout/tech/lvs/run_lvs.py", "libs.tech/klayout/tech/lvs/sg13g2.lvs",
                     "libs.tech/klayout/tech/lvs/rule_decks/"),
    "the KLayout technology and PCells": ("libs.tech/klayout/tech/sg13g2.lyp", "libs.tech/klayout/tech/sg13g2.lyt",
                                          "libs.tech/klayout/tech/pymacros/",
                                          "libs.tech/klayout/python/sg13g2_pycell_lib/"),
    "the Magic technology": ("libs.tech/magic/ihp-sg13g2.magicrc", "libs.tech/magic/ihp-sg13g2.tech"),
    "the layer stack (ITF)": ("libs.tech/parasitics/itf/sg13g2_typ.itf",),
}


def _present(p: Path, folder: bool) -> bool:
    if folder:
        return p.is_dir() and any(p.iterdir())
    return p.is_file() and p.stat().st_size > 0


def kit_file(rel: str) -> Path:
    """A file of the kit (a path of KIT_FILES, or a model file under MODELS) that must be there."""
    p = pdk_root() / rel.rstrip("/")
    if not _present(p, rel.endswith("/")):
        raise ZfError(f"the kit lacks $PDK_ROOT/{KIT_NAME}/{rel} (or it is empty), which the flow reads: "
                      f"install the IHP open PDK complete there (`zf doctor` lists every missing file)")
    return p


def model_file(name: str) -> Path:
    return kit_file(f"{MODELS}/{name}")


_REF = re.compile(r"^\s*(?:\.include|\.inc|\.lib)\s+['\"]?([^\s'\"]+\.[A-Za-z]+)['\"]?", re.I | re.M)
_OSDI = re.compile(r"^\s*osdi\s+['\"]?([^'\"\s]+)", re.M)


def kit_missing() -> list[tuple[str, str]]:
    """What the flow reads and the kit lacks, as (what, path under $PDK_ROOT/ihp-sg13g2): the files of
    KIT_FILES, the model files they include (followed through), the OSDI models the .spiceinit loads and
    the library sections the corners name (path 'file: section')."""
    root = pdk_root()
    out = []
    for what, rels in KIT_FILES.items():
        out += [(what, r) for r in rels if not _present(root / r.rstrip("/"), r.endswith("/"))]
    models = "the ngspice models"
    listed = [r for r in KIT_FILES[models] if r.startswith(MODELS)]
    todo = [r for r in listed if _present(root / r, False)]
    seen = set(listed)
    texts = {}
    while todo:
        rel = todo.pop()
        text = texts[rel] = (root / rel).read_text(errors="replace")
        for ref in _REF.findall(text):
            r = f"{MODELS}/{ref}"
            if r in seen:
                continue
            seen.add(r)
            if _present(root / r, False):
                todo.append(r)
            else:
                out.append((models, r))
    si = root / KIT_FILES[models][0]
    if _present(si, False):
        for ref in _OSDI.findall(si.read_text(errors="replace")):
            path = ref.replace("$PDK_ROOT", str(root.parent)).replace("$PDK", KIT_NAME)
            if not _present(Path(path), False):
                out.append((models, str(Path(path).relative_to(root)) if Path(path).is_relative_to(root) else ref))
    for lib, (fname, sections) in CORNER_LIBS.items():
        rel = f"{MODELS}/{fname}"
        if rel not in texts:
            continue
        have = {s.lower() for s in re.findall(r"^\s*\.lib\s+(\S+)\s*$", texts[rel], re.I | re.M)}
        want = [s + sfx for s in sections.values() for sfx in ("", "_mismatch")] + [STAT_SECTIONS[lib]]
        out += [(models, f"{rel}: {s}") for s in dict.fromkeys(want) if s.lower() not in have]
    return out


def ngspice_dir() -> Path:
    return pdk_root() / "libs.tech" / "ngspice"


def models_dir() -> Path:
    return pdk_root() / MODELS


def spiceinit() -> Path:
    return kit_file("libs.tech/ngspice/.spiceinit")


def klayout_tech_dir() -> Path:
    return pdk_root() / "libs.tech" / "klayout"


def itf_file() -> Path:
    return kit_file("libs.tech/parasitics/itf/sg13g2_typ.itf")


def sim_env() -> dict:
    """Environment for ngspice: the kit's .spiceinit reads $PDK_ROOT and $PDK."""
    env = dict(os.environ)
    env["PDK"] = KIT_NAME
    env.setdefault("OMP_NUM_THREADS", "1")
    return env


def prepare_run_dir(run_dir: Path) -> None:
    """Copy the kit's .spiceinit beside the deck so OSDI models and sourcepath load."""
    run_dir.mkdir(parents=True, exist_ok=True)
    # One thread per ngspice: its OpenMP model evaluation defaults to 2 spinning threads,
    # and with one run per core (the fan-out) that made runs 15x slower (8 decks: 89 s
    # against 6 s); the results are bit-identical. The kit's file is copied, not changed.
    text = spiceinit().read_text()
    (run_dir / ".spiceinit").write_text(text.rstrip("\n") + "\n\n* zf: one thread per run\nset num_threads=1\n")


TOOLS = {"ngspice": "ngspice", "klayout": "klayout", "magic": "magic"}


def require_tools(names=("ngspice", "klayout", "magic")) -> None:
    for n in names:
        if shutil.which(TOOLS[n]) is None:
            raise ZfError(f"missing tool: {n} is not on PATH; install {n} (it is on the chip machine image)")


@dataclass(frozen=True)
class Corner:
    """A process corner for every library: mos, hbt, res and cap move together."""
    name: str = "tt"
    mc: bool = False  # Monte Carlo: global (_stat) plus mismatch, typical process only
    # Monte Carlo of mismatch on top of this corner: each library's `<section>_mismatch`
    # (mos_ss_mismatch, hbt_wcs_mismatch, res_wcs_mismatch, cap_wcs_mismatch, ...), which hold the
    # corner's parameters and include the kit's mismatch model files.
    mismatch: bool = False

    def lib_lines(self, libs=("mos", "hbt", "res", "cap")) -> list[str]:
        if self.name not in MOS_CORNERS:
            raise ZfError(f"unknown corner '{self.name}': use one of {','.join(MOS_CORNERS)}")
        if self.mc and self.mismatch:
            raise ZfError("a corner is either the kit's global+mismatch MC (typical) or a corner plus mismatch")
        lines = []
        if self.mc:
            if "mos" in libs:
                lines += [f".include {f}" for f in MISMATCH_INCLUDES]
            for lib in libs:
                lines.append(f".lib {CORNER_LIBS[lib][0]} {STAT_SECTIONS[lib]}")
        else:
            suffix = "_mismatch" if self.mismatch else ""
            for lib in libs:
                fname, sections = CORNER_LIBS[lib]
                lines.append(f".lib {fname} {sections[self.name]}{suffix}")
        return lines


def op_param(inst: str, dev: str, param: str) -> str:
    """ngspice vector name of an operating-point value of a kit MOS inside subckt XM."""
    inner = "nsg13_lv_nmos" if dev == NMOS else "nsg13_lv_pmos"
    return f"@n.{inst.lower()}.{inner}[{param}]"


# ---------------------------------------------------------------- process figures
@dataclass(frozen=True)
class Metal:
    name: str
    thickness_um: float
    rsh_ohm: float
    wmin_um: float
    smin_um: float
    z_bottom_um: float  # above the silicon surface


@dataclass(frozen=True)
class Stack:
    metals: dict
    eps_ox: float
    via_r: dict  # name -> (ohm per via, via area um^2)

    def metal(self, name: str) -> Metal:
        return self.metals[name]


def _itf_fields(body: str) -> dict:
    return {k: v for k, v in re.findall(r"(\w+)\s*=\s*([\w.+-]+)", body)}


@functools.lru_cache(maxsize=1)
def stack() -> Stack:
    """Layer stack from the kit's ITF: thickness, sheet R, min width/space, height."""
    text = itf_file().read_text()
    items = []  # listed top to bottom
    for kind, name, body in re.findall(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", text, re.M):
        items.append((kind, name, _itf_fields(body)))
    layers = [i for i in items if i[0] != "VIA"]
    # Bottom-up: a conductor sits on the dielectrics listed below it (it is embedded
    # in the dielectric listed just above it). Dielectrics below the diffusion are
    # in the silicon and do not count.
    z = 0.0
    seen_diff = False
    metals = {}
    eps_t = 0.0
    for kind, name, f in reversed(layers):
        if kind == "CONDUCTOR":
            if f.get("LAYER_TYPE") == "DIFFUSION":
                seen_diff = True
                continue
            if f.get("LAYER_TYPE") == "GATE":
                continue
            metals[name] = Metal(name, float(f["THICKNESS"]), float(f["RPSQ"]), float(f["WMIN"]),
                                 float(f["SMIN"]), z)
        elif kind == "DIELECTRIC" and seen_diff and name != "air":
            t = float(f["THICKNESS"])
            if "TopMetal2" not in metals:
                eps_t += t / float(f["ER"])
            z += t
    h_tm2 = metals["TopMetal2"].z_bottom_um
    eps_eff = h_tm2 / eps_t  # series combination of the dielectrics under TM2
    vias = {name: (float(f["RPV"]), float(f["AREA"])) for kind, name, f in items if kind == "VIA"}
    return Stack(metals, eps_eff, vias)


@functools.lru_cache(maxsize=1)
def mim_cap_per_um2() -> float:
    """MIM capacitance density (F/um^2) from the kit's typical cap corner."""
    text = model_file("cornerCAP.lib").read_text()
    m = re.search(r"\.LIB\s+cap_typ\s*\n\s*\.param\s+cap_carea\s*=\s*([0-9.eE+-]+)", text)
    if not m:
        raise ZfError("could not read cap_carea from cornerCAP.lib: the kit version is not supported")
    # cmim_core takes l and w in um (l/sf with sf=1e-6), so CJ=cap_carea is F per um^2.
    return float(m.group(1))


@functools.lru_cache(maxsize=None)
def mos_mismatch(dev: str = "nmos") -> dict:
    """The kit's mismatch coefficients of the lv MOS (sg13g2_moslv_mismatch.lib): delvto (V um) and factuo
    (relative, um), whose sigma the model divides by sqrt(m W L) in um^2, and dw, dl (m), drawn once per
    instance whatever its m."""
    text = model_file(MISMATCH_INCLUDES[0]).read_text()
    out = {}
    for k in ("delvto", "factuo", "dw", "dl"):
        m = re.search(rf"sg13g2_lv_{dev}_{k}_mm\s*=\s*([0-9.eE+-]+)", text)
        if not m:
            raise ZfError(f"could not read sg13g2_lv_{dev}_{k}_mm from {MISMATCH_INCLUDES[0]}: the kit version is "
                          f"not supported")
        out[k] = float(m.group(1))
    return out


# Shortest lv nmos gate the kit's models are fitted for (SG13G2 lv device, 0.13 um).
NMOS_LMIN_UM = 0.13


@functools.lru_cache(maxsize=1)
def stack_poly_rsh() -> float:
    """Gate poly sheet resistance (ohm/sq) from the kit's ITF."""
    m = re.search(r"CONDUCTOR\s+GatPoly\s*\{([^}]*)\}", itf_file().read_text())
    return float(_itf_fields(m.group(1))["RPSQ"])


@functools.lru_cache(maxsize=None)
def res_sheet(kind: str, corner: str = "tt") -> float:
    """Sheet resistance (ohm/sq) of rppd, rhigh or rsil at a corner, from the kit's cornerRES.lib."""
    fname, sections = CORNER_LIBS["res"]
    text = model_file(fname).read_text()
    sec = re.search(rf"\.LIB\s+{sections[corner]}\s*\n(.*?)\.ENDL", text, re.S | re.I)
    m = sec and re.search(rf"rsh_{kind}\s*=\s*([0-9.eE+-]+)", sec.group(1))
    if not m:
        raise ZfError(f"could not read rsh_{kind} for corner {corner} from {fname}")
    return float(m.group(1))


@functools.lru_cache(maxsize=1)
def metal_tc1() -> float:
    """Linear temperature coefficient (1/K, referred to 27 C) of the aluminium interconnect: the TC1 of
    the kit's `Rparasitic` model (resistors_mod.lib), which its extraction flow puts on wiring R."""
    text = model_file("resistors_mod.lib").read_text()
    m = re.search(r"\.subckt\s+Rparasitic\b.*?\.param[^\n]*?\bTC1\s*=\s*([0-9.eE+-]+)", text, re.S | re.I)
    if not m:
        raise ZfError("could not read the TC1 of Rparasitic from resistors_mod.lib: the kit version is not supported")
    return float(m.group(1))


# ---------------------------------------------------------------- layout / sign-off (KLayout, Magic)
def klayout_env(tmp: Path, pcells: bool = False) -> dict:
    """Environment for a KLayout we start (klayout, or $PYTHON_EXE running the kit's DRC and LVS, which
    start klayout -b): tmp (made here) is a folder of this KLayout's own, its TMPDIR and, in tmp/home, its
    KLAYOUT_HOME, so no run reads macros from, or writes into, the user's ~/.klayout. With pcells,
    KLAYOUT_PATH makes the kit's SG13_dev PCell library load. That library's loader writes a preprocessed
    module to <temp folder>/bondpad_code_pre.py, runs it and removes it: KLayouts started together on one
    temp folder remove each other's file, and one then comes up without the library (7 of 48 starts, six
    at a time, FileNotFoundError on that file; none of 48 with a folder each)."""
    tmp = Path(tmp)
    (tmp / "home").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env["TMPDIR"] = str(tmp)
    env["KLAYOUT_HOME"] = str(tmp / "home")
    if pcells:
        env["KLAYOUT_PATH"] = str(klayout_tech_dir())
    else:
        env.pop("KLAYOUT_PATH", None)
    return env


def run_klayout(script: Path, tmp: Path, pcells: bool = False) -> subprocess.CompletedProcess:
    """`klayout -zz -r script` in klayout_env(tmp, pcells), reading /dev/null; tmp is removed afterwards."""
    try:
        return subprocess.run(["klayout", "-zz", "-r", str(script)], env=klayout_env(tmp, pcells),
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)


def python_exe() -> str:
    """The kit's Python with the klayout module (the DRC/LVS runners need it): $PYTHON_EXE."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise ZfError("PYTHON_EXE is not set: export PYTHON_EXE to a python3 that has the klayout module")
    return exe


NGSPICE_MIN = 45          # the kit's models and our control scripts need ngspice 45 or newer


def ngspice_version() -> int:
    p = subprocess.run(["ngspice", "-v"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    m = re.search(r"ngspice-(\d+)", p.stdout + p.stderr)
    if not m:
        raise ZfError("ngspice -v printed no version; install ngspice 45 or newer")
    return int(m.group(1))


def doctor() -> str:
    """Every tool and the kit the flow needs, or a one-line error naming what is missing and the fix."""
    require_tools()
    pdk_root()
    missing = kit_missing()
    if missing:
        groups = {}
        for what, rel in missing:
            groups.setdefault(what, []).append(rel)
        named = "; ".join(f"{what}: {rels[0]}" + (f" and {len(rels) - 1} more" if len(rels) > 1 else "")
                          for what, rels in groups.items())
        raise ZfError(f"the kit at $PDK_ROOT/{KIT_NAME} lacks {len(missing)} of the files the flow reads ({named}); "
                      f"install the IHP open PDK complete there")
    v = ngspice_version()
    if v < NGSPICE_MIN:
        raise ZfError(f"ngspice {v} is too old: install ngspice {NGSPICE_MIN} or newer")
    exe = python_exe()
    p = subprocess.run([exe, "-c", "import klayout.db"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if p.returncode != 0:
        raise ZfError(f"PYTHON_EXE ({exe}) cannot import klayout.db: point PYTHON_EXE to a python3 with the "
                      f"klayout module (pip install klayout)")
    return f"ngspice {v}, klayout, magic, $PYTHON_EXE with klayout.db and the kit ($PDK_ROOT/{KIT_NAME}) are present"


def drc_script() -> Path:
    return kit_file("libs.tech/klayout/tech/drc/run_drc.py")


def lvs_script() -> Path:
    return kit_file("libs.tech/klayout/tech/lvs/run_lvs.py")


def magicrc() -> Path:
    return kit_file("libs.tech/magic/ihp-sg13g2.magicrc")


def magic_env(run: Path) -> dict:
    """Environment for Magic: HOME is its run folder, so no user's ~/.magicrc changes an extraction, and a
    shell without HOME still runs it (Magic 8.3 started with HOME unset dies at start, signal 11)."""
    return dict(os.environ, HOME=str(run))


def lyp_file() -> Path:
    return kit_file("libs.tech/klayout/tech/sg13g2.lyp")


@functools.lru_cache(maxsize=1)
def layers() -> dict:
    """Layer name ('TopMetal2.drawing', 'IND.pin', ...) -> (gds layer, datatype), from the kit's .lyp."""
    text = lyp_file().read_text()
    out = {}
    for name, src in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)[^<]*</source>", text):
        a, b = src.split("/")
        out[name.strip()] = (int(a), int(b))
    if "TopMetal2.drawing" not in out:
        raise ZfError("could not read layers from the kit's sg13g2.lyp: the kit version is not supported")
    return out


def layer(name: str) -> tuple:
    """(layer, datatype) of a kit layer; 'Metal1' alone means 'Metal1.drawing'."""
    key = name if "." in name else name + ".drawing"
    try:
        return layers()[key]
    except KeyError:
        raise ZfError(f"layer '{name}' is not in the kit's sg13g2.lyp")


@functools.lru_cache(maxsize=1)
def drc_rules() -> dict:
    """Rule values (um) the kit's DRC deck uses, from its sg13g2_tech_default.json."""
    import json
    p = kit_file("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    return json.loads(p.read_text())["drc_rules"]
