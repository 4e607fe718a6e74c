"""S-parameter and noise bench of a two-port block: ngspice `sp` with port sources.

One deck per PVT point: DC operating point (supply and bias currents), then
`sp lin N f1 f2 1` (the trailing 1 adds the noise vectors NF and NFmin). The
source noise in ngspice is at the simulation temperature; NF and NFmin are
referred to T0 = 290 K here (IEEE): F290 = 1 + (F_T - 1) T / 290, since the
added noise is (F_T - 1) k T B at the input.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from zf import kit
from zf.bench.runner import Deck, Result, out

T0 = 290.0
# 25 MHz grid from 0.1 to 20 GHz: band edges and centres of the default profile fall on it.
F_START, F_STOP, F_STEP = 0.1e9, 20e9, 25e6


def on_grid(f_ghz: float) -> bool:
    """Whether a frequency (GHz) is a point of the sweep: F_START + k F_STEP, within 1 kHz, inside F_START..F_STOP.
    A profile's band centres and edges must be (zf.profile): the rows read S21 and NF at the centres and
    S11 and S22 at every point across each band, its edges included."""
    f = f_ghz * 1e9
    k = (f - F_START) / F_STEP
    return F_START - 1e3 <= f <= F_STOP + 1e3 and abs(k - round(k)) * F_STEP <= 1e3


def n_points(f1=F_START, f2=F_STOP, step=F_STEP) -> int:
    return int(round((f2 - f1) / step)) + 1


def lib_lines(corner: str) -> list[str]:
    return kit.Corner(corner).lib_lines(("mos", "res", "cap"))


def bench_lines(block_text: str, vdd: float, sources: list[str], call: str, nodeset: str) -> list[str]:
    """A two-port bench around a block: the block's text, the supply, the block's bias `sources` (lines), the
    50 ohm ports `in` and `outp`, the block's instance line `call` (its pins in its declared order) and
    the nodeset."""
    return [block_text.rstrip(), f"Vdd vdd 0 {vdd}", *sources,
            "V1 in 0 dc 0 ac 1 portnum 1 z0 50",
            "V2 outp 0 dc 0 ac 1 portnum 2 z0 50",
            call, nodeset]


def sp_deck(name: str, block_text: str, corner: str, temp: float, vdd: float, sources: list[str], call: str,
            nodeset: str, f1=F_START, f2=F_STOP, npts=None, meta: dict | None = None) -> Deck:
    npts = npts or n_points(f1, f2)
    lines = [f"* {name}: sp + noise, {corner} {temp} C {vdd} V", *lib_lines(corner),
             *bench_lines(block_text, vdd, sources, call, nodeset),
             ".control", f"option temp={temp}", "op",
             out("idd", "-i(vdd)"),
             f"sp lin {npts} {f1:.6g} {f2:.6g} 1",
             "wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2 NF NFmin",
             out("done", "1"), ".endc", ".end"]
    m = {"corner": corner, "temp": temp, "vdd": vdd}
    m.update(meta or {})
    return Deck(name, "\n".join(lines) + "\n", expect=("idd", "done"), meta=m)


@dataclass
class SP:
    f: np.ndarray
    s: np.ndarray        # (N, 2, 2) complex
    nf_db: np.ndarray    # IEEE (290 K)
    nfmin_db: np.ndarray

    def db(self, i, j):
        return 20 * np.log10(np.abs(self.s[:, i, j]) + 1e-30)

    def at(self, vec, f):
        return float(np.interp(f, self.f, vec))

    def band(self, lo, hi):
        return (self.f >= lo - 1e3) & (self.f <= hi + 1e3)

    def k_mu(self):
        s11, s12, s21, s22 = self.s[:, 0, 0], self.s[:, 0, 1], self.s[:, 1, 0], self.s[:, 1, 1]
        delta = s11 * s22 - s12 * s21
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21) + 1e-300)
        mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
        return k, np.abs(delta), mu


def refer_290(nf_db: np.ndarray, temp_c: float) -> np.ndarray:
    t = temp_c + 273.15
    f = 10 ** (np.asarray(nf_db) / 10)
    return 10 * np.log10(1 + (f - 1) * t / T0)


def parse(res: Result, fname: str = "sp.dat") -> SP:
    d = res.curve(fname)
    f = d[:, 0]
    c = lambda k: d[:, 3 * k + 1] + 1j * d[:, 3 * k + 2]  # noqa: E731  (x re im) per vector
    s = np.zeros((len(f), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = c(0), c(1), c(2), c(3)
    temp = res.deck.meta.get("temp", 27.0)
    nf = refer_290(np.real(c(4)), temp)
    nfmin = refer_290(np.real(c(5)), temp)
    return SP(f, s, nf, nfmin)


def metrics(sp: SP, bands_ghz, edges_ghz) -> dict:
    """Figures the spec rows want: worst in band where the row says so."""
    (f1, f2), (e1, e2) = [b * 1e9 for b in bands_ghz], [(a * 1e9, b * 1e9) for a, b in edges_ghz]
    s11, s21, s12, s22 = sp.db(0, 0), sp.db(1, 0), sp.db(0, 1), sp.db(1, 1)
    b1, b2 = sp.band(*e1), sp.band(*e2)
    both = b1 | b2
    k, delta, mu = sp.k_mu()
    return {
        "s11_b1": float(s11[b1].max()), "s11_b2": float(s11[b2].max()),
        "s21_b1": sp.at(s21, f1), "s21_b2": sp.at(s21, f2),
        "s21_b1_min": float(s21[b1].min()), "s21_b2_min": float(s21[b2].min()),
        "nf_b1": sp.at(sp.nf_db, f1), "nf_b2": sp.at(sp.nf_db, f2),
        "nf_b1_max": float(sp.nf_db[b1].max()), "nf_b2_max": float(sp.nf_db[b2].max()),
        "nfmin_b1": sp.at(sp.nfmin_db, f1), "nfmin_b2": sp.at(sp.nfmin_db, f2),
        "s12": float(s12[both].max()), "s22_b1": float(s22[b1].max()), "s22_b2": float(s22[b2].max()),
        "k_min": float(k.min()), "delta_max": float(delta.max()), "mu_min": float(mu.min()),
        "f_mu_min_ghz": float(sp.f[int(np.argmin(mu))] / 1e9),
    }


def write_touchstone(sp: SP, path, comment: str = "") -> None:
    lines = [f"! {comment}" if comment else "! zf", "# GHz S RI R 50"]
    for i, f in enumerate(sp.f):
        s = sp.s[i]
        vals = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]]
        lines.append(f"{f/1e9:.6f} " + " ".join(f"{v.real:.8e} {v.imag:.8e}" for v in vals))
    path.write_text("\n".join(lines) + "\n")


def db20(x):
    return 20 * math.log10(abs(x) + 1e-300)
