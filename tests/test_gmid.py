import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sizing import gmid, kit, size

ROOT = Path(__file__).resolve().parent.parent


def run(*arguments, out):
    return subprocess.run(
        [sys.executable, "-m", "sizing.gmid", "--out", str(out), *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )


# names

@pytest.mark.parametrize("arguments, word", [
    (("--kit", "nokit"), "nokit"),
    (("--devices", "nfet_01v9"), "nfet_01v9"),
    (("--devices", "nfet_01v8,pfet_lvt"), "pfet_lvt"),
    (("--corners", "tt,sf_hot"), "sf_hot"),
])
def test_wrong_name_fails_in_one_line(tmp_path, arguments, word):
    result = run(*arguments, out=tmp_path)
    assert result.returncode != 0
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1
    assert message.startswith("gmid: ") and word in message
    assert not any(tmp_path.rglob("*.csv"))


def test_kit_names():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.library("nokit")
    with pytest.raises(kit.KitError, match="nfet_01v9"):
        kit.device("nfet_01v9")
    with pytest.raises(kit.KitError, match="nokit"):
        gmid.deck("tt", "nfet_01v8", "nokit")


# deck

def test_deck_biases_each_device():
    pair = gmid.deck("tt", "nfet_01v8")
    follower = gmid.deck("ss_hot", "nfet_01v8_lvt")
    mirror = gmid.deck("tt", "pfet_01v8")
    assert "set num_threads=1" in pair
    assert "vsource s 0 0.0" in pair and "vdrain1 d1 s 1.0" in pair
    assert "vsource s 0 0.7" in follower and "vdrain1 d1 s 1.0" in follower
    assert "vdrain1 d1 s -0.4" in mirror and "dc vgate -0.1 -1.8000 -0.02" in mirror
    assert ".temp 85" in follower
    assert "@m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]" in follower
    assert pair.count("noise v(o") == len(gmid.vgs_points()) * len(gmid.LENGTHS)


# ngspice output

def fake_outputs(work, rows=None, noise=None):
    points = gmid.vgs_points()
    count = len(gmid.LENGTHS)
    if rows is None:
        block = []
        for vgs in points:
            values = [vgs, vgs]
            for _ in range(count):
                values += [1e-4 * vgs, 1e-3 * vgs, 1e-5, 2e-15, -1e-15, -1e-18, -1e-16, 1e-15, 1e-15, 1e-15, 0.0]
            block.append(" ".join(f"{value:.6e}" for value in values))
        rows = "\n".join(block) + "\n"
    if noise is None:
        noise = "".join(f"{frequency:.6e} 1e-12\n" for _ in range(len(points) * count)
                        for frequency in gmid.NOISE_FREQUENCIES)
    work.mkdir(parents=True, exist_ok=True)
    (work / "sweep.txt").write_text(rows)
    (work / "noise.txt").write_text(noise)


def test_tables_from_good_outputs(tmp_path):
    fake_outputs(tmp_path)
    data = gmid.tables(tmp_path, "nfet_01v8", 27.0)
    assert data.shape == (len(gmid.vgs_points()) * len(gmid.LENGTHS), len(gmid.COLUMNS))
    column = dict(zip(gmid.COLUMNS, data.T))
    assert np.allclose(column["gm_id_per_v"], 10.0)
    assert np.allclose(column["gm_gds"], 100 * column["vgs_v"])
    assert np.allclose(column["cdb_w_ff_per_um"], (1e-15 + 1e-16) * 1e15 / 4)
    assert np.allclose(column["cgs_w_ff_per_um"], (1e-15 + 1e-15) * 1e15 / 4)
    gm = 1e-3 * column["vgs_v"]
    assert np.allclose(column["gamma"], 1e-24 / (4 * gmid.BOLTZMANN * 300.15 * gm))


@pytest.mark.parametrize("damage", ["garbled", "short", "missing noise", "nan", "few points"])
def test_tables_reject_damaged_outputs(tmp_path, damage):
    fake_outputs(tmp_path)
    sweep = tmp_path / "sweep.txt"
    lines = sweep.read_text().splitlines()
    if damage == "garbled":
        lines[5] = lines[5].replace("e-", "x-", 1)
        sweep.write_text("\n".join(lines))
    elif damage == "short":
        lines[7] = lines[7].rsplit(" ", 1)[0]
        sweep.write_text("\n".join(lines))
    elif damage == "missing noise":
        (tmp_path / "noise.txt").unlink()
    elif damage == "nan":
        lines[2] = lines[2].replace(lines[2].split()[3], "nan", 1)
        sweep.write_text("\n".join(lines))
    else:
        sweep.write_text("\n".join(lines[:-3]))
    with pytest.raises(gmid.SweepError):
        gmid.tables(tmp_path, "nfet_01v8", 27.0)


@pytest.mark.parametrize("script", [
    "exit 1",
    "echo Error: no such vector onoise_spectrum; echo gmid sweep complete",
    "echo nothing to see",
    "echo 1 2 3 > sweep.txt; echo 1e9 x > noise.txt; echo gmid sweep complete",
])
def test_failed_ngspice_writes_no_table(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    with pytest.raises(gmid.SweepError):
        gmid.sweep("tt", "nfet_01v8", tmp_path / "out")
    assert not (tmp_path / "out" / "tt" / "nfet_01v8.csv").exists()


# one real sweep

@pytest.mark.ngspice
def test_one_sweep(tmp_path):
    result = run("--corners", "tt", "--devices", "nfet_01v8", out=tmp_path)
    assert result.returncode == 0, result.stderr
    table = size.read_table(tmp_path / "tt" / "nfet_01v8.csv")
    rows = size.length_rows(table, 0.15)
    point = size.at_gm_id(rows, 14.0)
    assert 0.6 < point["vgs_v"] < 0.9
    assert 3 < point["id_w_ua_per_um"] < 30
    assert 5 < point["ft_ghz"] < 50
    assert 0.5 < point["gamma"] < 3
    assert point["cdb_w_ff_per_um"] > 0.1
    assert max(table["gm_id_per_v"]) < 1 / 0.0258
    longer = size.at_gm_id(size.length_rows(table, 1.0), 14.0)
    assert longer["gm_gds"] > 2 * point["gm_gds"]
