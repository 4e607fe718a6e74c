"""An independent reading of the small-signal figures, for the tests that hold the benches' figures to it:
the tile's (deck(), read()) and, from a bench's own `sp` deck, any two-port's (port_decks(), read_decks()).

What it shares with the product: the circuit (zf.blocks.tile.netlist, the same text the tile's bench
simulates; or the circuit part of a bench's deck), the kit's corner libraries, the bandgap's nodeset (a
starting guess for the operating point, nothing more) and the runner that starts ngspice. What it does not
share: ngspice's `sp` analysis and its port sources, zf.bench.sparams (parse, metrics, the band masks, k
and mu), the benches' row tables.

The tile's deck: two copies of the tile on one supply. Copy a is driven at RFIN by a 1 V AC source behind an
explicit 50 ohm resistor, RFOUT loaded by 50 ohm; copy b the other way round. With a 1 V source behind
Z0 = 50 ohm the incident wave is half the source, so at the driven port S = 2 V - 1 and at the other
S = 2 V. Sweeps: `ac lin` from 0.1 to 20 GHz in 2.5 MHz steps (a tenth of the bench's step), so every
band edge and centre of the table lies on it. The figures are plain Python over those points: the
greatest S11 and S22 in dB across each band, the greatest S12 across both, S21 at each centre and its
least across each band, and the least mu (Edwards-Sinsky, source side) over the whole sweep.

The bands come from the table's own text (spec.yaml, the rows' `param`: "(2.4-2.5 GHz)", "(2.45 GHz on
the default profile)"), not from the profile module.
"""
from __future__ import annotations

import math
import re

from zf import kit
from zf.bench.runner import Deck, out, run_many
from zf.blocks import tile, vref
from zf.signoff import spec

F_LO, F_HI, N = 0.1e9, 20e9, 7961          # 2.5 MHz steps
STEP = (F_HI - F_LO) / (N - 1)


def bands_from_table() -> tuple[list, list]:
    """The band centres (GHz) from the S21 rows' text and the band edges (GHz) from the S11 rows' text."""
    txt = {r["id"]: r["param"] for r in spec.load()["rows"]}
    centres = [float(re.search(r"\((\d+(?:\.\d+)?) GHz", txt[k]).group(1)) for k in ("s21_b1", "s21_b2")]
    edges = [tuple(float(x) for x in re.search(r"\((\d+(?:\.\d+)?)-(\d+(?:\.\d+)?) GHz\)", txt[k]).groups())
             for k in ("s11_b1", "s11_b2")]
    return centres, edges


def grid() -> list[tuple]:
    """Every PVT point of the table (spec.yaml corners, temps_c, supply_v)."""
    t = spec.load()
    return [(c, float(T), float(v)) for c in t["corners"] for T in t["temps_c"] for v in t["supply_v"]]


def deck(corner: str, temp: float, vdd: float, lna_block=None, tag: str = "ind") -> Deck:
    net = tile.netlist(bench=True, lna_block=lna_block)
    lines = [f"* independent two-port reading of the tile, {corner} {temp} C {vdd} V", *kit.Corner(corner).lib_lines(),
             net, f"Vdd vdd 0 {vdd}",
             f"Xa vdd 0 ina outa vra {tile.SUBCKT}", "Vsa sa 0 dc 0 ac 1", "Rsa sa ina 50", "Rla outa 0 50",
             f"Xb vdd 0 inb outb vrb {tile.SUBCKT}", "Rsb inb 0 50", "Vsb sb 0 dc 0 ac 1", "Rlb sb outb 50",
             vref.nodesets("xa.xref", vdd), vref.nodesets("xb.xref", vdd),
             ".control", f"option temp={temp}", "op", out("vra", "v(vra)"), out("vrb", "v(vrb)"),
             f"ac lin {N} {F_LO:.6g} {F_HI:.6g}", "wrdata ports.dat v(ina) v(outa) v(inb) v(outb)",
             ".endc", ".end"]
    name = f"{tag}_{corner}_{temp:g}_{vdd:g}".replace("-", "m").replace(".", "p")
    return Deck(name, "\n".join(lines) + "\n", expect=("vra", "vrb"), meta={"point": (corner, temp, vdd)})


def _db(z: complex) -> float:
    return 20 * math.log10(abs(z))


def _mu(s11, s12, s21, s22) -> float:
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))


def _ports(path, nvec: int) -> tuple:
    """The frequency column and `nvec` complex vectors of a wrdata file (x re im per vector)."""
    rows = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    assert len(rows) == N, f"{path}: {len(rows)} points, not {N}"
    vals = [[float(x) for x in r] for r in rows]
    f = [v[0] for v in vals]
    return f, [[complex(v[3 * k + 1], v[3 * k + 2]) for v in vals] for k in range(nvec)]


