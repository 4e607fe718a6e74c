import json

import pytest

from zf import RESULTS
from zf.cli import main



@pytest.fixture(scope="module")
def sized():
    assert main(["size", "lna", "--bands", "2.45,5.3", "--ids", "8m"]) == 0
    return json.loads((RESULTS / "lna_size.json").read_text())


def test_size_json_keys(sized):
    for k in ("bands_ghz", "ids_a", "b1", "b2", "wopt_um", "chosen_w_um"):
        assert k in sized
    assert sized["bands_ghz"] == [2.45, 5.3] and sized["ids_a"] == pytest.approx(8e-3)
    assert len(sized["wopt_um"]) == 2 and sized["wopt_um"][0] > sized["wopt_um"][1]
    assert (RESULTS / "lna_size_nf_vs_w.png").stat().st_size > 10000


def test_model_and_ngspice_agree_where_the_match_lands(sized):
    # at the chosen W the lower-band hand match lands (S11 < -10 dB): model within 1 dB of ngspice
    assert sized["s11_ngspice_db"][0] < -10
    assert abs(sized["nf_model_db"][0] - sized["nf_ngspice_db"][0]) < 1.0
    # and the chosen width has margin to our NF limits in ngspice too
    assert sized["nf_ngspice_db"][0] < sized["nf_limits_db"][0]
    assert sized["nf_ngspice_db"][1] < sized["nf_limits_db"][1]


def test_area_saving_reported(sized):
    a = sized["area_saving"]
    assert a["Lp_nH"] < a["Lg1_alone_nH"] and 0 < a["saved_percent"] < 100


def test_size_rejects_impossible_band(capsys):
    assert main(["size", "lna", "--bands", "2.45,14"]) == 2
    assert "--bands" in capsys.readouterr().err


def test_spiral_cli_writes_subckt(tmp_path, capsys):
    out = tmp_path / "s.sp"
    assert main(["spiral", "--shape", "octagon", "--turns", "2", "--width", "12", "--space", "3", "--din", "200",
                 "--freq", "2.45,5.3", "--out", str(out)]) == 0
    text = capsys.readouterr().out
    assert "peak Q" in text and "self-resonance" in text
    sub = out.read_text()
    assert ".subckt" in sub and ".ends" in sub
    assert all(line.split()[0][0] in "RLC*." for line in sub.splitlines() if line.strip())