def figures(f, s11, s21, s12, s22, centres, edges) -> dict:
    """The row figures (spec row id -> value), S21's least in each band ('s21_b1_min', 's21_b2_min') and
    where mu is least ('f_mu_min_ghz') from the four S-parameters on the sweep's points."""
    pts = list(zip(f, s11, s21, s12, s22))
    near = lambda a, b: abs(a - b) < 0.01 * STEP                           # noqa: E731
    fig = {}
    for i, ((lo, hi), fc) in enumerate(zip(edges, centres), 1):
        band = [p for p in pts if lo * 1e9 - 0.01 * STEP <= p[0] <= hi * 1e9 + 0.01 * STEP]
        assert near(band[0][0], lo * 1e9) and near(band[-1][0], hi * 1e9), (lo, hi)
        centre = [p for p in band if near(p[0], fc * 1e9)]
        assert len(centre) == 1, fc
        fig[f"s11_b{i}"] = max(_db(p[1]) for p in band)
        fig[f"buf_s22_b{i}"] = max(_db(p[4]) for p in band)
        fig[f"s21_b{i}"] = _db(centre[0][2])
        fig[f"s21_b{i}_min"] = min(_db(p[2]) for p in band)
        fig[f"s12_b{i}"] = max(_db(p[3]) for p in band)
    fig["s12"] = max(fig.pop("s12_b1"), fig.pop("s12_b2"))
    mus = [(_mu(p[1], p[3], p[2], p[4]), p[0]) for p in pts]
    fig["lna_mu_min"], fig["f_mu_min_ghz"] = min(mus)[0], min(mus)[1] / 1e9
    return fig


def read(points, lna_block=None, tag="ind", quiet=True) -> dict:
    """The independent figures at each PVT point: {(corner, temp, vdd): {row id: value}}. A copy whose
    operating point is not the bandgap's running state (VREF off 0.6 V by a third) fails."""
    centres, edges = bands_from_table()
    res = run_many([deck(c, t, v, lna_block, tag) for c, t, v in points], group=f"indep_{tag}",
                   label="independent two-port reading", quiet=quiet)
    out_ = {}
    for r in res:
        for k in ("vra", "vrb"):
            assert 0.4 < r.values[k] < 0.8, (r.deck.name, k, r.values[k])
        f, (ina, outa, inb, outb) = _ports(r.run_dir / "ports.dat", 4)
        out_[r.deck.meta["point"]] = figures(f, [2 * v - 1 for v in ina], [2 * v for v in outa],
                                             [2 * v for v in inb], [2 * v - 1 for v in outb], centres, edges)
    return out_


def port_decks(d: Deck, tag: str = "ind") -> list[Deck]:
    """The circuit of a bench's `sp` deck (everything before its .control, its two port sources taken out),
    twice: driven at port 1 through 50 ohm with port 2 loaded by 50 ohm, then the other way round; each
    with its own operating point and the same `ac` sweep as deck()."""
    head = d.text[:d.text.index(".control")].splitlines()
    ports = {}
    for ln in head:
        m = re.match(r"^V([12]) (\S+) 0 dc 0 ac 1 portnum ([12]) z0 50$", ln)
        if m:
            assert m.group(1) == m.group(3), ln
            ports[int(m.group(1))] = m.group(2)
    assert sorted(ports) == [1, 2], f"{d.name}: port sources {ports}"
    body = [ln for ln in head if not re.match(r"^V[12] \S+ 0 dc 0 ac 1 portnum", ln)]
    n1, n2 = ports[1], ports[2]
    drive = {1: ["Vsx sx 0 dc 0 ac 1", f"Rsx sx {n1} 50", f"Rlx {n2} 0 50"],
             2: [f"Rsx {n1} 0 50", "Vsx sx 0 dc 0 ac 1", f"Rlx sx {n2} 50"]}
    return [Deck(f"{tag}_{d.name}_p{k}", "\n".join(body + drive[k] + [
        ".control", f"option temp={d.meta['temp']}", f"ac lin {N} {F_LO:.6g} {F_HI:.6g}",
        f"wrdata ports.dat v({n1}) v({n2})", ".endc", ".end"]) + "\n",
        meta={"point": (d.meta["corner"], float(d.meta["temp"]), float(d.meta["vdd"])), "port": k})
        for k in (1, 2)]


def read_decks(sp_decks: list[Deck], tag: str = "ind", quiet: bool = True) -> dict:
    """The independent figures at each point of a bench's `sp` decks (port_decks): {point: {row id: value}}."""
    centres, edges = bands_from_table()
    decks = [x for d in sp_decks for x in port_decks(d, tag)]
    res = run_many(decks, group=f"indep_{tag}", label="independent two-port reading", quiet=quiet)
    out_ = {}
    for a, b in zip(res[::2], res[1::2]):
        assert (a.deck.meta["port"], b.deck.meta["port"]) == (1, 2)
        f, (v1a, v2a) = _ports(a.run_dir / "ports.dat", 2)
        fb, (v1b, v2b) = _ports(b.run_dir / "ports.dat", 2)
        assert f == fb
        out_[a.deck.meta["point"]] = figures(f, [2 * v - 1 for v in v1a], [2 * v for v in v2a],
                                             [2 * v for v in v1b], [2 * v - 1 for v in v2b], centres, edges)
    return out_


# The rows the reading gives. A bench's figure agrees with the reading within 0.02 dB, or 0.1 % of mu: ngspice
# solves an operating point to its reltol (1e-3), and two solutions of one circuit from different starting
# guesses (the bench's power-up state, the reading's bandgap nodeset) differ by up to 0.008 dB here; a band's
# least and greatest S11, S21, S12 and S22 differ by 0.2 dB or more at every point of the default profile.
ROWS = ("s11_b1", "s11_b2", "buf_s22_b1", "buf_s22_b2", "s12", "s21_b1", "s21_b2", "lna_mu_min")


def agrees(rid: str, a: float, b: float) -> bool:
    return abs(a - b) <= (1e-3 * abs(b) if rid == "lna_mu_min" else 0.02)


def worst(rid: str, values) -> float:
    """The row's worst over `values`, by the table's kind: the greatest for a max row, the least for a min row."""
    kind = spec.row(rid)["kind"]
    assert kind in ("max", "min"), (rid, kind)
    return max(values) if kind == "max" else min(values)


def compare(rows: list[dict], indep: dict, ids=ROWS) -> list[str]:
    """Every difference between a bench's rows (param, corner, temp, vdd, value) and the independent
    reading at the points it holds, per point and for each row's worst over those points."""
    got, bad = {}, []
    for m in rows:
        if m["param"] in ids:
            k = (m["param"], m["corner"], float(m["temp"]), float(m["vdd"]))
            if k in got:
                bad.append(f"{k[0]} at {k[1:]}: twice in the bench's rows")
            got[k] = m["value"]
    for p, fig in indep.items():
        for rid in ids:
            v = got.get((rid, *p))
            if v is None:
                bad.append(f"{rid} at {p}: not in the bench's rows")
            elif not agrees(rid, v, fig[rid]):
                bad.append(f"{rid} at {p}: bench {v:.4f}, independent {fig[rid]:.4f}")
    for rid in ids:
        mine = worst(rid, [fig[rid] for fig in indep.values()])
        theirs = spec.worst_entries([dict(param=k[0], corner=k[1], temp=k[2], vdd=k[3], value=v)
                                     for k, v in got.items() if k[1:] in indep], [spec.row(rid)])
        if not theirs or not agrees(rid, theirs[0]["worst"], mine):
            bad.append(f"{rid} worst over {len(indep)} points: bench {theirs[0]['worst'] if theirs else None}, "
                       f"independent {mine:.4f}")
    return bad


# Figures the benches keep per point beside their rows (their detail entries): the bench's key -> the reading's.
DETAIL = {"s22_b1": "buf_s22_b1", "s22_b2": "buf_s22_b2", "s21_b1_min": "s21_b1_min", "s21_b2_min": "s21_b2_min",
          "f_mu_min_ghz": "f_mu_min_ghz"}


def compare_detail(points: list[dict], indep: dict) -> list[str]:
    """Every difference between a bench's per-point detail (corner, temp, vdd and DETAIL's keys) and the
    independent reading, at every point of the reading: 0.02 dB, and mu's frequency within one step of
    the bench's 25 MHz grid."""
    by = {(p["corner"], float(p["temp"]), float(p["vdd"])): p for p in points}
    bad = []
    for pt, fig in indep.items():
        p = by.get(pt)
        if p is None:
            bad.append(f"{pt}: not in the bench's detail")
            continue
        for k, ik in DETAIL.items():
            tol = 0.025 if k == "f_mu_min_ghz" else 0.02
            if abs(p[k] - fig[ik]) > tol:
                bad.append(f"{k} at {pt}: bench {p[k]:.4f}, independent {fig[ik]:.4f}")
    return bad
